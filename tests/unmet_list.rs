//! The one list of unmet figures (spec/unmet.toml): a figure past its limit fails unless listed,
//! a listed figure that passes fails, removing an entry makes its figure fail, and the list's
//! own errors name the line.
use lobench::spec::{self, unmet, Figure, View};

fn fig(row: &str, corner: &str, view: View, value: f64) -> Figure {
    Figure { row: row.into(), bench: "test".into(), corner: corner.into(), view, value }
}

#[test]
fn listed_figures_and_the_list_stays_true() {
    let t = spec::table().unwrap();
    let list = unmet::load(&t).unwrap();
    assert!(!list.is_empty());
    let tt = "tt_typ_typ_typ_27_nom";
    // listed and failing: held as listed, the check passes
    assert!(spec::check_against(&t, &list, &[fig("lock_time", tt, View::Schematic, 22.4)]).unwrap());
    assert!(spec::check_against(&t, &list, &[fig("area", tt, View::Extracted, 0.5411)]).unwrap());
    // listed but now passing: the check fails (remove the entry)
    assert!(!spec::check_against(&t, &list, &[fig("lock_time", tt, View::Schematic, 9.9)]).unwrap());
    // failing at a corner or view the list does not hold: fails
    assert!(!spec::check_against(&t, &list, &[fig("lock_time", "sf_typ_typ_typ_85_lo", View::Schematic, 22.4)]).unwrap());
    assert!(!spec::check_against(&t, &list, &[fig("area", tt, View::Schematic, 0.5411)]).unwrap());
    // removing the area entry makes the area figure fail
    let without: Vec<_> = list.iter().filter(|u| u.row != "area").cloned().collect();
    assert!(!spec::check_against(&t, &without, &[fig("area", tt, View::Extracted, 0.5411)]).unwrap());
    // the committed list parses from the same text CI prints
    let r = unmet::render(&list, &t);
    assert!(r.contains("area") && r.contains("lock_time") && r.lines().count() == list.len() + 1);
}

#[test]
fn list_errors_name_the_line() {
    let t = spec::table().unwrap();
    let entry = |limit: &str, value: &str, row: &str| format!("# x\n\n[[unmet]]\nrow = \"{row}\"\nview = \"Extracted\"\ncorner = \"tt_typ_typ_typ_27_nom\"\nvalue = {value}\nlimit = \"{limit}\"\nbrief = \"<= 0.5 mm2\"\nwhy = \"w\"\ncommit = \"c\"\n");
    assert!(unmet::parse(&entry("<= 0.5 mm2", "0.5411", "area"), &t).is_ok());
    let e = format!("{:#}", unmet::parse(&entry("<= 0.6 mm2", "0.5411", "area"), &t).unwrap_err());
    assert!(e.contains("line 3") && e.contains("limit"), "{e}");
    let e = format!("{:#}", unmet::parse(&entry("<= 0.5 mm2", "0.49", "area"), &t).unwrap_err());
    assert!(e.contains("line 3") && e.contains("meets the limit"), "{e}");
    let e = format!("{:#}", unmet::parse(&entry("<= 0.5 mm2", "0.5411", "nokit_row"), &t).unwrap_err());
    assert!(e.contains("line 3") && e.contains("not a row"), "{e}");
    let two = entry("<= 0.5 mm2", "0.5411", "area") + &entry("<= 0.5 mm2", "0.55", "area").replace("# x\n", "");
    let e = format!("{:#}", unmet::parse(&two, &t).unwrap_err());
    assert!(e.contains("twice"), "{e}");
}

/// The design rows added with the stability checks and the post-layout shift: one resolution
/// step past the limit fails, the limit itself passes, through the same holder the benches use
/// (resolution 0.1 deg, 0.1 dB, 0.001 per cycle, 0.01 %).
#[test]
fn design_rows_fail_just_past_their_limits() {
    let t = spec::table().unwrap();
    let none: Vec<unmet::Unmet> = vec![];
    let c = "tt_typ_typ_typ_27_nom";
    for (row, limit, step) in [("loop_phase_margin", 45.0, -0.1), ("loop_gain_margin", 10.0, -0.1), ("loop_ring_decay", 0.1, 0.001), ("post_layout_shift", 5.0, 0.01)] {
        assert!(spec::check_against(&t, &none, &[fig(row, c, View::Schematic, limit)]).unwrap(), "{row} at its limit");
        assert!(!spec::check_against(&t, &none, &[fig(row, c, View::Schematic, limit + step)]).unwrap(), "{row} one step past");
        assert!(spec::check_against(&t, &none, &[fig(row, c, View::Schematic, limit - step)]).unwrap(), "{row} one step inside");
    }
}
