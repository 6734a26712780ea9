//! Charge pump: a self-cascoded sg13_lv pump, 100 uA nominal, at 1.2 V.
//!
//! Topology (all devices from the kit, no ideal element inside the cell):
//!
//! ```text
//!   vdd --- p_reference (diode, gate pref) --- up_mirror (gate pref) -- pu1 -+- up_switch (upb) --+
//!                 |                                                           +- up_dump (up) ---+ |
//!   bias (nmos copy, gate iref) pulls the p_reference current                              dump  | out
//!   iref --> reference (nmos diode, gate iref) --- dn_mirror (gate iref) -- nd1 -+- dn_dump (dnb) -+ |
//!                                                                                +- dn_switch (dn) --+
//!   dump is held near mid-rail by hold_n / hold_p (diode-connected, in series)
//! ```
//! Each "mirror"/"reference"/"bias" box is a self-cascode pair (`Branch`).
//!
//! Why a self-cascode: at the `lo` supply (1.08 V) the pmos side has only 0.18 V of
//! headroom at 0.9 V output.  A self-cascode (mirror and cascode share the gate; the
//! cascode is much wider, so the mirror runs in triode at ~0.1 V Vds) needs no separate
//! cascode bias branch (so no start-up state) and the least headroom of the cascoded
//! mirrors.  Long channels give the output resistance; large areas the matching.
//! Switches sit between cascode and output, so their drop does not change the current.
//!
//! Benches: `cp_mismatch` (DC sweep of the held output, UP alone, DN alone) at the
//! corners and a fixed-seed mismatch Monte Carlo.  Mismatch definition (datasheet):
//! `|Iup - Idn| / 100 uA`, at every output voltage 0.3..0.9 V in 50 mV steps, worst case.

use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{bail, Result};

/// One transistor: total width and length in um, number of fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos { pub w: f64, pub l: f64, pub ng: u32 }

/// A self-cascoded branch: `mirror` (bottom, sets the current) and `cascode` (top,
/// same gate, wider, so the mirror sits in triode at a fixed small Vds).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch { pub mirror: Mos, pub cascode: Mos }

/// Every parameter of the pump.
#[derive(Clone, Debug, PartialEq)]
pub struct ChargePump {
    /// Nominal pump current [uA]; the bench's reference current.
    pub inom_ua: f64,
    /// nmos diode-connected self-cascode that takes the reference current.
    pub reference: Branch,
    /// nmos copy of the reference that feeds the pmos reference (`bias` branch).
    pub bias: Branch,
    /// pmos diode-connected self-cascode fed by `bias`; its gate `pref` drives the up side.
    pub p_reference: Branch,
    /// pmos output branch (UP current).
    pub up_mirror: Branch,
    /// nmos output branch (DN current).
    pub dn_mirror: Branch,
    /// pmos switch, gate `upb` (active low); wide so its drop eats little headroom.
    pub up_switch: Mos,
    /// nmos switch, gate `dn` (active high).
    pub dn_switch: Mos,
    /// Steering switches: while a branch is off its current flows into the `dump` node
    /// instead of stopping, so the cascode drains (pF of junction) stay near mid-rail and
    /// the current is already flowing when the output switch closes.  Gates `up` / `dnb`.
    pub up_dump: Mos,
    pub dn_dump: Mos,
    /// Holder of the dump node: diode-connected nmos and pmos in series (a shorted
    /// inverter) that sit near mid-rail and take the +-100 uA a lone dump branch pushes.
    pub hold_n: Mos,
    pub hold_p: Mos,
}

