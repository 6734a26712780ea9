//! Pump switching charge and the transistor-pump loop's reference spur (issue 6) of the compact
//! pump (`ChargePump::compact()`), by hand:
//! `cargo test --release --test cp_spur -- --ignored --nocapture`.
use lobench::cells::cp::ChargePump;
use lobench::cells::pfd::{self, Pfd};
use lobench::cells::pll::{common::Loop, spur};
use lobench::pdk::corners::Corner;
use lobench::sim;

/// Net pump charge of one zero-phase-error PFD event (the dead-zone deck at d = 0: PFD and
/// pump, output held at 0.6 V) at tt and at the spur's and the dead-zone bench's ff corners.
#[test]
#[ignore = "by hand"]
fn cp_zero_error_charge() {
    let (pf, p) = (Pfd::default(), ChargePump::compact());
    let cs = ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi", "ff_typ_typ_typ_m40_hi", "ss_typ_typ_typ_85_lo"];
    let decks: Vec<_> = cs.iter().map(|n| { let c = Corner::parse(n).unwrap();
        pfd::deadzone_deck(&pf.subckt("pfd"), &p.subckt("cp"), p.inom_ua, c, 0.0, "cp_q0", n) }).collect();
    for r in sim::run_all(&decks) {
        println!("q0 {} Q(0) {:+.3} fC  reset dn {:.0} ps up {:.0} ps", r.case, r.get("q_fc").unwrap_or(f64::NAN) * 1e15,
            r.get("wdn").unwrap_or(f64::NAN) * 1e12, r.get("wup").unwrap_or(f64::NAN) * 1e12);
    }
}

/// The transistor-pump loop (cells/pll/spur.rs bench, schematic pump) at tt and ff_typ_typ_typ_85_hi.
#[test]
#[ignore = "by hand, minutes"]
fn cp_tpump_spur() {
    let l = Loop::default();
    let cs: Vec<Corner> = ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi"].iter().map(|n| Corner::parse(n).unwrap()).collect();
    // (the cases' tables are the default pump's; with the transistor pump in the loop they only
    // label the case, the reset pulse is the PFD's)
    let c = spur::cases(&cs, false).unwrap();
    let s = spur::run_with(&l, &c, Some(&ChargePump::compact())).unwrap();
    for x in &s { x.print(); }
}

/// The transistor-pump loop with the planted fault (up mirror width halved, `with_up_mirror_halved`)
/// at tt and ff_typ_typ_typ_85_hi, beside the nominal pump: 4 decks in one run.
#[test]
#[ignore = "by hand, minutes"]
fn cp_tpump_spur_fault() {
    let l = Loop::default();
    let cs: Vec<Corner> = ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi"].iter().map(|n| Corner::parse(n).unwrap()).collect();
    let p = ChargePump::default();
    let (a, b) = (spur::cases(&cs, false).unwrap(), spur::cases(&cs, true).unwrap());
    let osdi = lobench::cells::pll::common::osdi().unwrap();
    let mut decks: Vec<_> = a.iter().map(|(n, t, r)| spur::deck(&l, t, *r, &osdi, &format!("{n}_tpump"), Some(&p))).collect();
    let pf = p.with_up_mirror_halved();
    decks.extend(b.iter().map(|(n, t, r)| spur::deck(&l, t, *r, &osdi, &format!("{n}_tpump"), Some(&pf))));
    let res = sim::run_all(&decks);
    let row = lobench::spec::table().unwrap();
    let row = row.row("ref_spur").unwrap();
    for ((_, t, rs), r) in a.iter().chain(b.iter()).zip(&res) {
        let x = spur::Spur::from_run(&l, t, *rs, r).unwrap();
        x.print();
        println!("    {} -> {}", x.case, if row.passes(x.spur_dbc) { "passes -50 dBc" } else { "FAILS -50 dBc" });
    }
}

