//! The first CML stage re-checked on its extracted netlist: stage 1 drawn alone by the chain's
//! generator (`layout::draw` on stage 1's devices: the same columns, lines and trunks as in the
//! chain; only the chain's Metal4 tracks towards the later stages are missing), Magic RC
//! extraction with the npn13G2 fixes, and the `divider_sens` bench (stage 1 loaded by the
//! schematic stage 2) with the schematic `cml_s1` replaced by the extracted one.  At 27.5 GHz at
//! the slow ci corner: the minimum input amplitude that divides, schematic and extracted, on
//! one amplitude grid, and the output swing at the required amplitude.

use super::sens::{divides, SensBench, MARGIN, VCO_SWING_MV};
use super::{layout, Divider};
use crate::pdk::corners::Corner;
use crate::sim::run_all;
use anyhow::{anyhow, bail, Result};

/// The extracted stage 1 as `.subckt cml_s1` with the schematic's pin order.
pub fn extracted_stage1(div: &Divider) -> Result<String> {
    let st = div.stages();
    let g = layout::chain_devices(div)?;
    let mut ports: Vec<String> = ["vdd", "gnd", "ib1", "cp", "cn", "o1p", "o1n"].iter().map(|s| s.to_string()).collect();
    if st[0].replica { ports.push("vcm".into()); }
    let l = super::compact::draw_groups(&g[..1], &ports, "cml_s1_x")?;
    let dir = crate::sim::build_root().join("divider/postlayout");
    let gds = dir.join("cml_s1_x.gds");
    l.cell.write_gds(&gds)?;
    let pr: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    let (_, text) = crate::verify::extract::extract(&gds, "cml_s1_x", &pr, &dir.join("ext"))?;
    let (text, ne, nn) = layout::fix_extracted(div, &text)?;
    let head = format!(".subckt cml_s1_x {}", ports.join(" "));
    if !text.contains(&head) { bail!("extracted stage 1 has no '{head}'"); }
    println!("  divider post-layout: stage 1 extracted ({ne} emitters reconnected, {nn} Nx restored, {} R, {} C)",
        text.lines().filter(|l| l.starts_with('R')).count(), text.lines().filter(|l| l.starts_with('C')).count());
    Ok(text.replace(&head, &format!(".subckt cml_s1 {}", ports.join(" "))).replace(".ends cml_s1_x", ".ends cml_s1"))
}

/// Minimum dividing amplitude at 27.5 GHz, slow corner, schematic vs extracted.  Pass: the extracted
/// stage divides at the required amplitude (VCO swing / margin).  Prints the post-layout delta.
/// `short` (CI): the extracted stage at the required amplitude only (one deck; the schematic at
/// that point is a `divider_sens` short deck).
pub fn check(div: &Divider, short: bool) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let ext = extracted_stage1(div)?;
    let sch = div.stages()[0].subckt("cml_s1");
    let corner: Corner = *super::ci_corners("divider_sens").iter().find(|c| c.name().contains("wcs"))
        .ok_or_else(|| anyhow!("no slow (wcs) corner in the divider_sens ci set"))?;
    let f = 27.5;
    let need = VCO_SWING_MV / MARGIN;
    let grid: Vec<f64> = if short { vec![need] } else { vec![12.5, 25.0, 35.0, 50.0, 70.0, 100.0, need, 200.0, 300.0] };
    let views: &[(&str, bool)] = if short { &[("_ext", true)] } else { &[("_sch", false), ("_ext", true)] };
    let bench = SensBench::default();
    let mut decks = vec![];
    for &(tag, is_ext) in views {
        for &a in &grid {
            let mut d = bench.deck(div, &corner, f, a, tag);
            if is_ext {
                if !d.text.contains(&sch) { bail!("sens deck does not hold the schematic stage 1"); }
                d.text = d.text.replace(&sch, &ext);
            }
            decks.push(d);
        }
    }
    let res = run_all(&decks);
    let n = grid.len();
    let show = |m: f64| if m.is_finite() { format!("{m:.1}") } else { format!(">{:.0}", grid.iter().cloned().fold(0.0, f64::max)) };
    let mut swing_need = vec![];
    for (v, &(tag, _)) in views.iter().enumerate() {
        let oks: Vec<(f64, bool)> = (0..n).map(|i| Ok((grid[i], divides(&res[v * n + i])?))).collect::<Result<_>>()?;
        // the lowest amplitude above which every grid point divides
        let hi_fail = oks.iter().filter(|x| !x.1).map(|x| x.0).fold(0.0, f64::max);
        let min = oks.iter().filter(|x| x.1 && x.0 > hi_fail).map(|x| x.0).fold(f64::INFINITY, f64::min);
        let r = &res[v * n + grid.iter().position(|&a| a == need).unwrap()];
        swing_need.push(r.get("out_swing").unwrap_or(f64::NAN));
        println!("  divider post-layout: stage 1{tag} at {f} GHz, {}: min amplitude {} mV (grid {:?}); at {need:.0} mV: edges {:?}, lock {:.3}, output swing {:.0} mV",
            corner.name(), show(min), grid, r.get("out_edges"), r.get("lock").unwrap_or(f64::NAN), r.get("out_swing").unwrap_or(f64::NAN) * 1e3);
    }
    if swing_need.len() == 2 {
        println!("  divider post-layout: output swing at {need:.0} mV extracted vs schematic {:+.1} %", (swing_need[1] / swing_need[0] - 1.0) * 100.0);
    }
    let ok_ext = divides(&res[(views.len() - 1) * n + grid.iter().position(|&a| a == need).unwrap()])?;
    println!("  divider post-layout: extracted stage 1 divides at {need:.0} mV: {ok_ext}  ({:.1} s)", t0.elapsed().as_secs_f64());
    Ok(ok_ext)
}

