//! Stdcell first-stage speed bench (issue 2 item 3/7): typ and slow corner.
use lobench::cells::stdcell_speed::*;

/// The checker must see a missed toggle: at 3x the slow-corner limit the stage cannot divide.
#[test]
fn speed_bench_measures_and_rejects_overspeed() {
    let res = run(true).unwrap();
    let (tt, ss) = (res[0].1, res[1].1);
    assert!(tt > 0.5 && ss > 0.5 && ss < tt, "tt {tt} ss {ss}");
    let r = lobench::sim::run_all(&[SpeedBench::default().deck(&slow_corner(), 3.0 * ss)]);
    assert!(!divides(&r[0]).unwrap(), "a deck far above the measured limit must fail the check");
}
