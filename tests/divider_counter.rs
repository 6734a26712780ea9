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

/// Long form (make target): both sweeps' end ratios.
/// The good counter's short form (the call CI's signoff-divider stage makes).
#[test]
#[ignore = "the same call is CI's signoff-divider stage"]
fn counter_short() {
    assert!(signoff(true).unwrap());
}

#[test]
#[ignore]
fn counter_long() {
    assert!(signoff(false).unwrap());
}

#[test]
#[ignore]
fn counter_probe() {
    let m: u32 = std::env::var("M").map(|s| s.parse().unwrap()).unwrap_or(9);
    let f: f64 = std::env::var("F").map(|s| s.parse().unwrap()).unwrap_or(F_MAX_GHZ);
    let c = std::env::var("CORNER").map(|s| lobench::pdk::corners::Corner::parse(&s).unwrap()).unwrap_or(slow_corner());
    let r = lobench::sim::run_all(&[CounterBench { periods: periods_for(m), ..Default::default() }.deck(&c, f, m).unwrap()]);
    println!("{:?} {:.1} s", r[0].outcome, r[0].seconds);
}

#[test]
#[ignore]
fn counter_fault_probe() {
    let b = CounterBench { fault_no_switch: true, periods: periods_for(9), ..Default::default() };
    let r = lobench::sim::run_all(&[b.deck(&slow_corner(), F_MAX_GHZ, 9).unwrap()]);
    println!("{:?} divides_by(9) = {:?}", r[0].outcome, divides_by(&r[0], 9, b.periods));
}
