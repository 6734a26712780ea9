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

/// The post-layout checker on a planted fault (a `lobench faults` group): the extracted stage 1 with
/// every capacitor doubled (as the column-routed layout was) must not divide at 27.5 GHz at the slow
/// ci corner at the required amplitude, the point the short sign-off holds the good extracted stage
/// at (`check(div, true)`).  One extraction and one deck.  Returns (caught, detail).
pub fn fault_caps_doubled(div: &Divider) -> Result<(bool, String)> {
    let ext = extracted_stage1(div)?;
    let mut n = 0;
    let mut bad = String::new();
    for l in ext.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if l.starts_with('C') && t.len() >= 4 {
            let v = t[3];
            let k = v.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(v.len());
            let x: f64 = v[..k].parse().map_err(|e| anyhow!("capacitor value '{v}': {e}"))?;
            n += 1;
            bad += &format!("{} {} {} {:e}{}\n", t[0], t[1], t[2], 2.0 * x, &v[k..]);
        } else { bad += &format!("{l}\n"); }
    }
    if n < 50 { bail!("the extracted stage 1 holds {n} capacitors: nothing to double"); }
    let sch = div.stages()[0].subckt("cml_s1");
    let corner: Corner = *super::ci_corners("divider_sens").iter().find(|c| c.name().contains("wcs"))
        .ok_or_else(|| anyhow!("no slow (wcs) corner in the divider_sens ci set"))?;
    let need = VCO_SWING_MV / MARGIN;
    let mut d = SensBench::default().deck(div, &corner, 27.5, need, "_cx2");
    if !d.text.contains(&sch) { bail!("sens deck does not hold the schematic stage 1"); }
    d.text = d.text.replace(&sch, &bad);
    let r = &run_all(&[d])[0];
    let caught = !divides(r)?;
    Ok((caught, format!("{n} C x2, {} 27.5 GHz {need:.0} mV: edges {:?}, swing {:.0} mV", corner.name(), r.get("out_edges"),
        r.get("out_swing").unwrap_or(f64::NAN) * 1e3)))
}
