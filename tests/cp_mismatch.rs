//! Charge-pump benches that need ngspice: Monte Carlo repeatability and the planted fault.
use lobench::cells::cp::{self, mc, ChargePump};
use lobench::pdk::corners::Corner;

/// Same seed repeats exactly; another seed differs.
#[test]
fn cp_mc_seed_repeats() {
    let p = ChargePump::default();
    let a = mc::run(&p, Corner::TYP, 11, 2, "cp_mc_seed_a").unwrap();
    let b = mc::run(&p, Corner::TYP, 11, 2, "cp_mc_seed_b").unwrap();
    let c = mc::run(&p, Corner::TYP, 12, 2, "cp_mc_seed_c").unwrap();
    assert_eq!(a.sim_failures + b.sim_failures + c.sim_failures, 0);
    for i in 0..2 {
        assert_eq!(a.samples[i].iup_ua, b.samples[i].iup_ua, "sample {i} must repeat");
        assert_eq!(a.samples[i].idn_ua, b.samples[i].idn_ua, "sample {i} must repeat");
        assert_ne!(a.samples[i].iup_ua, c.samples[i].iup_ua, "another seed must differ");
    }
    // Two samples of one seed differ too (each instance draws its own mismatch).
    assert_ne!(a.samples[0].idn_ua, a.samples[1].idn_ua);
}

/// The planted fault (up mirror width halved, in a copy of the parameters) fails the
/// mismatch check that the default pump passes at typ.
#[test]
fn cp_planted_fault_fails_mismatch() {
    let good = ChargePump::default();
    let bad = good.with_up_mirror_halved();
    let c = [Corner::TYP];
    let g = cp::run_mismatch(&good.subckt("cp"), good.inom_ua, &c, "cp_fault_good").unwrap();
    let b = cp::run_mismatch(&bad.subckt("cp"), bad.inom_ua, &c, "cp_fault_bad").unwrap();
    let t = lobench::spec::table().unwrap();
    let row = t.row("pump_mismatch").unwrap();
    println!("good {:.3} %, fault {:.3} %", g[0].worst_pct, b[0].worst_pct);
    assert!(row.passes(g[0].worst_pct), "default pump must pass at typ: {:.3} %", g[0].worst_pct);
    assert!(!row.passes(b[0].worst_pct), "halved up mirror must fail: {:.3} %", b[0].worst_pct);
}





