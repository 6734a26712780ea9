//! `pll_lock` short form (typ, 0.3 % start, 80 us): transistor PFD + pump + filter with the
//! behavioural VCO + /N locks, and the lock detector reports a time inside the run.
use lobench::cells::pll::lock;

#[test]
fn pll_lock_short_locks() {
    unsafe { std::env::set_var("LOBENCH_BUILD", "build/test_pll_lock"); }
    let v = lock::run(true).unwrap();
    for x in &v { x.print(); }
    let x = &v[0];
    let t = x.lock_us.expect("must lock within the run");
    assert!(t > 5.0 && t < lock::T_SHORT * 1e6, "{t} us");
    // the start is the stated one: 0.3 % = 3000 ppm low in the first period
    assert!(x.periods[0].1 < -2000.0, "{:?}", x.periods[0]);
}

/// Writes docs/plots/pll_lock.svg from a finished lock run (`PLL_LOCK_DIR` = its folder).
#[test]
#[ignore]
fn pll_lock_plot_from_run() {
    let dir = std::env::var("PLL_LOCK_DIR").unwrap();
    let l = lobench::cells::pll::common::Loop::default();
    let x = lock::Lock::from_dir(&l, lobench::pdk::corners::Corner::TYP, lock::T_SHORT, std::path::Path::new(&dir)).unwrap();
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