#[cfg(test)]
mod tests {
    /// `cargo test --release --lib divider_postlayout -- --ignored --nocapture` (the long form's grid)
    #[test]
    #[ignore]
    fn divider_postlayout() {
        assert!(super::check(&super::Divider::default(), false).unwrap());
    }

    /// The checker on a planted fault: the extracted stage 1 with every capacitor x2 (as the
    /// column-routed layout was) must not pass at 27.5 GHz, slow corner, 150 mV.
    /// `cargo test --release --lib divider_postlayout_fault -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_postlayout_fault() {
        use super::*;
        let div = Divider::default();
        let ext = extracted_stage1(&div).unwrap();
        let mut n = 0;
        let bad: String = ext.lines().map(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            if l.starts_with('C') && t.len() >= 4 {
                let v = t[3];
                let k = v.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(v.len());
                let x: f64 = v[..k].parse().unwrap();
                n += 1;
                format!("{} {} {} {:e}{}\n", t[0], t[1], t[2], 2.0 * x, &v[k..])
            } else { format!("{l}\n") }
        }).collect();
        assert!(n > 50, "{n} capacitors");
        let sch = div.stages()[0].subckt("cml_s1");
        let corner = Corner::parse("ss_wcs_wcs_wcs_85_lo").unwrap();
        let mut d = SensBench::default().deck(&div, &corner, 27.5, VCO_SWING_MV / MARGIN, "_cx2");
        d.text = d.text.replace(&sch, &bad);
        let r = &run_all(&[d])[0];
        println!("  extracted stage 1 with C x2: edges {:?}, lock {:?}, swing {:?}", r.get("out_edges"), r.get("lock"), r.get("out_swing"));
        assert!(!divides(r).unwrap(), "doubled wiring capacitance must fail the check");
    }
}

#[cfg(test)]
mod what_if {
    /// What-if (not a sign-off): stage 1 with another tail current (and its load for the same swing),
    /// drawn, extracted and simulated like `divider_postlayout`:
    /// `LOBENCH_DIV_TAIL_UA=700 cargo test --release --lib divider_postlayout_tail -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_postlayout_tail() {
        let mut d = super::Divider::default();
        d.first.tail_ua = std::env::var("LOBENCH_DIV_TAIL_UA").unwrap().parse().unwrap();
        println!("stage 1 tail {} uA, load {:.0} ohm", d.first.tail_ua, d.first.load_ohm());
        let _ = super::check(&d, true).unwrap();
    }
}

