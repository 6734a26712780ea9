//! `lobench study <name>`: long forms and what-if studies that are not checks (nothing here is
//! gated and nothing is saved for the datasheet).  Each reproduces a figure quoted in docs/*.md, or
//! is a long form that no sign-off runs (`make divider-long`).  Every input is fixed here: no
//! environment variable selects what runs.  Decks go under the build root (`LOBENCH_BUILD`).

use crate::cells::{self, cp::ChargePump, divider::Divider, pfd::Pfd, vco::{bench, Vco}};
use crate::pdk::corners::Corner;
use crate::sim;
use anyhow::{bail, Result};

/// (name, what it runs, where its figures are quoted).
pub const STUDIES: &[(&str, &str)] = &[
    ("counter-full-length", "divider counter: whole output periods at the band's ratios, ss (hours; make divider-long; docs/divider-notes.md)"),
    ("vco-curves", "VCO schematic tuning curves (7 vtune points): tt bands 0-15, ss/ff bands 0,1,9-14; writes build/study/vco_curves.csv, the rows of tests/cases/vco_tuning_curves.csv (docs/pll-notes.md)"),
    ("cp-zero-charge", "PFD + pump net charge of one zero-phase-error event at tt, ff 85 hi, ff -40 hi, ss 85 lo (docs/cp-notes.md)"),
    ("cp-event-charge", "pump event charge at the loop's 640 ns spacing, dump holder and dump buffer, tt and ff 85 hi (docs/cp-notes.md)"),
    ("divider-step", "divider stage 1 minimum amplitude at 18.75/27.5 GHz, typ, max step 1/40 against 1/120 of the input period (docs/divider-notes.md)"),
    ("divider-stage1", "divider stage 1 schematic and extracted at tt/ss/ff: minimum amplitude at 27.5 GHz, highest frequency at 150 mV (docs/divider-notes.md)"),
    ("divider-stage1-points", "divider extracted stage 1 at 150 mV at seven (corner, frequency) points (docs/divider-notes.md)"),
    ("divider-power", "CML /16 chain power, default divider against the values before the power give-back, pll_power ci corners (docs/divider-notes.md)"),
    ("vco-buffer", "VCO output buffer alone, driven by ideal tank sines, vco_output ci corners (docs/vco-notes.md)"),
    ("varactor-cv", "small-signal C-V at 20 GHz of the direct-varactor design's main varactor, vco_tuning ci corners (docs/vco-notes.md)"),
    ("vco-b5a", "schematic tuning of the re-centring variant b5a (bits=5,lsb=3.9,sw=7,spiral=101), short bands at the vco_tuning ci corners (docs/vco-notes.md)"),
    ("old-filter-area", "whole-PLL plan area with the filter designed for 366 MHz/V in place of the current one (plan search only; docs/cp-notes.md)"),
];

/// The usage lines of `lobench study`.
pub fn usage() -> String {
    let mut s = String::from("usage: lobench study <name>   (not checks: nothing is gated or saved)\n");
    for (n, d) in STUDIES { s += &format!("  {n:<22} {d}\n"); }
    s
}

/// Runs one study; Ok(false) when it ran and its own condition failed (e.g. the full-length counter).
pub fn run(name: &str) -> Result<bool> {
    match name {
        "counter-full-length" => cells::divider::counter::signoff_full_length(),
        "vco-curves" => vco_curves(),
        "cp-zero-charge" => cp_zero_charge(),
        "cp-event-charge" => cp_event_charge(),
        "divider-step" => divider_step(),
        "divider-stage1" => divider_stage1(),
        "divider-stage1-points" => divider_stage1_points(),
        "divider-power" => divider_power(),
        "vco-buffer" => vco_buffer(),
        "varactor-cv" => varactor_cv(),
        "vco-b5a" => vco_b5a(),
        "old-filter-area" => { cells::pll::layout::old_filter_area()?; Ok(true) }
        _ => bail!("unknown study `{name}`\n{}", usage()),
    }
}

fn corners(names: &[&str]) -> Result<Vec<Corner>> { names.iter().map(|n| Corner::parse(n)).collect() }

