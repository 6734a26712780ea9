//! Divider: a CML static /16 prescaler (four npn13G2 divide-by-2 stages, 2.5 V)
//! feeding a CML-to-CMOS interface and a programmable 11-bit sg13g2_stdcell
//! counter (1.2 V).  Frequency plan (lead): f_out = 16 * M * 1.5625 MHz,
//! M = 750..1100 and 747..1097; counter input <= 27.5/16 = 1.71875 GHz.
//!
//! Benches:
//! - `divider_sens`: the first CML stage's sensitivity curve (minimum
//!   differential input amplitude for correct division vs input frequency)
//!   at the `ci` corners, and its supply current.
//! - `divider_counter` (see counter.rs): the interface and the counter at
//!   the slow corner.

pub mod cml;
pub mod sens;
pub mod counter;
pub mod layout;
pub mod counter_layout;
pub mod postlayout;
pub mod compact;
pub mod interface_layout;
pub mod assembled;
pub mod logic;
pub mod stability;

use crate::pdk::corners::Corner;
use anyhow::Result;
pub use cml::CmlStage;

/// The whole divider's parameters.
#[derive(Clone, Debug)]
pub struct Divider {
    /// First CML stage; later stages are scaled from it.
    pub first: CmlStage,
    /// Current scale per following stage (each runs at half the frequency).
    pub stage_scale: f64,
    /// Minimum tail current of a later stage [uA].
    pub tail_floor_ua: f64,
    /// Number of CML /2 stages (k of the plan: /16).
    pub k: usize,
    /// Tail and follower current of stage 2 [uA]; stages 3.. scale from it.  (Stage 1's own
    /// currents were raised for its extracted speed, issue 5; the later stages keep theirs.)
    pub stage2_tail_ua: f64,
    pub stage2_ef_ua: f64,
    /// Emitter-degeneration voltage of stage 2.. [mV] (stage 1 has its own, see `CmlStage::default`).
    pub stage2_degen_mv: f64,
}

impl Default for Divider {
    fn default() -> Self { Divider { first: CmlStage::default(), stage_scale: 0.3, tail_floor_ua: 40.0, k: 4, stage2_tail_ua: 250.0, stage2_ef_ua: 50.0, stage2_degen_mv: 100.0 } }
}

impl Divider {
    pub fn stages(&self) -> Vec<CmlStage> {
        let mut v = vec![self.first.clone()];
        for i in 1..self.k {
            let mut n = v.last().unwrap().scaled(self.stage_scale, self.tail_floor_ua);
            if i == 1 {
                n.tail_ua = self.stage2_tail_ua.max(self.tail_floor_ua);
                n.ef_ua = self.stage2_ef_ua.max(self.tail_floor_ua / 2.0);
                n.degen_mv = self.stage2_degen_mv;
            }
            v.push(n);
        }
        v
    }
}

/// Corners of the divider benches: spec/corners.toml if it lists them, else
/// typ and the two HBT extremes chosen in docs/divider-notes.md.
pub fn ci_corners(bench: &str) -> Vec<Corner> {
    crate::spec::corner_set(bench, "ci").unwrap_or_else(|_| {
        ["tt_typ_typ_typ_27_nom", "tt_wcs_wcs_typ_85_lo", "tt_bcs_bcs_typ_m40_hi"]
            .iter().map(|s| Corner::parse(s).unwrap()).collect()
    })
}

/// Run the divider's benches and check them.  Ok(false) on a failed check.
pub fn signoff(short: bool) -> Result<bool> {
    let mut ok = true;
    ok &= sens::signoff(short)?;
    ok &= counter::signoff(short)?;
    // Stability of the local loops (issue 13): the CML stages' bias loops and the interface's
    // self-biased inverters, AC loop gain at the divider_stability corners and a kick (typ in
    // the short form); figures held against the table and saved for the datasheet.
    let t0 = std::time::Instant::now();
    let figs = stability::check(&Divider::default(), short)?;
    let st_ok = crate::spec::check(&figs)?;
    crate::spec::save_figures("divider", &figs).ok();
    println!("  divider stability: {} ({:.1} s)", if st_ok { "pass" } else { "FAIL" }, t0.elapsed().as_secs_f64());
    ok &= st_ok;
    if short {
        // CI: one DRC (full deck) and one LVS of the assembled divider cover the chain, the
        // interface and the counter row (each block's own DRC/LVS/extraction: long form)
        ok &= assembled::signoff(&Divider::default())?;
    } else {
        let (lay_ok, _ext) = layout_signoff(&Divider::default())?;
        ok &= lay_ok;
        ok &= counter_layout_signoff()?.0;
        ok &= interface_layout::signoff()?;
        ok &= assembled::signoff(&Divider::default())?;
    }
    // Stage 1 on its extracted netlist at 27.5 GHz, slow corner (docs/divider-notes.md, issue 5):
    // CI one deck at the required amplitude; long form the amplitude grid, schematic and extracted.
    ok &= postlayout::check(&Divider::default(), short)?;
    println!("divider signoff: {}", if ok { "PASS" } else { "FAIL" });
    Ok(ok)
}