/// The table loop (the pump's DC I-V table as a B-source, no switching transients) at the same
/// corners, for comparison with the transistor-pump loop.
#[test]
#[ignore = "by hand"]
fn cp_table_spur() {
    let l = Loop::default();
    let cs: Vec<Corner> = ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi"].iter().map(|n| Corner::parse(n).unwrap()).collect();
    let p = ChargePump::compact();
    let tables = lobench::cells::pll::common::pump_tables(&p, &cs, "cp_spur_table").unwrap();
    let resets = lobench::cells::pll::common::pfd_reset(&cs, "cp_spur_reset").unwrap();
    let c: Vec<_> = tables.into_iter().zip(resets).map(|(t, (a, b))| (t.corner.name(), t, 0.5 * (a + b))).collect();
    for x in &spur::run(&l, &c).unwrap() { x.print(); }
}

/// Event charge at the loop's 640 ns spacing (cells/cp/events.rs), the compact pump with the diode
/// dump holder and with the dump buffer, at tt and ff_typ_typ_typ_85_hi (4 decks, ~3 min each).
#[test]
#[ignore = "by hand, minutes"]
fn cp_event_charge() {
    let pf = Pfd::default();
    let which = std::env::var("CP_EVENTS").unwrap_or("holder,buffer".into());
    let mut decks = vec![];
    for (tag, p) in [("holder", ChargePump::compact()), ("buffer", ChargePump::compact_buffered())] {
        if !which.split(',').any(|w| w == tag) { continue; }
        for n in ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi"] {
            let c = Corner::parse(n).unwrap();
            decks.push(lobench::cells::cp::events::event_deck(&pf.subckt("pfd"), &p.subckt("cp"), p.inom_ua, c, "cp_events", &format!("{tag}_{n}")));
        }
    }
    for r in sim::run_all(&decks) {
        let (q, w) = lobench::cells::cp::events::charges(&r);
        println!("events {} full-period q {:?} fC, 40 ns window {:?} fC", r.case, q.iter().map(|x| format!("{x:+.2}")).collect::<Vec<_>>(), w.iter().map(|x| format!("{x:+.2}")).collect::<Vec<_>>());
    }
}

/// What-if filters in the transistor-pump loop at tt (nominal pump), one deck each: `SPUR_FILTERS` = comma list of
/// `old` (the filter designed for 366 MHz/V), `default`, or `R1:C1:C2:R3:C3` (ohm, F).
#[test]
#[ignore = "by hand, minutes"]
fn cp_tpump_spur_filters() {
    use lobench::cells::filter::LoopFilter;
    let l = Loop::default();
    let cs: Vec<Corner> = std::env::var("SPUR_CORNERS").unwrap_or("tt_typ_typ_typ_27_nom".into()).split(',').map(|n| Corner::parse(n).unwrap()).collect();
    let p = ChargePump::default();
    let a = spur::cases(&cs, false).unwrap();
    let osdi = lobench::cells::pll::common::osdi().unwrap();
    let fl: Vec<(String, LoopFilter)> = std::env::var("SPUR_FILTERS").unwrap_or("old".into()).split(',').map(|w| match w {
        "old" => (w.to_string(), LoopFilter::old_366()),
        "default" => (w.to_string(), LoopFilter::default()),
        v => { let x: Vec<f64> = v.split(':').map(|y| y.parse().unwrap()).collect(); (format!("f{}", v.replace(':', "_")), LoopFilter::with_target([x[0], x[1], x[2], x[3], x[4]], 20)) }
    }).collect();
    let mut decks = vec![];
    let mut meta = vec![];
    for (n, f) in &fl { for (cn, t, r) in &a { decks.push(spur::deck_with_filter(&l, t, *r, &osdi, &format!("{cn}_{n}_tpump"), Some(&p), f)); meta.push((t.clone(), *r)); } }
    for ((t, rs), r) in meta.iter().zip(&sim::run_all(&decks)) { spur::Spur::from_run(&l, t, *rs, r).unwrap().print(); }
}