fn vco_curves() -> Result<bool> {
    let vts = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9];
    let sets: [(Vec<&str>, Vec<u32>); 2] = [(vec!["tt_typ_typ_typ_27_nom"], (0..16).collect()),
        (vec!["ss_wcs_wcs_wcs_85_lo", "ff_bcs_bcs_bcs_m40_hi"], vec![0, 1, 9, 10, 11, 12, 13, 14])];
    let mut out = String::from("# corner,band,vtune_V,f_GHz: Vco::default() schematic tuning (lobench study vco-curves)\n");
    for (cs, bands) in &sets {
        let res = bench::run_tuning(&Vco::default(), &corners(cs)?, bands, &vts, &bench::TranOpts::default())?;
        for (c, curves) in &res {
            for cv in curves {
                for (v, f) in cv.vt.iter().zip(&cv.f) { out += &format!("{},{},{:.2},{:.4}\n", c.name(), cv.band, v, f / 1e9); }
                println!("{} band {:2}: f {:?} GHz, KVCO {:?} GHz/V", c.name(), cv.band,
                    cv.f.iter().map(|x| format!("{:.3}", x / 1e9)).collect::<Vec<_>>(), cv.kvco().iter().map(|x| format!("{:.2}", x / 1e9)).collect::<Vec<_>>());
            }
        }
    }
    let p = sim::build_root().join("study/vco_curves.csv");
    std::fs::create_dir_all(p.parent().unwrap())?;
    std::fs::write(&p, out)?;
    println!("wrote {}", p.display());
    Ok(true)
}

fn cp_zero_charge() -> Result<bool> {
    let (pf, p) = (Pfd::default(), ChargePump::compact());
    let cs = ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi", "ff_typ_typ_typ_m40_hi", "ss_typ_typ_typ_85_lo"];
    let mut decks = vec![];
    for n in cs { decks.push(cells::pfd::deadzone_deck(&pf.subckt("pfd"), &p.subckt("cp"), p.inom_ua, Corner::parse(n)?, 0.0, "cp_q0", n)); }
    for r in sim::run_all(&decks) {
        println!("q0 {} Q(0) {:+.3} fC  reset dn {:.0} ps up {:.0} ps", r.case, r.get("q_fc").unwrap_or(f64::NAN) * 1e15,
            r.get("wdn").unwrap_or(f64::NAN) * 1e12, r.get("wup").unwrap_or(f64::NAN) * 1e12);
    }
    Ok(true)
}

fn cp_event_charge() -> Result<bool> {
    let pf = Pfd::default();
    let mut decks = vec![];
    for (tag, p) in [("holder", ChargePump::compact()), ("buffer", ChargePump::compact_buffered())] {
        for n in ["tt_typ_typ_typ_27_nom", "ff_typ_typ_typ_85_hi"] {
            decks.push(cells::cp::events::event_deck(&pf.subckt("pfd"), &p.subckt("cp"), p.inom_ua, Corner::parse(n)?, "cp_events", &format!("{tag}_{n}")));
        }
    }
    for r in sim::run_all(&decks) {
        let (q, w) = cells::cp::events::charges(&r);
        println!("events {} full-period q {:?} fC, 40 ns window {:?} fC", r.case, q.iter().map(|x| format!("{x:+.2}")).collect::<Vec<_>>(),
            w.iter().map(|x| format!("{x:+.2}")).collect::<Vec<_>>());
    }
    Ok(true)
}

fn divider_step() -> Result<bool> {
    use cells::divider::sens::{min_amplitudes, SensBench};
    let div = Divider::default();
    let grid = [10.0, 14.0, 20.0, 28.0, 40.0];
    let pts = vec![(Corner::TYP, 18.75), (Corner::TYP, 27.5)];
    let a = min_amplitudes(&SensBench::default(), &div, &pts, &grid, 0)?;
    let b = min_amplitudes(&SensBench { step_frac: 1.0 / 120.0, ..Default::default() }, &div, &pts, &grid, 0)?;
    println!("min amplitude [mV] at 18.75/27.5 GHz: step 1/40 {a:?}, step 1/120 {b:?}");
    Ok(true)
}