/// DRC (full deck, no density), LVS (sizes and pins, CDL from the simulation's generator) and
/// Magic RC extraction (npn le/we swapped back, emitters reconnected, Nx restored) of the CML
/// chain layout.  Returns (pass, extracted netlist with the fixes).
pub fn layout_signoff(div: &Divider) -> Result<(bool, Option<String>)> {
    let t0 = std::time::Instant::now();
    let l = layout::layout(div)?;
    let dir = crate::sim::build_root().join("divider/layout");
    let (gds, cdl) = layout::write_views(div, &l, &dir.join("views"))?;
    let bb = l.cell.bbox().unwrap();
    println!("  divider layout: CML chain {} stages, {} columns, {:.1} x {:.1} um = {:.4} mm2", div.k, l.columns,
        bb.w() as f64 / 1e3, bb.h() as f64 / 1e3, bb.area() as f64 * 1e-12);
    let ports = layout::chain_ports(div);
    let pr: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    let s = crate::verify::signoff_layout(&crate::verify::LayoutJob { cell: layout::CELL, gds: &gds, cdl: &cdl, ports: &pr, dir: &dir.join("verify") })?;
    println!("  divider layout: {}", s.drc.summary());
    println!("  divider layout: LVS {:?} ({:.1} s)", s.lvs.outcome, s.lvs.seconds);
    let mut ok = s.drc.clean() && s.lvs.outcome.is_match();
    let ext = match &s.extracted {
        Some((_, text)) => match layout::fix_extracted(div, text) {
            Ok((t, n_e, n_x)) => {
                println!("  divider layout: extracted ({:.1} s), {n_e} npn emitters reconnected, {n_x} npn Nx restored", s.extract_seconds);
                Some(t)
            }
            Err(e) => { println!("  divider layout: extraction fix-up FAILED: {e:#}"); ok = false; None }
        },
        None => { println!("  divider layout: extraction FAILED: {}", s.extract_error.clone().unwrap_or_default()); ok = false; None }
    };
    println!("  divider layout: {:.1} s", t0.elapsed().as_secs_f64());
    Ok((ok, ext))
}

/// Planted layout faults on copies of the CML chain (never the sources): one via opened (issue 5
/// item 4) and the standard set (a resistor mis-sized, cp/cn shorted, cp opened -> LVS; a Metal1
/// gap cut to 150 nm -> DRC).  At most three KLayout runs at a time (LOBENCH_JOBS).  Returns each fault with `caught`.
pub fn layout_faults() -> Result<Vec<crate::verify::faults::FaultResult>> {
    use crate::verify::faults::{check_faults, standard_faults, Checker, FaultCase};
    let div = Divider::default();
    let l = layout::layout(&div)?;
    let dir = crate::sim::build_root().join("divider/faults");
    let (_, cdl) = layout::write_views(&div, &l, &dir.join("good"))?;
    let (via, n) = layout::via_opened(&l)?;
    if n != 1 { anyhow::bail!("via fault: {n} cuts removed, meant one"); }
    let mut cases = vec![FaultCase { name: "via_opened_o1p".into(), checker: Checker::Lvs, cell: via },
        FaultCase { name: "missized_load_r".into(), checker: Checker::Lvs, cell: layout::missized(&div)?.cell }];
    // widen_device needs a MOS channel (the chain has none): the resistor above stands for it
    cases.extend(standard_faults(&l.cell, "cp", "cn").into_iter().filter(|c| c.name != "widen_device"));
    let mut out = vec![];
    for ch in cases.chunks(crate::sim::jobs().clamp(1, 3)) { out.extend(check_faults(ch, &cdl, layout::CELL, &dir)?); }
    out.extend(counter_layout_faults()?);
    out.push(interface_layout::fault_rhigh_as_rppd()?);
    out.push(assembled::fault_open_cin(&div)?);
    Ok(out)
}

