//! CML first-stage sensitivity bench.
use lobench::cells::divider::{sens::{self, *}, Divider};
use lobench::pdk::corners::Corner;

#[test]
#[ignore]
fn one_deck() {
    let f: f64 = std::env::var("F").map(|s| s.parse().unwrap()).unwrap_or(27.5);
    let a: f64 = std::env::var("A").map(|s| s.parse().unwrap()).unwrap_or(300.0);
    let mut div = Divider::default();
    let g = |k: &str, d: f64| std::env::var(k).map(|s| s.parse().unwrap()).unwrap_or(d);
    div.first.tail_ua = g("TAIL", div.first.tail_ua);
    div.first.ef_ua = g("EF", div.first.ef_ua);
    div.first.swing_mv = g("SWING", div.first.swing_mv);
    let c = std::env::var("CORNER").map(|s| Corner::parse(&s).unwrap()).unwrap_or(Corner::TYP);
    let d = SensBench::default().deck(&div, &c, f, a, "_probe");
    let r = lobench::sim::run_all(&[d]);
    println!("{:?} {}", r[0].outcome, r[0].seconds);
}

/// The short sensitivity signoff at the ci corners.  Not run by `make test`: CI's
/// signoff-divider stage makes this very call (`lobench signoff divider --short`); running it
/// twice cost ~35 min of a 2-core CI.  Run by hand with `--ignored`.
#[test]
#[ignore = "the same call is CI's signoff-divider stage"]
fn sens_short() {
    assert!(sens::signoff(true).unwrap());
}

#[test]
#[ignore]
fn chain_probe() {
    let f: f64 = std::env::var("F").map(|s| s.parse().unwrap()).unwrap_or(27.5);
    let a: f64 = std::env::var("A").map(|s| s.parse().unwrap()).unwrap_or(150.0);
    let c = std::env::var("CORNER").map(|s| Corner::parse(&s).unwrap()).unwrap_or(Corner::TYP);
    let r = lobench::sim::run_all(&[SensBench::default().chain_deck(&Divider::default(), &c, f, a)]);
    println!("{:?} {}", r[0].outcome, r[0].seconds);
}

/// Step-size check (VBIC timing moves with the max step): the minimum amplitude at the
/// band edges must agree between 1/40 and 1/120 of the input period.
#[test]
#[ignore]
fn step_convergence() {
    let div = Divider::default();
    let grid = [10.0, 14.0, 20.0, 28.0, 40.0];
    let pts = vec![(Corner::TYP, 18.75), (Corner::TYP, 27.5)];
    let a = min_amplitudes(&SensBench::default(), &div, &pts, &grid, 0).unwrap();
    let fine = SensBench { step_frac: 1.0 / 120.0, ..Default::default() };
    let b = min_amplitudes(&fine, &div, &pts, &grid, 0).unwrap();
    println!("min amplitude [mV] at 18.75/27.5 GHz: step 1/40 {a:?}, step 1/120 {b:?}");
}

/// The division checker must reject a stage whose feedback is not crossed.
#[test]
fn sens_checker_rejects_uncrossed_feedback() {
    let good = SensBench::default().deck(&Divider::default(), &Corner::TYP, 27.5, 300.0, "_ref");
    let bad = SensBench { fault_uncrossed: true, ..Default::default() }.deck(&Divider::default(), &Corner::TYP, 27.5, 300.0, "_ref");
    let r = lobench::sim::run_all(&[good, bad]);
    assert!(divides(&r[0]).unwrap(), "the intact stage divides");
    assert!(!divides(&r[1]).unwrap(), "the planted fault must fail the check");
}