fn divider_stage1() -> Result<bool> {
    use cells::divider::{postlayout::extracted_stage1, sens::{divides, SensBench}};
    let div = Divider::default();
    let ext = extracted_stage1(&div)?;
    let sch = div.stages()[0].subckt("cml_s1");
    let bench = SensBench::default();
    let amps = [12.5, 25.0, 35.0, 50.0, 70.0, 100.0, 150.0, 200.0, 300.0];
    let freqs = [18.75, 23.0, 27.5, 29.0, 30.0, 31.0, 32.5, 34.0, 36.0, 38.0];
    let cs = ["tt_typ_typ_typ_27_nom", "ss_wcs_wcs_wcs_85_lo", "ff_bcs_bcs_bcs_m40_hi"];
    let mut decks = vec![];
    let mut who = vec![];
    for v in [false, true] { for c in cs {
        let c = Corner::parse(c)?;
        let pts: Vec<(f64, f64)> = amps.iter().map(|&a| (27.5, a)).chain(freqs.iter().filter(|&&f| f != 27.5).map(|&f| (f, 150.0))).collect();
        for (f, a) in pts {
            let mut d = bench.deck(&div, &c, f, a, if v { "_che" } else { "_chs" });
            if v { d.text = d.text.replace(&sch, &ext); }
            decks.push(d);
            who.push((v, c, f, a));
        }
    } }
    let res = sim::run_all(&decks);
    for v in [false, true] { for c in cs {
        let sel: Vec<(f64, f64, bool, f64)> = who.iter().zip(&res).filter(|(w, _)| w.0 == v && w.1.name() == c)
            .map(|(w, r)| (w.2, w.3, divides(r).unwrap_or(false), r.get("out_swing").unwrap_or(f64::NAN) * 1e3)).collect();
        let at = |f: f64, a: f64| sel.iter().find(|x| x.0 == f && x.1 == a).cloned().unwrap();
        let hi_fail = amps.iter().filter(|&&a| !at(27.5, a).2).cloned().fold(0.0, f64::max);
        let amin = amps.iter().filter(|&&a| at(27.5, a).2 && a > hi_fail).cloned().fold(f64::INFINITY, f64::min);
        let mut fmax = 0.0;
        for &f in &freqs { if at(f, 150.0).2 { fmax = f; } else { break; } }
        println!("  {} {c}: min amplitude at 27.5 GHz {amin} mV; divides at 150 mV up to {fmax} GHz (grid {:?})", if v { "extracted" } else { "schematic" }, freqs);
        println!("      27.5 GHz swings by amplitude: {}", amps.iter().map(|&a| { let x = at(27.5, a); format!("{a}:{}{:.0}", if x.2 { "" } else { "x" }, x.3) }).collect::<Vec<_>>().join(" "));
        println!("      150 mV swings by frequency: {}", freqs.iter().map(|&f| { let x = at(f, 150.0); format!("{f}:{}{:.0}", if x.2 { "" } else { "x" }, x.3) }).collect::<Vec<_>>().join(" "));
    } }
    Ok(true)
}

fn divider_stage1_points() -> Result<bool> {
    use cells::divider::{postlayout::extracted_stage1, sens::{divides, SensBench}};
    let div = Divider::default();
    let ext = extracted_stage1(&div)?;
    let sch = div.stages()[0].subckt("cml_s1");
    let pts = [("tt_typ_typ_typ_27_nom", 27.5), ("tt_typ_typ_typ_27_nom", 18.75), ("ss_wcs_wcs_wcs_85_lo", 18.75), ("ss_wcs_wcs_wcs_85_lo", 23.0),
        ("ss_wcs_wcs_wcs_85_lo", 25.0), ("ss_wcs_wcs_wcs_85_lo", 26.0), ("ff_bcs_bcs_bcs_m40_hi", 27.5)];
    let mut decks = vec![];
    for (c, f) in pts {
        let mut d = SensBench::default().deck(&div, &Corner::parse(c)?, f, 150.0, "_extpt");
        d.text = d.text.replace(&sch, &ext);
        decks.push(d);
    }
    for ((c, f), r) in pts.iter().zip(sim::run_all(&decks)) {
        println!("  extracted stage 1, {c} {f} GHz 150 mV: divides {:?} (edges {:?}, lock {:?}, swing {:?})", divides(&r).ok(),
            r.get("out_edges"), r.get("lock"), r.get("out_swing"));
    }
    Ok(true)
}

fn divider_power() -> Result<bool> {
    use cells::divider::sens::{self, SensBench};
    let mut old = Divider { stage_scale: 0.5, tail_floor_ua: 60.0, ..Divider::default() };
    old.first.rep_ua = 50.0;
    let new = Divider::default();
    let cs = corners(&["tt_typ_typ_typ_27_nom", "ff_bcs_bcs_bcs_85_hi", "ff_bcs_bcs_bcs_m40_hi"])?;
    let mut decks = vec![];
    for c in &cs {
        for (tag, d) in [("new", &new), ("old", &old)] {
            let mut k = SensBench::default().chain_deck(d, c, 20.0, 300.0);
            k.bench = "divider_power".into();
            k.case = format!("{}_{tag}", c.name());
            decks.push(k);
        }
    }
    let res = sim::run_all(&decks);
    for (i, c) in cs.iter().enumerate() {
        let (rn, ro) = (&res[2 * i], &res[2 * i + 1]);
        let v = 2.5 * c.supply.scale();
        let (inew, iold) = (-rn.get("idd").unwrap_or(f64::NAN) * 1e3, -ro.get("idd").unwrap_or(f64::NAN) * 1e3);
        println!("{}: old {:.3} mA {:.2} mW (divides {:?}, swing {:.0} mV) -> new {:.3} mA {:.2} mW (divides {:?}, swing {:.0} mV); saved {:.3} mA {:.2} mW",
            c.name(), iold, iold * v, sens::divides(ro).ok(), ro.get("out_swing").unwrap_or(f64::NAN) * 1e3, inew, inew * v, sens::divides(rn).ok(),
            rn.get("out_swing").unwrap_or(f64::NAN) * 1e3, iold - inew, (iold - inew) * v);
    }
    Ok(true)
}

