//! CML-to-CMOS interface + programmable counter at the slow corner, max input frequency.
use lobench::cells::divider::counter::*;
use lobench::cells::stdcell_speed::slow_corner;

/// The planted fault (swallow disabled) must make the odd ratio fail at 1.72 GHz, ss/85 C/1.08 V.
/// The good counter (small odd and even ratios through the same logic) is CI's signoff-divider
/// stage, `counter::signoff(true)`; it is not run a second time here.
#[test]
fn counter_fault() {
    let b = CounterBench { fault_no_switch: true, periods: periods_for(9), ..Default::default() };
    let r = lobench::sim::run_all(&[b.deck(&slow_corner(), F_MAX_GHZ, 9).unwrap()]);
    assert!(!divides_by(&r[0], 9, b.periods).unwrap(), "a counter without its swallow must not divide by 9");
}