#[cfg(test)]
mod what_if_points {
    use super::*;
    /// What-if (not a sign-off): the extracted stage 1 at 150 mV at other corners / frequencies:
    /// `cargo test --release --lib divider_postlayout_points -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_postlayout_points() {
        let div = Divider::default();
        let ext = extracted_stage1(&div).unwrap();
        let sch = div.stages()[0].subckt("cml_s1");
        let bench = SensBench::default();
        let pts: Vec<(Corner, f64)> = vec![
            (Corner::parse("tt_typ_typ_typ_27_nom").unwrap(), 27.5), (Corner::parse("tt_typ_typ_typ_27_nom").unwrap(), 18.75),
            (Corner::parse("ss_wcs_wcs_wcs_85_lo").unwrap(), 18.75), (Corner::parse("ss_wcs_wcs_wcs_85_lo").unwrap(), 23.0),
            (Corner::parse("ss_wcs_wcs_wcs_85_lo").unwrap(), 25.0), (Corner::parse("ss_wcs_wcs_wcs_85_lo").unwrap(), 26.0),
            (Corner::parse("ff_bcs_bcs_bcs_m40_hi").unwrap(), 27.5)];
        let decks: Vec<_> = pts.iter().map(|(c, f)| {
            let mut d = bench.deck(&div, c, *f, 150.0, "_extpt");
            d.text = d.text.replace(&sch, &ext);
            d
        }).collect();
        for ((c, f), r) in pts.iter().zip(run_all(&decks)) {
            println!("  extracted stage 1, {} {f} GHz 150 mV: divides {} (edges {:?}, lock {:?}, swing {:?})", c.name(), divides(&r).unwrap(),
                r.get("out_edges"), r.get("lock"), r.get("out_swing"));
        }
    }
}

#[cfg(test)]
mod what_if_device {
    /// What-if (not a sign-off): one drawn npn13G2 alone, extracted: the capacitance Magic adds on
    /// its own terminals (the model already holds the junction capacitances):
    /// `cargo test --release --lib divider_device_caps -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_device_caps() {
        use crate::layout::Metal;
        let d = super::super::layout::Dev { name: "q".into(), model: "npn13G2".into(),
            nodes: ["c", "b", "e", "gnd"].iter().map(|s| s.to_string()).collect(),
            params: [("Nx".to_string(), "1".to_string())].into_iter().collect() };
        let dr = super::super::layout::draw_dev(&d).unwrap();
        let mut c = crate::layout::Cell::new("q1");
        c.add(&dr.cell, 0, 0);
        for (n, r, m) in &dr.terms { let mm: Metal = *m; c.pin(mm, *r, n); }
        let dir = crate::sim::build_root().join("divider/exp_dev");
        std::fs::create_dir_all(&dir).unwrap();
        let gds = dir.join("q1.gds");
        c.write_gds(&gds).unwrap();
        let (_, t) = crate::verify::extract::extract(&gds, "q1", &["c", "b", "e", "gnd"], &dir.join("ext")).unwrap();
        println!("{t}");
    }
}

#[cfg(test)]
mod what_if_explore {
    use super::*;
    fn env(k: &str) -> Option<f64> { std::env::var(k).ok().map(|s| s.parse().unwrap()) }
    /// What-if (not a sign-off): stage-1 parameters from the environment (LOBENCH_DIV_TAIL_UA, _SWING_MV,
    /// _EF_UA, _NX, _IBIAS_UA), drawn, extracted and simulated at the points of PTS
    /// ("corner:GHz:mV,..."), schematic and extracted:
    /// `PTS=ss_wcs_wcs_wcs_85_lo:27.5:150 cargo test --release --lib divider_postlayout_explore -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_postlayout_explore() {
        let mut div = Divider::default();
        if let Some(x) = env("LOBENCH_DIV_TAIL_UA") { div.first.tail_ua = x; }
        if let Some(x) = env("LOBENCH_DIV_SWING_MV") { div.first.swing_mv = x; }
        if let Some(x) = env("LOBENCH_DIV_EF_UA") { div.first.ef_ua = x; }
        if let Some(x) = env("LOBENCH_DIV_NX") { div.first.nx = x as u32; }
        if let Some(x) = env("LOBENCH_DIV_IBIAS_UA") { div.first.ibias_ua = x; }
        if let Some(x) = env("LOBENCH_DIV_DEGEN_MV") { div.first.degen_mv = x; }
        println!("stage 1: {:?}", div.first);
        let ext = extracted_stage1(&div).unwrap();
        let sch = div.stages()[0].subckt("cml_s1");
        let bench = SensBench::default();
        let pts: Vec<(Corner, f64, f64)> = std::env::var("PTS").unwrap().split(',').map(|p| {
            let v: Vec<&str> = p.split(':').collect();
            (Corner::parse(v[0]).unwrap(), v[1].parse().unwrap(), v[2].parse().unwrap())
        }).collect();
        let views: Vec<bool> = match std::env::var("VIEW").as_deref() { Ok("ext") => vec![true], Ok("sch") => vec![false], _ => vec![false, true] };
        let mut decks = vec![];
        let mut who = vec![];
        for &v in &views { for (c, f, a) in &pts {
            let mut d = bench.deck(&div, c, *f, *a, if v { "_xe" } else { "_xs" });
            if v { d.text = d.text.replace(&sch, &ext); }
            decks.push(d);
            who.push((v, c.name(), *f, *a));
        } }
        for (w, r) in who.iter().zip(run_all(&decks)) {
            println!("  {} {} {} GHz {} mV: divides {:?} (edges {:?}, lock {:.3}, swing {:.0} mV, idd {:.3} mA) {:.0} s", if w.0 { "ext" } else { "sch" }, w.1, w.2, w.3,
                divides(&r).ok(), r.get("out_edges"), r.get("lock").unwrap_or(f64::NAN), r.get("out_swing").unwrap_or(f64::NAN) * 1e3, r.get("idd").unwrap_or(f64::NAN).abs() * 1e3, r.seconds);
        }
    }
}

