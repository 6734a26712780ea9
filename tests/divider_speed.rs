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

