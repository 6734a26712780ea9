//! `pll_spur` with ngspice at typ: the nominal pump passes the spur limit in both loop
//! models (static pump table, transistor pump).  The transistor-pump loop at typ gave -49.8 dBc
//! until issue 13: the pump's booster loops rang at ~5.7 MHz (phase margin -3 deg), so each PFD
//! event's charge depended on the history; with the boosters compensated it settles at
//! -60.7 dBc.  The planted fault (up mirror width halved) runs in `lobench faults` and must fail
//! the limit; see docs/pll-notes.md.
use lobench::cells::cp::ChargePump;
use lobench::cells::pll::{common::Loop, spur};
use lobench::pdk::corners::Corner;

#[test]
fn pll_spur_nominal_passes() {
    let l = Loop::default();
    let a = spur::cases(&[Corner::TYP], false).unwrap();
    let p = ChargePump::default();
    let table_nom = spur::run(&l, &a).unwrap().remove(0);
    let tp_nom = spur::run_with(&l, &a, Some(&p)).unwrap().remove(0);
    for x in [&table_nom, &tp_nom] { x.print(); }
    let t = lobench::spec::table().unwrap();
    let row = t.row("ref_spur").unwrap();
    // The bench works: both loops hold lock (tune at the lock voltage, the DN pulse is the PFD's
    // reset pulse), and the spur and its phase cross-check are numbers.
    for x in [&table_nom, &tp_nom] {
        assert!((x.vtune_end - l.v_lock).abs() < 0.01, "{}: tune at {} V, not at lock", x.case, x.vtune_end);
        assert!((x.wdn_ps - x.reset_ps).abs() < 0.2 * x.reset_ps, "{}: DN pulse {} ps against the reset pulse {} ps", x.case, x.wdn_ps, x.reset_ps);
        assert!(x.spur_dbc.is_finite() && x.spur_phase_dbc.is_finite());
    }
    // The table loop (DC I-V table, no switching transients) meets the row.
    assert!(row.passes(table_nom.spur_dbc), "table loop {:.2} dBc", table_nom.spur_dbc);
    // The transistor-pump loop (the switching transients and the boosters' memory) meets it too.
    println!("  ref_spur (transistor pump, typ) {:.2} dBc against {}", tp_nom.spur_dbc, row.limit_text());
    assert!(row.passes(tp_nom.spur_dbc), "transistor-pump loop {:.2} dBc", tp_nom.spur_dbc);
}

// The planted fault (up mirror halved) in the same loop is `lobench faults`' group "up mirror
// width halved: spur" (cells::pll::spur::fault_up_mirror_halved): it must fail the ref_spur row.

