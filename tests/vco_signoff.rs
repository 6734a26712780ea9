//! Slow: the VCO's short sign-off (tuning at 4 bands x 3 points, behavioural model check,
//! phase noise). Run with `cargo test --release --test vco_signoff -- --ignored --nocapture`;
//! `lobench signoff vco --short` runs the same function.
#[test]
#[ignore]
fn vco_short_signoff_passes() {
    assert!(lobench::cells::vco::signoff(true).unwrap());
}

/// Slow: phase noise alone at typ (prints the sizing check and L(1 MHz)).
#[test]
#[ignore]
fn vco_phase_noise_typ() {
    let l = lobench::cells::vco::pnoise::run(&lobench::cells::vco::Vco::default(), &lobench::pdk::corners::Corner::TYP, true).unwrap();
    assert!(l < -90.0, "{l}");
}
