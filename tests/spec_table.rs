//! The specification table rejects malformed input with the line and field named.
use lobench::spec::Table;

fn err(case: &str) -> String {
    let p = format!("tests/cases/spec/{case}.toml");
    let src = std::fs::read_to_string(&p).unwrap();
    match Table::parse(&src) { Ok(_) => panic!("{p} was accepted"), Err(e) => format!("{e:#}") }
}

fn line_of(case: &str, needle: &str) -> usize {
    let src = std::fs::read_to_string(format!("tests/cases/spec/{case}.toml")).unwrap();
    src.lines().position(|l| l.contains(needle)).unwrap() + 1
}

#[test]
fn committed_table_is_valid_and_complete() {
    let t = Table::load(std::path::Path::new("spec/pll.toml")).unwrap();
    for k in lobench::spec::BRIEF_ROWS { assert!(t.row(k).is_some(), "{k}"); }
    // Every row carries the brief's figure.
    assert!(t.rows.iter().all(|r| !r.brief.is_empty()));
    assert_eq!(t.row("output_power").unwrap().beside.as_deref(), Some("thesis LO drive 3 dBm"));
}

#[test]
fn unknown_unit_names_line_and_field() {
    let e = err("unknown_unit");
    assert!(e.contains(&format!("line {}", line_of("unknown_unit", "dBc/Hertz"))) && e.contains("`unit`") && e.contains("dBc/Hertz"), "{e}");
}

#[test]
fn missing_brief_row_is_named() {
    let e = err("missing_row");
    assert!(e.contains("lock_time") && e.contains("missing") && e.contains("line"), "{e}");
}

#[test]
fn second_revision_names_line_and_field() {
    let e = err("second_revision");
    // The second [row.revision] header is the offending line.
    let src = std::fs::read_to_string("tests/cases/spec/second_revision.toml").unwrap();
    let second = src.lines().enumerate().filter(|(_, l)| l.starts_with("[row.revision]")).nth(1).unwrap().0 + 1;
    assert!(e.contains(&format!("line {second}")) && e.contains("revision"), "{e}");
}

#[test]
fn key_typo_names_line_and_field() {
    let e = err("key_typo");
    assert!(e.contains(&format!("line {}", line_of("key_typo", "bnech"))) && e.contains("bnech"), "{e}");
}

#[test]
fn revision_must_point_into_hand_analysis() {
    let e = err("revision_no_reason");
    assert!(e.contains(&format!("line {}", line_of("revision_no_reason", "it was hard"))) && e.contains("reason"), "{e}");
}

fn ok(case: &str) -> Table {
    let p = format!("tests/cases/spec/{case}.toml");
    Table::parse(&std::fs::read_to_string(&p).unwrap()).unwrap_or_else(|e| panic!("{p}: {e:#}"))
}

/// A limit changes once, by a factor of 2 at most: the case just past the factor fails, the case
/// at it passes, in linear units (lock_time 10 us: 20 passes, 60 fails), in decibels (ref_spur
/// -50 dBc: -47.0 passes, -46.9 fails, 3.01 dB being the factor), and a zero limit cannot move.
#[test]
fn revisions_within_a_factor_of_2() {
    let e = err("revision_beyond_factor_2");
    assert!(e.contains("lock_time") && e.contains("factor of 2") && e.contains(&format!("line {}", line_of("revision_beyond_factor_2", "max = 60.0") - 1)), "{e}");
    assert_eq!(ok("revision_at_factor_2").row("lock_time").unwrap().limit(), (None, Some(20.0)));
    let e = err("revision_db_beyond");
    assert!(e.contains("ref_spur") && e.contains("3.01 dB"), "{e}");
    assert_eq!(ok("revision_db_at").row("ref_spur").unwrap().limit(), (None, Some(-47.0)));
    let e = err("revision_zero_limit");
    assert!(e.contains("pfd_dead_zone") && e.contains("zero limit"), "{e}");
    let e = err("revision_adds_a_side");
    assert!(e.contains("area") && e.contains("adds none"), "{e}");
    // the rule itself, both sides of each kind
    use lobench::spec::within_factor_2 as w;
    assert!(w("us", 10.0, 20.0) && !w("us", 10.0, 20.01) && w("us", 10.0, 5.0) && !w("us", 10.0, 4.99));
    assert!(w("dBc", -50.0, -46.99) && !w("dBc", -50.0, -46.98) && w("dBm", 0.0, -3.01) && !w("dBm", 0.0, -3.02));
    assert!(w("ps", 0.0, 0.0) && !w("ps", 0.0, 0.001));
}

#[test]
fn design_row_needs_its_reason() {
    let e = err("design_row_without_why");
    assert!(e.contains("whyy") || e.contains("why"), "{e}");
}

/// The committed table has no revision beyond its rule, and lock_time is back at the brief's 10 us.
#[test]
fn lock_time_is_the_briefs() {
    let t = Table::load(std::path::Path::new("spec/pll.toml")).unwrap();
    assert_eq!(t.row("lock_time").unwrap().limit(), (None, Some(10.0)));
    assert!(t.row("lock_time").unwrap().revision.is_none());
}
