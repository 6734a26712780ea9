//! The pump's stability checks fail a pump made unstable on purpose (booster compensation
//! removed), through the same path the sign-off uses (figures held by the spec table), and the
//! two methods, AC loop gain and the kick's ring, agree on where the ring is.
use lobench::cells::cp::{stability as st, ChargePump};
use lobench::pdk::corners::Corner;
use lobench::spec::{self, View};

#[test]
fn unstable_boosters_fail_both_checks() {
    let cp = ChargePump::default().with_booster_comp_removed();
    let net = cp.subckt("cp");
    let ac = st::run_ac(&net, cp.inom_ua, &[Corner::TYP], &[0.6], "cp_unstable_ac").unwrap();
    st::print_ac(&ac, "unstable");
    let kick = st::run_kick(&net, cp.inom_ua, &[Corner::TYP], "cp_unstable_kick").unwrap();
    st::print_kick(&kick, "unstable");
    let t = spec::table().unwrap();
    let figs = st::ac_figures(&ac, View::Schematic);
    assert_eq!(figs.len(), 2 * st::LOOPS.len());
    assert!(!spec::check_with(&t, &figs).unwrap(), "the AC check passed an uncompensated pump");
    let kf = st::kick_figures(&kick, View::Schematic);
    assert_eq!(kf.len(), st::LOOPS.len());
    assert!(!spec::check_with(&t, &kf).unwrap(), "the kick check passed an uncompensated pump");
    // the loop that fails the AC check worst oscillates in the kick where its phase reaches
    // -180 deg (Barkhausen: the small-signal oscillation condition)
    let worst = ac.iter().filter_map(|p| p.margins.as_ref().ok().map(|m| (p, m))).min_by(|a, b| a.1.pm_deg.total_cmp(&b.1.pm_deg)).unwrap();
    let ring = kick.iter().find(|k| k.label == worst.0.label && k.state == worst.0.state).unwrap().ring.clone().unwrap();
    println!("worst AC: {} {} PM {:.1} deg at {:.2} MHz, phase -180 deg at {:.2} MHz; kick: decay {:.2} per cycle, period {:.0} ns",
        worst.0.label, worst.0.state.name(), worst.1.pm_deg, worst.1.fc_hz / 1e6, worst.1.f180_hz / 1e6, ring.decay_per_cycle, ring.period_s * 1e9);
    assert!(worst.1.pm_deg < 45.0 && ring.decay_per_cycle > 0.1);
    let f_ring = 1.0 / ring.period_s;
    assert!(worst.1.gm_found && (f_ring / worst.1.f180_hz - 1.0).abs() < 0.15, "kick rings at {:.2} MHz, AC phase crossover {:.2} MHz", f_ring / 1e6, worst.1.f180_hz / 1e6);
}
