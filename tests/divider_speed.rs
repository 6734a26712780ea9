//! Stdcell first-stage speed bench (issue 2 item 3/7): typ and slow corner.
use lobench::cells::stdcell_speed::*;

/// The checker must see a missed toggle: at 3x the slow-corner limit the stage cannot divide.
/// 6.6 GHz is 3x the 2.21 GHz measured at ss (toolchain facts); the measured limits themselves
/// are CI's plan-short stage (`lobench plan --short` makes the same `run(true)`).
#[test]
fn speed_bench_rejects_overspeed() {
    let r = lobench::sim::run_all(&[SpeedBench::default().deck(&slow_corner(), 6.6)]);
    assert!(!divides(&r[0]).unwrap(), "a deck far above the measured limit must fail the check");
}

/// The measured limits (the call CI's plan-short stage makes).
#[test]
#[ignore = "the same call is CI's plan-short stage"]
fn speed_bench_measures_and_rejects_overspeed() {
    let res = run(true).unwrap();
    let (tt, ss) = (res[0].1, res[1].1);
    assert!(tt > 0.5 && ss > 0.5 && ss < tt, "tt {tt} ss {ss}");
    let r = lobench::sim::run_all(&[SpeedBench::default().deck(&slow_corner(), 3.0 * ss)]);
    assert!(!divides(&r[0]).unwrap(), "a deck far above the measured limit must fail the check");
}
