//! `pll_lock` short form (typ, 0.3 % start, 20 us): transistor PFD + pump + filter with the
//! behavioural VCO + /N acquire: the frequency error is pulled from -3000 ppm through zero,
//! overshoots by less than a third of the start error and has settled to within 5 % of it by the end.
//! Windows from the hand analysis of the loop at the built VCO's KVCO (docs/hand-analysis.md#lock_time,
//! scripts/loop_design.py `lock_time`, KVCO 1.181 GHz/V, the new filter): zero crossing at 4.5 us,
//! overshoot peak +750 ppm at 7 us, +31 ppm at 20 us, lock (10 ppm, 0.05 rad) at 21.8 us.  (The old
//! filter at this KVCO: peak +1057 ppm, PM 24 deg; at 366 MHz/V: +264 ppm at 20 us.)  Lock itself is
//! `make lock` (80 us at the ci corners).
use lobench::cells::pll::lock;

#[test]
fn pll_lock_short_acquires() {
    let v = lock::run(true).unwrap();
    for x in &v { x.print(); }
    let x = &v[0];
    // the start is the stated one: 0.3 % = 3000 ppm low in the first period
    assert!(x.periods[0].1 < -2000.0, "{:?}", x.periods[0]);
    let (t0, peak, end) = x.acquisition().expect("the frequency error must cross zero within the run");
    println!("  acquisition: error crosses zero at {t0:.2} us, peak {peak:+.1} ppm, end {end:+.1} ppm");
    assert!(t0 > 2.0 && t0 < 10.0, "zero crossing at {t0} us");
    assert!(peak < 1000.0, "overshoot {peak} ppm: more than a third of the 3000 ppm start");
    assert!(end < peak && end.abs() < 150.0, "not settled to 5 % of the start: end {end} ppm, peak {peak} ppm");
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
    let v = lock::run(false).unwrap();
    for x in &v { x.print(); }
    let figs = lock::figures(&v);
    let ok = lobench::spec::check(&figs).unwrap();
    lobench::spec::save_figures("pll_lock", &figs).unwrap();
    if let Some(x) = v.first() { lock::write_plot(x, "build/test_pll_lock_long/pll_lock.svg").unwrap(); }
    println!("pll_lock long: {}", if ok { "PASS" } else { "FAIL" });
}

/// The long form at chosen corners (`LOCK_CORNERS`, comma separated; default typ), one deck each:
/// `LOBENCH_JOBS=1 LOCK_CORNERS=tt_typ_typ_typ_27_nom cargo test --release --test pll_lock pll_lock_at -- --ignored --nocapture`.
#[test]
#[ignore]
fn pll_lock_at() {
    use lobench::cells::pll::common::{self, Loop};
    // LOCK_KVCO [Hz/V]: a what-if loop gain (e.g. the 366e6 the loop assumed before branch loop-kvco)
    let l = match std::env::var("LOCK_KVCO") { Ok(k) => Loop { kvco: k.parse().unwrap(), ..Loop::default() }, Err(_) => Loop::default() };
    let osdi = common::osdi().unwrap();
    let cs: Vec<lobench::pdk::corners::Corner> = std::env::var("LOCK_CORNERS").unwrap_or("tt_typ_typ_typ_27_nom".into()).split(',')
        .map(|n| lobench::pdk::corners::Corner::parse(n).unwrap()).collect();
    // LOCK_RELTOL: a tighter simulator tolerance than the bench's 1e-4 (numerics check), case suffixed
    let rt = std::env::var("LOCK_RELTOL").ok();
    let decks: Vec<_> = cs.iter().map(|c| {
        // LOCK_FILTER = R1:C1:C2:R3:C3 (ohm, F): a what-if filter in place of the design's
        let mut d = match std::env::var("LOCK_FILTER") {
            Ok(v) => { let x: Vec<f64> = v.split(':').map(|y| y.parse().unwrap()).collect();
                let f = lobench::cells::filter::LoopFilter::with_target([x[0], x[1], x[2], x[3], x[4]], 20);
                lock::deck_with_filter(&l, *c, lock::START_ERR, lock::T_LONG, &osdi, &format!("{}_k{:.0}_f{}", c.name(), l.kvco / 1e6, v.replace(':', "_")), &f) }
            Err(_) => lock::deck(&l, *c, lock::START_ERR, lock::T_LONG, &osdi, &c.name()),
        };
        if let Some(r) = &rt { d.text = d.text.replace(".options reltol=1e-4", &format!(".options reltol={r}")); d.case = format!("{}_reltol{r}", d.case); }
        d
    }).collect();
    for r in lobench::sim::run_all(&decks) {
        let x = lock::Lock::from_run(&l, lock::T_LONG, &r).unwrap();
        x.print();
        if let Some(a) = x.acquisition() { println!("  acquisition: zero at {:.2} us, peak {:+.1} ppm", a.0, a.1); }
    }
}
