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

/// The short sensitivity signoff at the ci corners (CI form).
#[test]
fn sens_short() {
    assert!(sens::signoff(true).unwrap());
}
