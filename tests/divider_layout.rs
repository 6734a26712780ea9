//! Divider CML chain layout: the good layout matches its CDL and the planted fault (one Via4
//! opened between stage 1's output and stage 2's clock input) fails LVS.
use lobench::cells::divider::{layout, Divider};
use lobench::verify::lvs::{run_lvs, LvsOutcome};

#[test]
fn one_via_opened_fails_lvs() {
    let div = Divider::default();
    let l = layout::layout(&div).unwrap();
    let dir = lobench::sim::build_root().join("test_divider_via");
    let (gds, cdl) = layout::write_views(&div, &l, &dir.join("good")).unwrap();
    let (bad, n) = layout::via_opened(&l).unwrap();
    assert_eq!(n, 1, "one cut removed");
    let mut bad = bad;
    bad.name = layout::CELL.into();
    let bad_gds = dir.join("bad").join(format!("{}.gds", layout::CELL));
    bad.write_gds(&bad_gds).unwrap();
    let (good, faulty) = std::thread::scope(|s| {
        let a = s.spawn(|| run_lvs(&gds, &cdl, &dir.join("lvs_good"), Some(layout::CELL)).unwrap());
        let b = s.spawn(|| run_lvs(&bad_gds, &cdl, &dir.join("lvs_bad"), Some(layout::CELL)).unwrap());
        (a.join().unwrap(), b.join().unwrap())
    });
    assert_eq!(good.outcome, LvsOutcome::Match, "the good layout must match, or the fault proves nothing");
    assert!(matches!(faulty.outcome, LvsOutcome::Mismatch(_)), "via opened: {:?}", faulty.outcome);
}
