//! `pll_lock` short form (typ, 0.3 % start, 20 us): transistor PFD + pump + filter with the
//! behavioural VCO + /N acquire: the frequency error is pulled from -3000 ppm through zero,
//! overshoots by less than a quarter of the start error (the damping of the hand analysis,
//! zeta 0.5, gives ~16 %) and is on its way back at the end.  Lock itself (~56 us at typ) is
//! `make lock` (80 us at the ci corners).
use lobench::cells::pll::lock;

#[test]
fn pll_lock_short_acquires() {
    unsafe { std::env::set_var("LOBENCH_BUILD", "build/test_pll_lock"); }
    let v = lock::run(true).unwrap();
    for x in &v { x.print(); }
    let x = &v[0];
    // the start is the stated one: 0.3 % = 3000 ppm low in the first period
    assert!(x.periods[0].1 < -2000.0, "{:?}", x.periods[0]);
    let (t0, peak, end) = x.acquisition().expect("the frequency error must cross zero within the run");
    println!("  acquisition: error crosses zero at {t0:.2} us, peak {peak:+.1} ppm, end {end:+.1} ppm");
    assert!(t0 > 2.0 && t0 < 15.0, "zero crossing at {t0} us");
    assert!(peak < 750.0, "overshoot {peak} ppm: more than a quarter of the 3000 ppm start");
    assert!(end < peak && end > 0.0, "not turning back: end {end} ppm, peak {peak} ppm");
}

/// Writes docs/plots/pll_lock.svg from a finished lock run (`PLL_LOCK_DIR` = its folder).
#[test]
#[ignore]
fn pll_lock_plot_from_run() {
    let dir = std::env::var("PLL_LOCK_DIR").unwrap();
    let l = lobench::cells::pll::common::Loop::default();
    let x = lock::Lock::from_dir(&l, lobench::pdk::corners::Corner::TYP, lock::T_LONG, std::path::Path::new(&dir)).unwrap();
    x.print();
    lock::write_plot(&x, "docs/plots/pll_lock.svg").unwrap();
}

/// Long form (`make lock`): the ci corners; slow, `--ignored`.
#[test]
#[ignore]
fn pll_lock_long() {
    unsafe { std::env::set_var("LOBENCH_BUILD", "build/test_pll_lock_long"); }
    let v = lock::run(false).unwrap();
    for x in &v { x.print(); }
    let figs = lock::figures(&v);
    let ok = lobench::spec::check(&figs).unwrap();
    lobench::spec::save_figures("pll_lock", &figs).unwrap();
    if let Some(x) = v.first() { lock::write_plot(x, "build/test_pll_lock_long/pll_lock.svg").unwrap(); }
    println!("pll_lock long: {}", if ok { "PASS" } else { "FAIL" });
}
