//! CML prescaler power after the 2026-12-16 power give-back (docs/divider-notes.md, "Power give-back"):
//! the whole /16 chain deck of `pll_power` (20 GHz, 300 mV) at the `pll_power` ci corners, for the
//! default divider and for the previous values (stages 3/4 scale 0.5, 60 uA floor, replica 2 x 50 uA).
//! Both must divide by 16 (phase-locked); the default must draw >= 0.25 mA less at every corner and
//! give back >= 0.7 mW at ff_bcs_bcs_bcs_85_hi.
//! `cargo test --release --test divider_power -- --ignored --nocapture`; with LOBENCH_DIV_POWER_FAULT=1 it must fail.
use lobench::cells::divider::{sens::{self, SensBench}, Divider};
use lobench::pdk::corners::Corner;

#[test]
#[ignore]
fn cml_power_given_back() {
    let mut old = Divider { stage_scale: 0.5, tail_floor_ua: 60.0, ..Divider::default() };
    old.first.rep_ua = 50.0;
    // planted fault (LOBENCH_DIV_POWER_FAULT=1): the "new" divider is the old one, so nothing is saved and the test must fail
    let new = if std::env::var("LOBENCH_DIV_POWER_FAULT").is_ok() { old.clone() } else { Divider::default() };
    let cs: Vec<Corner> = ["tt_typ_typ_typ_27_nom", "ff_bcs_bcs_bcs_85_hi", "ff_bcs_bcs_bcs_m40_hi"]
        .iter().map(|s| Corner::parse(s).unwrap()).collect();
    let mut decks = vec![];
    for c in &cs {
        for (tag, d) in [("new", &new), ("old", &old)] {
            let mut k = SensBench::default().chain_deck(d, c, 20.0, 300.0);
            k.bench = "divider_power".into();
            k.case = format!("{}_{tag}", c.name());
            decks.push(k);
        }
    }
    let res = lobench::sim::run_all(&decks);
    let mut ok = true;
    for (i, c) in cs.iter().enumerate() {
        let (rn, ro) = (&res[2 * i], &res[2 * i + 1]);
        let dn = sens::divides(rn).unwrap();
        let dd = sens::divides(ro).unwrap();
        let v = 2.5 * c.supply.scale();
        let (inew, iold) = (-rn.get("idd").unwrap() * 1e3, -ro.get("idd").unwrap() * 1e3);
        println!("{}: old {:.3} mA {:.2} mW (divides {dd}, swing {:.0} mV) -> new {:.3} mA {:.2} mW (divides {dn}, swing {:.0} mV); saved {:.3} mA {:.2} mW",
            c.name(), iold, iold * v, ro.get("out_swing").unwrap() * 1e3, inew, inew * v, rn.get("out_swing").unwrap() * 1e3,
            iold - inew, (iold - inew) * v);
        ok &= dn && dd && iold - inew >= 0.25;
        if c.name() == "ff_bcs_bcs_bcs_85_hi" { ok &= (iold - inew) * v >= 0.7; }
    }
    assert!(ok, "see the lines above");
}