fn vco_buffer() -> Result<bool> {
    let v = Vco::default();
    let mut decks = vec![];
    for c in &bench::corners("vco_output", true) { for (f, a) in bench::buffer_points(c) { decks.push(bench::buffer_deck(&v, c, f, a, "alone")); } }
    for r in &sim::run_all(&decks) {
        let g = |k: &str| r.get(k).unwrap_or(f64::NAN);
        println!("{}: Pout {:6.2} dBm, Idd {:5.2} mA, emitter min {:.3} V, collector diff peak {:.3} V", r.case, g("pout"), -g("idd") * 1e3, g("vemin"), g("vc"));
    }
    Ok(true)
}

fn varactor_cv() -> Result<bool> {
    let v = Vco::direct_varactor();
    let vts = [0.0, 0.15, 0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825, 0.9, 1.05, 1.2];
    let decks: Vec<sim::Deck> = bench::corners("vco_tuning", true).iter().map(|c| {
        let mut s = format!("* varactor C-V\n{}V1 g 0 dc {{{}*vscale}} ac 1\nVt vt 0 0.3\nXv vt g vt 0 sg13_lv_nmos w={}u l={}u ng={}\n.control\n",
            bench::header(c), v.vdd, v.var_w * 1e6, v.var_l * 1e6, v.var_ng);
        for (i, vt) in vts.iter().enumerate() {
            s += &format!("alter vt dc={vt}\nac lin 1 20e9 20e9\nlet c{i} = -imag(i(v1))/(2*3.14159265*20e9)*1e15\necho LOBENCH c_{i} $&c{i}\ndestroy all\n");
        }
        s += ".endc\n.end\n";
        sim::Deck::new("vco_cv", &c.name(), *c, s)
    }).collect();
    println!("vtune V: {}", vts.iter().map(|x| format!("{x:6.3}")).collect::<Vec<_>>().join(" "));
    for r in &sim::run_all(&decks) {
        let cs: Vec<String> = (0..vts.len()).map(|i| r.get(&format!("c_{i}")).map(|x| format!("{x:6.1}")).unwrap_or("  fail".into())).collect();
        println!("{}: {}", r.case, cs.join(" "));
    }
    Ok(true)
}

fn vco_b5a() -> Result<bool> {
    let spec = "bits=5,lsb=3.9,sw=7,spiral=101";
    let v = Vco::variant(spec)?;
    let cs = bench::corners("vco_tuning", true);
    let bands = bench::short_bands(&v);
    let res = bench::run_tuning(&v, &cs, &bands, &bench::VT_SHORT, &bench::TranOpts::default())?;
    println!("variant b5a ({spec}): bands {bands:?}");
    for (c, curves) in &res {
        println!("  corner {c}");
        for cv in curves {
            let k: Vec<String> = cv.kvco().iter().map(|x| format!("{:.2}", x / 1e9)).collect();
            println!("  band {:2}: f {} GHz; KVCO {} GHz/V (ratio {:.2}); amp {:.3}..{:.3} V; Pout min {:.2} dBm; Idd {:.2} mA", cv.band,
                cv.f.iter().map(|f| format!("{:.3}", f / 1e9)).collect::<Vec<_>>().join("/"), k.join("/"), cv.kvco_ratio(),
                cv.amp.iter().cloned().fold(f64::INFINITY, f64::min), cv.amp.iter().cloned().fold(0.0, f64::max),
                cv.pout.iter().cloned().fold(f64::INFINITY, f64::min), cv.idd * 1e3);
        }
        let figs = bench::tuning_figures(curves);
        let pmin = curves.iter().flat_map(|c| c.pout.iter().cloned()).fold(f64::INFINITY, f64::min);
        println!("  {}: {}; output power min {pmin:.2} dBm", c.name(), figs.iter().map(|(r, x)| format!("{r} {x:.3}")).collect::<Vec<_>>().join(", "));
    }
    Ok(true)
}

#[cfg(test)]
mod tests {
    #[test]
    fn every_study_is_listed_and_an_unknown_name_is_refused() {
        let u = super::usage();
        for (n, _) in super::STUDIES { assert!(u.contains(n)); }
        assert!(super::run("no-such-study").is_err());
    }
}