/// Planted faults in the counter row (kit cells merged into each faulty copy): p1/p2 shorted and
/// cin opened -> LVS (deep, kit CDL); a Metal2 gap cut to 150 nm -> DRC.
pub fn counter_layout_faults() -> Result<Vec<crate::verify::faults::FaultResult>> {
    use crate::layout::{faults, Metal};
    use crate::verify::faults::{Checker, FaultResult};
    let l = counter_layout::layout()?;
    let dir = crate::sim::build_root().join("divider/counter_faults");
    let (_, cdl) = counter_layout::write_views(&l, &dir.join("good"))?;
    let cases = vec![("counter_short_p1_p2", Checker::Lvs, faults::short_nets(&l.cell, "p1", "p2")?),
        ("counter_open_cin", Checker::Lvs, faults::open_net(&l.cell, "cin")?),
        ("counter_cut_spacing_m2", Checker::Drc, faults::cut_spacing(&l.cell, Metal::M2, 150)?)];
    std::thread::scope(|s| {
        let hs: Vec<_> = cases.iter().map(|(name, ch, cell)| { let (dir, cdl, l) = (&dir, &cdl, &l); s.spawn(move || -> Result<FaultResult> {
            let d = dir.join(name);
            let ours = d.join("ghost.gds");
            // the fault helpers flatten (ghosts flatten to nothing): the kit-cell references go back in
            let mut c = cell.clone();
            if !c.insts.is_empty() { anyhow::bail!("{name}: expected a flat faulty copy"); }
            c.insts = l.cell.insts.clone();
            c.name = counter_layout::CELL.into();
            c.write_gds(&ours)?;
            let merged = d.join(format!("{}.gds", counter_layout::CELL));
            crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
            let (caught, detail) = match ch {
                Checker::Lvs => {
                    let r = crate::verify::lvs::run_lvs_mode(&merged, cdl, &d.join("lvs"), Some(counter_layout::CELL), true)?;
                    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &r.outcome { anyhow::bail!("LVS tool failure on {name}: {w}"); }
                    (matches!(r.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_)), format!("{:?}", r.outcome))
                }
                Checker::Drc => { let r = crate::verify::drc::run_drc(&merged, &d.join("drc"))?; (!r.clean(), r.summary()) }
            };
            Ok(FaultResult { name: name.to_string(), checker: *ch, caught, detail })
        }) }).collect();
        hs.into_iter().map(|h| h.join().expect("fault thread")).collect()
    })
}

/// DRC, LVS (deep; the kit stdcell CDL included) and Magic extraction of the counter row.
pub fn counter_layout_signoff() -> Result<(bool, Option<String>)> {
    let t0 = std::time::Instant::now();
    let l = counter_layout::layout()?;
    let dir = crate::sim::build_root().join("divider/counter_layout");
    let (gds, cdl) = counter_layout::write_views(&l, &dir.join("views"))?;
    println!("  divider counter layout: one stdcell row {:.1} x {:.1} um (tracks included) = {:.4} mm2",
        l.width as f64 / 1e3, l.height as f64 / 1e3, (l.width * l.height) as f64 * 1e-12);
    let (drc, lvs) = std::thread::scope(|s| {
        let a = s.spawn(|| crate::verify::drc::run_drc(&gds, &dir.join("drc")));
        let b = s.spawn(|| crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(counter_layout::CELL), true));
        (a.join().expect("drc thread"), b.join().expect("lvs thread"))
    });
    let (drc, lvs) = (drc?, lvs?);
    println!("  divider counter layout: {}", drc.summary());
    println!("  divider counter layout: LVS {:?} ({:.1} s)", lvs.outcome, lvs.seconds);
    let ports: Vec<String> = counter_layout::instances(&counter::counter_subckt())?.1;
    let pr: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    let ext = match crate::verify::extract::extract(&gds, counter_layout::CELL, &pr, &dir.join("ext")) {
        Ok((_, t)) => Some(t),
        Err(e) => { println!("  divider counter layout: extraction FAILED: {e:#}"); None }
    };
    println!("  divider counter layout: {:.1} s", t0.elapsed().as_secs_f64());
    Ok((drc.clean() && lvs.outcome.is_match() && ext.is_some(), ext))
}

#[cfg(test)]
mod stage_tests {
    /// Stage 1 carries the speed currents (issue 5); stages 2..4 keep the power-cut values.
    #[test]
    fn later_stages_keep_their_currents() {
        let st = super::Divider::default().stages();
        let got: Vec<(f64, f64, f64, f64)> = st.iter().map(|s| (s.tail_ua, s.ef_ua, s.ibias_ua, s.degen_mv)).collect();
        assert_eq!(&got[1..], &[(250.0, 50.0, 30.0, 100.0), (75.0, 20.0, 10.0, 100.0), (40.0, 20.0, 10.0, 100.0)]);
        // every tail's degeneration resistor is longer than the rppd floor (0.5 um), so the mirror ratio is what it says
        for s in &st { assert!(s.degen_mv / s.tail_ua * 1e3 > 70.0 + 257.0 * 0.5, "{s:?}"); }
    }
}
