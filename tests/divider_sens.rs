//! CML first-stage sensitivity bench.
use lobench::cells::divider::{sens::*, Divider};
use lobench::pdk::corners::Corner;





/// The division checker must reject a stage whose feedback is not crossed.
#[test]
fn sens_checker_rejects_uncrossed_feedback() {
    let good = SensBench::default().deck(&Divider::default(), &Corner::TYP, 27.5, 300.0, "_ref");
    let bad = SensBench { fault_uncrossed: true, ..Default::default() }.deck(&Divider::default(), &Corner::TYP, 27.5, 300.0, "_ref");
    let r = lobench::sim::run_all(&[good, bad]);
    assert!(divides(&r[0]).unwrap(), "the intact stage divides");
    assert!(!divides(&r[1]).unwrap(), "the planted fault must fail the check");
}
