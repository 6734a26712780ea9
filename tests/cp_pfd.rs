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

/// By hand: write build/cp/pump_table_schematic.txt.
#[test]
#[ignore]
fn cp_table_by_hand() {
    println!("{}", lobench::cells::cp::table::write_schematic().unwrap().display());
}

/// By hand: filter layout DRC/LVS/extraction.
#[test]
#[ignore]
fn cp_filter_layout_by_hand() {
    let f = lobench::cells::filter::LoopFilter::default();
    println!("layout signoff: {}", lobench::cells::filter::layout_signoff(&f).unwrap());
}

/// By hand: the filter's planted layout faults must all be caught.
#[test]
#[ignore]
fn cp_filter_layout_faults_by_hand() {
    let r = lobench::cells::filter::layout_faults().unwrap();
    for x in &r { println!("fault {} ({:?}): caught {} {}", x.name, x.checker, x.caught, x.detail); }
    assert!(!r.is_empty() && r.iter().all(|x| x.caught));
}

/// By hand: PFD layout DRC/LVS/extraction.
#[test]
#[ignore]
fn pfd_layout_by_hand() {
    let (ok, ext) = pfd::layout_signoff(&pfd::Pfd::default()).unwrap();
    println!("pfd layout signoff: {ok}, extracted {} lines", ext.map(|e| e.lines().count()).unwrap_or(0));
}

/// By hand: dead zone of the extracted PFD at typ (short points).
#[test]
#[ignore]
fn pfd_extracted_deadzone_by_hand() {
    let p = pfd::Pfd::default();
    let (ok, ext) = pfd::layout_signoff(&p).unwrap();
    assert!(ok);
    let net = pfd::rename_ext_subckts(&ext.unwrap(), pfd::layout::CELL);
    let c = ChargePump::default();
    let dz = pfd::run_deadzone(&net, &c.subckt("cp"), c.inom_ua, &[Corner::TYP], true, "pfd_ext_dev").unwrap();
    for d in &dz { d.print(); }
}

/// By hand: the PFD's planted layout faults must all be caught.
#[test]
#[ignore]
fn pfd_layout_faults_by_hand() {
    let r = pfd::layout_faults().unwrap();
    for (n, c, d) in &r { println!("fault {n}: caught {c} ({d})"); }
    assert!(r.len() == 3 && r.iter().all(|x| x.1));
}