impl Default for ChargePump {
    /// Sized by DC sweeps at tt/ss/ff/sf/fs (see docs/cp-notes.md): the mirror W/L sets
    /// the gate voltage (nmos W/L 20, pmos 400: pmos is weaker and has the tighter
    /// headroom); the cascode is 5-10x wider so it runs in weak inversion and the mirror
    /// sits in triode at ~0.15 V; the cascode's 8 um length gives the output resistance
    /// (the sweep's slope fell ~2x from L = 4 to 8 um).  Fingers of 10 um.
    fn default() -> Self {
        let n_mirror = Mos { w: 40.0, l: 2.0, ng: 4 };
        let n_cascode = Mos { w: 1600.0, l: 8.0, ng: 160 };
        let p_mirror = Mos { w: 800.0, l: 2.0, ng: 80 };
        let p_cascode = Mos { w: 3200.0, l: 8.0, ng: 320 };
        let n = Branch { mirror: n_mirror, cascode: n_cascode };
        let p = Branch { mirror: p_mirror, cascode: p_cascode };
        ChargePump {
            inom_ua: 100.0,
            reference: n,
            // The bias copy's drain sits at pref (~0.8 V at tt) while the reference's sits at
            // iref (~0.45 V): its output conductance makes it ~0.5 % strong, and every up
            // current inherits that.  It is drawn 0.2 % narrower to centre Iup - Idn over
            // the 0.3-0.9 V sweep (not fully: ss at 0.9 V is the other edge).
            bias: Branch { mirror: Mos { w: 39.92, ..n_mirror }, cascode: Mos { w: 1596.8, ..n_cascode } },
            p_reference: p, up_mirror: p, dn_mirror: n,
            up_switch: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_switch: Mos { w: 20.0, l: 0.13, ng: 2 },
            up_dump: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_dump: Mos { w: 20.0, l: 0.13, ng: 2 },
            hold_n: Mos { w: 8.0, l: 2.0, ng: 1 },
            hold_p: Mos { w: 80.0, l: 2.0, ng: 8 },
        }
    }
}

/// Largest finger count drawn in one row; larger devices become parallel rows.
pub const ROW_FINGERS: u32 = 80;

/// Subcircuit pin order of the pump.
pub const PINS: &str = "vdd vss iref up upb dn dnb out";

pub fn mos_line(name: &str, d: &str, g: &str, s: &str, b: &str, pmos: bool, m: &Mos) -> String {
    let model = if pmos { "sg13_lv_pmos" } else { "sg13_lv_nmos" };
    format!("X{name} {d} {g} {s} {b} {model} w={}u l={}u ng={}\n", fmt_um(m.w), fmt_um(m.l), m.ng)
}