#[cfg(test)]
mod characterize {
    use super::*;
    /// Characterization (not a sign-off): stage 1 schematic and extracted at typ and the slow ci corner:
    /// the minimum dividing amplitude at 27.5 GHz (grid 12.5..300 mV) and the highest input frequency
    /// up to which every grid frequency divides at 150 mV:
    /// `cargo test --release --lib divider_postlayout_characterize -- --ignored --nocapture`.
    #[test]
    #[ignore]
    fn divider_postlayout_characterize() {
        let div = Divider::default();
        let ext = extracted_stage1(&div).unwrap();
        let sch = div.stages()[0].subckt("cml_s1");
        let bench = SensBench::default();
        let amps = [12.5, 25.0, 35.0, 50.0, 70.0, 100.0, 150.0, 200.0, 300.0];
        let freqs = [18.75, 23.0, 27.5, 29.0, 30.0, 31.0, 32.5, 34.0, 36.0, 38.0];
        let corners = ["tt_typ_typ_typ_27_nom", "ss_wcs_wcs_wcs_85_lo", "ff_bcs_bcs_bcs_m40_hi"];
        let mut decks = vec![];
        let mut who = vec![];
        for v in [false, true] { for c in corners {
            let c = Corner::parse(c).unwrap();
            let pts: Vec<(f64, f64)> = amps.iter().map(|&a| (27.5, a)).chain(freqs.iter().filter(|&&f| f != 27.5).map(|&f| (f, 150.0))).collect();
            for (f, a) in pts {
                let mut d = bench.deck(&div, &c, f, a, if v { "_che" } else { "_chs" });
                if v { d.text = d.text.replace(&sch, &ext); }
                decks.push(d);
                who.push((v, c, f, a));
            }
        } }
        let res = run_all(&decks);
        for v in [false, true] { for c in corners {
            let sel: Vec<(f64, f64, bool, f64)> = who.iter().zip(&res).filter(|(w, _)| w.0 == v && w.1.name() == c)
                .map(|(w, r)| (w.2, w.3, divides(r).unwrap_or(false), r.get("out_swing").unwrap_or(f64::NAN) * 1e3)).collect();
            let at = |f: f64, a: f64| sel.iter().find(|x| x.0 == f && x.1 == a).unwrap().clone();
            let hi_fail = amps.iter().filter(|&&a| !at(27.5, a).2).cloned().fold(0.0, f64::max);
            let amin = amps.iter().filter(|&&a| at(27.5, a).2 && a > hi_fail).cloned().fold(f64::INFINITY, f64::min);
            let mut fmax = 0.0;
            for &f in &freqs { if at(f, 150.0).2 { fmax = f; } else { break; } }
            println!("  {} {c}: min amplitude at 27.5 GHz {amin} mV; divides at 150 mV up to {fmax} GHz (grid {:?})", if v { "extracted" } else { "schematic" }, freqs);
            println!("      27.5 GHz swings by amplitude: {}", amps.iter().map(|&a| { let x = at(27.5, a); format!("{a}:{}{:.0}", if x.2 { "" } else { "x" }, x.3) }).collect::<Vec<_>>().join(" "));
            println!("      150 mV swings by frequency: {}", freqs.iter().map(|&f| { let x = at(f, 150.0); format!("{f}:{}{:.0}", if x.2 { "" } else { "x" }, x.3) }).collect::<Vec<_>>().join(" "));
        } }
    }
}
