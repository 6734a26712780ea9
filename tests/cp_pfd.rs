//! PFD dead-zone bench (needs ngspice; transistor-level stdcells, so a few seconds per point).
use lobench::cells::{cp::ChargePump, pfd};
use lobench::pdk::corners::Corner;

/// By hand: `cargo test --release --test cp_pfd -- --ignored --nocapture pfd_signoff_short`.
#[test]
#[ignore]
fn pfd_signoff_short_by_hand() {
    println!("signoff: {}", pfd::signoff(true).unwrap());
}

/// A few points at typ, by hand.
#[test]
#[ignore]
fn pfd_points_typ_by_hand() {
    let p = pfd::Pfd::default();
    let c = ChargePump::default();
    let dz = pfd::run_deadzone(&p.subckt("pfd"), &c.subckt("cp"), c.inom_ua, &[Corner::TYP], true, "pfd_dev").unwrap();
    for d in &dz { d.print(); }
}

/// One deck written (not run), for timing by hand.
#[test]
#[ignore]
fn pfd_write_one_deck() {
    let p = pfd::Pfd::default();
    let c = ChargePump::default();
    let d = pfd::deadzone_deck(&p.subckt("pfd"), &c.subckt("cp"), c.inom_ua, Corner::TYP, 10.0, "pfd_one", "tt_10");
    println!("{}", d.write().unwrap().display());
}
