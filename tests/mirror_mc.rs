//! The runner's Monte Carlo repeats exactly for a seed and differs for another.
use lobench::cells::mirror_mc::MirrorMc;
use lobench::pdk::corners::Corner;

#[test]
fn same_seed_repeats_other_seed_differs() {
    // Only test in this binary, so no other thread reads the environment.
    let m = MirrorMc::default();
    let a = m.run(Corner::TYP, 7, 12).unwrap();
    let b = m.run(Corner::TYP, 7, 12).unwrap();
    let c = m.run(Corner::TYP, 8, 12).unwrap();
    assert_eq!(a, b, "same seed must repeat sample for sample");
    assert!(a.iter().zip(&c).all(|(x, y)| x != y), "another seed must move every sample");
    // The samples really are spread: mismatch is on (not all equal to the mean).
    let (mu, s) = lobench::sim::mc::mean_sigma(&a);
    assert!((mu - 100e-6).abs() < 5e-6, "mean {mu}");
    assert!(s > 0.1e-6 && s < 5e-6, "sigma {s}");
}