fn fmt_um(x: f64) -> String {
    let s = format!("{x:.4}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

impl ChargePump {
    /// The planted fault of the brief: the up mirror's width halved (mirror and cascode).
    pub fn with_up_mirror_halved(&self) -> ChargePump {
        let mut c = self.clone();
        c.up_mirror.mirror.w /= 2.0;
        c.up_mirror.cascode.w /= 2.0;
        c
    }

    /// Every transistor as (name, d, g, s, b, pmos, device) in netlist order; a device of more
    /// than `ROW_FINGERS` fingers is split into equal parallel rows (`_r0`, `_r1`, ...), which
    /// is how the layout draws it (same finger geometry, so the same model).
    pub fn instances(&self) -> Vec<(String, &'static str, &'static str, &'static str, &'static str, bool, Mos)> {
        let list: Vec<(&str, &'static str, &'static str, &'static str, &'static str, bool, Mos)> = vec![
            ("nref_m", "nr", "iref", "vss", "vss", false, self.reference.mirror),
            ("nref_c", "iref", "iref", "nr", "vss", false, self.reference.cascode),
            ("nbias_m", "nb", "iref", "vss", "vss", false, self.bias.mirror),
            ("nbias_c", "pref", "iref", "nb", "vss", false, self.bias.cascode),
            ("pref_m", "pr", "pref", "vdd", "vdd", true, self.p_reference.mirror),
            ("pref_c", "pref", "pref", "pr", "vdd", true, self.p_reference.cascode),
            ("up_m", "pu2", "pref", "vdd", "vdd", true, self.up_mirror.mirror),
            ("up_c", "pu1", "pref", "pu2", "vdd", true, self.up_mirror.cascode),
            ("up_sw", "out", "upb", "pu1", "vdd", true, self.up_switch),
            ("dn_m", "nd2", "iref", "vss", "vss", false, self.dn_mirror.mirror),
            ("dn_c", "nd1", "iref", "nd2", "vss", false, self.dn_mirror.cascode),
            ("dn_sw", "out", "dn", "nd1", "vss", false, self.dn_switch),
            ("up_dump", "dump", "up", "pu1", "vdd", true, self.up_dump),
            ("dn_dump", "dump", "dnb", "nd1", "vss", false, self.dn_dump),
            ("hold_n", "dump", "dump", "vss", "vss", false, self.hold_n),
            ("hold_p", "dump", "dump", "vdd", "vdd", true, self.hold_p),
        ];
        let mut out = vec![];
        for (n, d, g, s, b, p, m) in list {
            let rows = m.ng.div_ceil(ROW_FINGERS);
            if rows <= 1 || m.ng % rows != 0 { out.push((n.to_string(), d, g, s, b, p, m)); continue; }
            let part = Mos { w: m.w / rows as f64, l: m.l, ng: m.ng / rows };
            for k in 0..rows { out.push((format!("{n}_r{k}"), d, g, s, b, p, part)); }
        }
        out
    }

    /// The SPICE subcircuit `name` with pins `PINS`.
    pub fn subckt(&self, name: &str) -> String {
        let mut s = format!(".subckt {name} {PINS}\n");
        s += "* self-cascoded reference, bias copy, pmos reference, up and dn branches, switches,\n* steering into the held dump node (see the module doc)\n";
        for (n, d, g, src, b, p, m) in self.instances() { s += &mos_line(&n, d, g, src, b, p, &m); }
        s += &format!(".ends {name}\n");
        s
    }

    /// Gate area sum [um2] (the layout adds spacing).
    pub fn gate_area_um2(&self) -> f64 {
        let b = |x: &Branch| x.mirror.w * x.mirror.l + x.cascode.w * x.cascode.l;
        b(&self.reference) + b(&self.bias) + b(&self.p_reference) + b(&self.up_mirror) + b(&self.dn_mirror)
            + [self.up_switch, self.dn_switch, self.up_dump, self.dn_dump, self.hold_n, self.hold_p].iter().map(|m| m.w * m.l).sum::<f64>()
    }
}

/// Output voltages of the mismatch sweep [V]: 0.3..0.9 in 50 mV (13 points).
pub fn sweep_points() -> Vec<f64> { (0..13).map(|k| 0.3 + 0.05 * k as f64).collect() }

/// Index of 0.6 V in `sweep_points`.
pub const I_06: usize = 6;

/// Circuit part of the mismatch bench: the pump netlist (`cell_netlist`, a subckt named
/// `cp` with `PINS`) and the ideal bench stimuli (reference source, held output).
pub fn mismatch_body(cell_netlist: &str, inom_ua: f64) -> String {
    format!("{cell_netlist}\nVdd vdd 0 {{1.2*vscale}}\nIref vdd iref {inom_ua}u\nVup up 0 0\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 0\nVo o 0 0.6\nX1 vdd 0 iref up upb dn dnb o cp\n")
}

/// Control part: UP alone (upb=0, dn=0), then DN alone (upb=vdd, dn=vdd), sweep of the
/// held output; prints every point's currents in uA.
pub fn mismatch_control(vdd: f64) -> String {
    let n = sweep_points().len();
    // The switch gates swing rail to rail, as the PFD drives them.
    let mut c = format!("alter Vup dc={vdd}\nalter Vdnb dc={vdd}\ndc Vo 0.3 0.9 0.05\nlet iup = i(Vo)*1e6\n");
    for k in 0..n { c += &format!("let a{k} = iup[{k}]\necho LOBENCH iup_{k} $&a{k}\n"); }
    c += &format!("alter Vupb dc={vdd}\nalter Vdn dc={vdd}\nalter Vup dc=0\nalter Vdnb dc=0\ndc Vo 0.3 0.9 0.05\nlet idn = -i(Vo)*1e6\n");
    for k in 0..n { c += &format!("let b{k} = idn[{k}]\necho LOBENCH idn_{k} $&b{k}\n"); }
    c
}

pub fn mismatch_deck(cell_netlist: &str, inom_ua: f64, corner: Corner, bench: &str, case: &str) -> Deck {
    let text = format!("* cp_mismatch {case}\n{}{}\n.control\n{}\n.endc\n.end\n",
        corner.spice_header(false), mismatch_body(cell_netlist, inom_ua), mismatch_control(supply(corner)));
    Deck::new(bench, case, corner, text)
}

/// The supply of a corner [V].
pub fn supply(c: Corner) -> f64 { 1.2 * c.supply.scale() }

/// Figures of one mismatch run.
#[derive(Clone, Debug)]
pub struct Sweep {
    pub vout: Vec<f64>,
    pub iup_ua: Vec<f64>,
    pub idn_ua: Vec<f64>,
}

impl Sweep {
    pub fn from_run(r: &RunResult) -> Result<Sweep> {
        let v = sweep_points();
        let mut up = vec![];
        let mut dn = vec![];
        for k in 0..v.len() {
            match (r.get(&format!("iup_{k}")), r.get(&format!("idn_{k}"))) {
                (Some(a), Some(b)) => { up.push(a); dn.push(b); }
                _ => bail!("cp_mismatch {}: point {k} missing ({:?})", r.case, r.outcome),
            }
        }
        Ok(Sweep { vout: v, iup_ua: up, idn_ua: dn })
    }
    /// Mismatch in % of `inom` at each point.
    pub fn mismatch_pct(&self, inom_ua: f64) -> Vec<f64> {
        self.iup_ua.iter().zip(&self.idn_ua).map(|(u, d)| (u - d).abs() / inom_ua * 100.0).collect()
    }
    /// Worst mismatch [%] and the output voltage where it occurs.
    pub fn worst(&self, inom_ua: f64) -> (f64, f64) {
        let m = self.mismatch_pct(inom_ua);
        let (k, w) = m.iter().enumerate().fold((0, -1.0), |a, (k, &x)| if x > a.1 { (k, x) } else { a });
        (w, self.vout[k])
    }
}

/// The corners of the pump benches: spec/corners.toml's `ci` set if it lists the bench,
/// else typ plus the extremes (ss hot low, ff cold high) and the skewed sf/fs at hot/low,
/// where the headroom is the tightest.
pub fn corners(bench: &str, set: &str) -> Vec<Corner> {
    if let Ok(c) = crate::spec::corner_set(bench, set) { return c; }
    let names: &[&str] = if set == "typ" { &["tt_typ_typ_typ_27_nom"] } else {
        &["tt_typ_typ_typ_27_nom", "ss_typ_typ_typ_85_lo", "ff_typ_typ_typ_m40_hi", "sf_typ_typ_typ_85_lo", "fs_typ_typ_typ_85_lo"]
    };
    names.iter().map(|n| Corner::parse(n).expect("corner name")).collect()
}

/// Result of the mismatch bench at one corner.
#[derive(Clone, Debug)]
pub struct CornerResult { pub corner: Corner, pub sweep: Sweep, pub worst_pct: f64, pub worst_at_v: f64 }

/// Run the mismatch bench for `cell_netlist` (subckt `cp`) at `corners`.
pub fn run_mismatch(cell_netlist: &str, inom_ua: f64, corners: &[Corner], bench: &str) -> Result<Vec<CornerResult>> {
    let decks: Vec<Deck> = corners.iter().map(|c| mismatch_deck(cell_netlist, inom_ua, *c, bench, &c.name())).collect();
    let res = sim::run_all(&decks);
    let mut out = vec![];
    for r in &res {
        let s = Sweep::from_run(r)?;
        let (w, v) = s.worst(inom_ua);
        out.push(CornerResult { corner: r.corner, sweep: s, worst_pct: w, worst_at_v: v });
    }
    Ok(out)
}

/// Figures (pump_current for up and down at 0.6 V, pump_mismatch) of corner results.
pub fn figures(rs: &[CornerResult], view: View) -> Vec<Figure> {
    let mut f = vec![];
    for r in rs {
        let c = r.corner.name();
        let fig = |row: &str, v: f64| Figure { row: row.into(), bench: "cp_mismatch".into(), corner: c.clone(), view, value: v };
        f.push(fig("pump_current", r.sweep.iup_ua[I_06]));
        f.push(fig("pump_current", r.sweep.idn_ua[I_06]));
        f.push(fig("pump_mismatch", r.worst_pct));
    }
    f
}

pub mod mc;
pub mod plots;
pub mod layout;

/// DRC, LVS and Magic extraction of the pump layout; (pass, extracted netlist).
pub fn layout_signoff(cp: &ChargePump) -> Result<(bool, Option<String>)> {
    let (gds, cdl) = layout::write_views(cp)?;
    let dir = sim::build_root().join("cp/verify");
    let s = crate::verify::signoff_layout(&crate::verify::LayoutJob { cell: layout::CELL, gds: &gds, cdl: &cdl, ports: &layout::PORTS, dir: &dir })?;
    println!("  cp layout: {}", s.drc.summary());
    println!("  cp layout: LVS {:?} ({:.1} s)", s.lvs.outcome, s.lvs.seconds);
    if let Some(e) = &s.extract_error { println!("  cp layout: extraction FAILED: {e}"); }
    let ok = s.pass();
    Ok((ok, s.extracted.map(|x| x.1)))
}
pub mod table;

/// Sign-off of the pump: mismatch bench at the corners (schematic), the Monte Carlo
/// (40 samples short, 200 long), figures checked against the spec and saved.
pub fn signoff(short: bool) -> Result<bool> {
    let cp = ChargePump::default();
    let net = cp.subckt("cp");
    let set = "ci";
    let cs = corners("cp_mismatch", set);
    let t0 = std::time::Instant::now();
    let rs = run_mismatch(&net, cp.inom_ua, &cs, "cp_mismatch")?;
    for r in &rs {
        println!("  cp_mismatch {:<24} Iup {:7.2} uA  Idn {:7.2} uA at 0.6 V, worst mismatch {:.3} % at {:.2} V",
            r.corner.name(), r.sweep.iup_ua[I_06], r.sweep.idn_ua[I_06], r.worst_pct, r.worst_at_v);
    }
    println!("  cp_mismatch corners: {:.1} s", t0.elapsed().as_secs_f64());
    let mut figs = figures(&rs, View::Schematic);
    // Layout: DRC, LVS, extraction, and the mismatch bench again on the extracted netlist.
    let t1 = std::time::Instant::now();
    let (lay_ok, ext) = layout_signoff(&cp)?;
    let mut layout_ok = lay_ok;
    match ext {
        Some(ext) => {
            let re = run_mismatch(&ext, cp.inom_ua, &cs, "cp_mismatch_ext")?;
            for (a, b) in rs.iter().zip(&re) {
                println!("  cp_mismatch extracted {:<24} Iup {:7.2} uA  Idn {:7.2} uA at 0.6 V, worst {:.3} % at {:.2} V (schematic {:.3} %, delta {:+.3} %)",
                    b.corner.name(), b.sweep.iup_ua[I_06], b.sweep.idn_ua[I_06], b.worst_pct, b.worst_at_v, a.worst_pct, b.worst_pct - a.worst_pct);
            }
            figs.extend(figures(&re, View::Extracted));
            // The extracted pump's I-V and reset-pulse transient, for the behavioural loop.
            // Long form only: the extracted transient costs about four minutes.
            if !short { match table::write(&ext, cp.inom_ua, "extracted") {
                Ok(p) => println!("  cp table (extracted view): {}", p.display()),
                Err(e) => { println!("  cp table (extracted view) FAILED: {e:#}"); layout_ok = false; }
            } }
        }
        None => layout_ok = false,
    }
    println!("  cp layout + extracted mismatch: {:.1} s", t1.elapsed().as_secs_f64());
    let n = if short { 40 } else { 200 };
    let y = mc::run(&cp, Corner::TYP, mc::BASE_SEED, n, "cp_mc")?;
    y.print();
    plots::write_mismatch_plot(&rs, cp.inom_ua).ok();
    plots::write_histogram(&y).ok();
    let mut ok = crate::spec::check(&figs)? && layout_ok;
    // The yield is not a spec row; the MC must at least not be dominated by failures.
    if y.yield_lo < 0.5 { println!("  cp_mc yield lower bound {:.3} < 0.5: FAIL", y.yield_lo); ok = false; }
    mc::save(&y, "cp_mc").ok();
    crate::spec::save_figures("cp", &figs).ok();
    Ok(ok)
}

/// `make yield`: the Monte Carlo with `samples` samples at typ; returns the result.
pub fn yield_run(samples: usize) -> Result<mc::Yield> {
    let cp = ChargePump::default();
    let y = mc::run(&cp, Corner::TYP, mc::BASE_SEED, samples, "cp_yield")?;
    y.print();
    mc::save(&y, "cp_yield")?;
    plots::write_histogram(&y).ok();
    Ok(y)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn subckt_has_only_kit_devices() {
        let s = ChargePump::default().subckt("cp");
        for l in s.lines() {
            let l = l.trim();
            if l.is_empty() || l.starts_with('*') || l.starts_with(".subckt") || l.starts_with(".ends") { continue; }
            assert!(l.starts_with('X') && (l.contains("sg13_lv_nmos") || l.contains("sg13_lv_pmos")), "{l}");
        }
        assert_eq!(s.lines().filter(|l| l.starts_with('X')).count(), 16 + 3 * 1 + 2 * 3 + 0);
    }
    #[test]
    fn fault_halves_up_mirror_only() {
        let a = ChargePump::default();
        let b = a.with_up_mirror_halved();
        assert_eq!(b.up_mirror.mirror.w, a.up_mirror.mirror.w / 2.0);
        assert_eq!(b.dn_mirror, a.dn_mirror);
        assert_ne!(a.subckt("cp"), b.subckt("cp"));
    }
    /// Hand iteration on the layout: extraction only (no DRC/LVS) and the mismatch bench at the
    /// corners named in LOBENCH_CP_CORNERS (default: the ci set).
    #[test]
    #[ignore]
    fn extracted_mismatch_quick() {
        let cp = ChargePump::default();
        let (gds, _) = layout::write_views(&cp).unwrap();
        let dir = sim::build_root().join("cp/quick");
        let (_, ext) = crate::verify::extract::extract(&gds, layout::CELL, &layout::PORTS, &dir).unwrap();
        let cs: Vec<Corner> = match std::env::var("LOBENCH_CP_CORNERS") {
            Ok(v) => v.split(',').map(|n| Corner::parse(n).unwrap()).collect(),
            Err(_) => corners("cp_mismatch", "ci"),
        };
        for r in run_mismatch(&ext, cp.inom_ua, &cs, "cp_quick_ext").unwrap() {
            println!("quick {} Iup {:.2} Idn {:.2} worst {:.3} % at {:.2}", r.corner.name(), r.sweep.iup_ua[I_06], r.sweep.idn_ua[I_06], r.worst_pct, r.worst_at_v);
        }
    }
    #[test]
    fn worst_mismatch_picks_max() {
        let s = Sweep { vout: vec![0.3, 0.6, 0.9], iup_ua: vec![100.0, 99.0, 97.0], idn_ua: vec![100.5, 100.0, 100.0] };
        let (w, v) = s.worst(100.0);
        assert!((w - 3.0).abs() < 1e-9 && v == 0.9);
    }
}

/// Planted layout fault: the layout drawn from a copy of the parameters with the up mirror's
/// width halved (never in the sources).  LVS against the good netlist must fail, and the
/// mismatch bench on the faulty layout's extraction must fail the row (typ).
/// Returns (lvs_caught, extracted worst mismatch %).
pub fn layout_fault_up_mirror_halved() -> Result<(bool, f64)> {
    let good = ChargePump::default();
    let bad = good.with_up_mirror_halved();
    let dir = sim::build_root().join("cp/fault_up_mirror_halved");
    let l = layout::layout(&bad)?;
    let (gds, _) = layout::write_views_of(&bad, &l, &dir)?;
    let (_, good_cdl) = layout::write_views_of(&good, &layout::layout(&good)?, &dir.join("good"))?;
    let lvs = crate::verify::lvs::run_lvs(&gds, &good_cdl, &dir.join("lvs"), Some(layout::CELL))?;
    let (_, ext) = crate::verify::extract::extract(&gds, layout::CELL, &layout::PORTS, &dir.join("ext"))?;
    let r = run_mismatch(&ext, good.inom_ua, &[Corner::TYP], "cp_fault_ext")?;
    Ok((!lvs.outcome.is_match(), r[0].worst_pct))
}
