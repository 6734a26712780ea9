//! PFD dead-zone bench (needs ngspice; transistor-level stdcells, so a few seconds per point).
use lobench::pdk::corners::Corner;




/// Loop filter impedance against the hand analysis (fast: one AC deck; the layout checks run
/// in `filter::signoff`).
#[test]
fn cp_filter_impedance_matches_target() {
    let good = lobench::cells::filter::LoopFilter::default();
    let e0 = lobench::cells::filter::check_z(&good, Corner::TYP).unwrap();
    assert!(e0 <= 0.03, "drawn filter must match the hand analysis: {e0}");
    // Planted fault: C1 drawn with half its units must fail the same check.
    let mut f = lobench::cells::filter::LoopFilter::default();
    f.c1.units /= 2;
    let e = lobench::cells::filter::check_z(&f, Corner::TYP).unwrap();
    assert!(e > 0.03, "halved C1 must fail: {e}");
}






