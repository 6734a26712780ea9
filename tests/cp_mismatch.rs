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

/// By hand: the short sign-off (`cargo test --release --test cp_mismatch -- --ignored --nocapture`).
#[test]
#[ignore]
fn cp_signoff_short_by_hand() {
    let ok = cp::signoff(true).unwrap();
    println!("signoff: {ok}");
}

/// By hand (`make yield`): `CP_YIELD_N=500 cargo test --release --test cp_mismatch -- --ignored --nocapture cp_yield`.
#[test]
#[ignore]
fn cp_yield_by_hand() {
    let n = std::env::var("CP_YIELD_N").ok().and_then(|s| s.parse().ok()).unwrap_or(500);
    let y = cp::yield_run(n).unwrap();
    assert_eq!(y.n, n);
}

/// By hand: pump layout DRC/LVS/extraction.
#[test]
#[ignore]
fn cp_layout_by_hand() {
    let (ok, ext) = cp::layout_signoff(&ChargePump::default()).unwrap();
    println!("cp layout: {ok}, extracted {} lines", ext.map(|e| e.lines().count()).unwrap_or(0));
}

/// By hand: the up-mirror-halved layout fails LVS and the extracted mismatch row.
#[test]
#[ignore]
fn cp_layout_fault_by_hand() {
    let (lvs, mm) = cp::layout_fault_up_mirror_halved().unwrap();
    println!("fault: LVS caught {lvs}, extracted mismatch {mm:.2} %");
    assert!(lvs && mm > 2.0);
}

/// The compact pump with the dump buffer: DC mismatch at the ci corners within the spec row; the
/// planted fault still fails with the buffer.
#[test]
#[ignore = "by hand"]
fn cp_buffered_mismatch() {
    let p = ChargePump::compact_buffered();
    let cs = cp::corners("cp_mismatch", "ci");
    let r = cp::run_mismatch(&p.subckt("cp"), p.inom_ua, &cs, "cp_buffered").unwrap();
    let t = lobench::spec::table().unwrap();
    let row = t.row("pump_mismatch").unwrap();
    for x in &r {
        println!("buffered {} worst {:.3} % at {:.2} V, Iup {:.2} Idn {:.2} uA @0.6", x.corner.name(), x.worst_pct, x.worst_at_v, x.sweep.iup_ua[cp::I_06], x.sweep.idn_ua[cp::I_06]);
        assert!(row.passes(x.worst_pct), "{}: {:.3} %", x.corner.name(), x.worst_pct);
    }
    let bad = p.with_up_mirror_halved();
    let b = cp::run_mismatch(&bad.subckt("cp"), bad.inom_ua, &[Corner::TYP], "cp_buffered_fault").unwrap();
    println!("buffered fault {:.3} %", b[0].worst_pct);
    assert!(!row.passes(b[0].worst_pct));
}
