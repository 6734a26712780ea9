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



