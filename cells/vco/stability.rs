//! Stability of the VCO's local loops (issue 13), as cells/cp/stability.rs does it for the pump
//! (src/sim/loopgain.rs): the two diode-connected nmos mirrors, single-node loops.
//!
//! - `core_mirror`: the core's tail mirror, `Xmr` in `vco_core` (drain = gate = `iref`), copied
//!   x`tail_ratio` by `Xmt` into the pair's tail;
//! - `buf_mirror`: the output buffer's tail mirror, `Xmr` in `vco_buf` (drain = gate = `ibias`),
//!   copied x`buf_ratio` by `Xmt`.
//!
//! Each is broken at its net with `loopgain::break_net` (the MOS drain is the driver side, the
//! gates and the pin with its reference current source the load side).  The deck is the VCO's
//! own bench (`bench::testbench`: core and buffer with the ideal reference currents `Iref` and
//! `Ibb` that the VCO benches use, 50 ohm load, band 0, vtune 0.6 V) at its DC operating point:
//! the mirrors' loops do not see the band or vtune (no DC current flows in the bank or the
//! varactor).  AC loop gain by double injection: rows `loop_phase_margin` and
//! `loop_gain_margin` per loop and corner (spec/corners.toml bench `vco_stability`).  No kick:
//! in the time domain the core oscillates at 20 GHz and its tail swing hides a small kick's ring;
//! both loops are single-node loops (one pole from the gate capacitance of the copies, the next
//! at the devices' own transit frequency), which the AC check resolves.

use super::{bench, Vco};
use crate::pdk::corners::Corner;
use crate::sim::{self, loopgain as lg, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{bail, Result};

/// The loops: (label, subckt, net, instance in the bench, the outer net of the pin).
pub const LOOPS: [(&str, &str, &str, &str, &str); 2] = [
    ("core_mirror", "vco_core", "iref", "xvco", "iref"),
    ("buf_mirror", "vco_buf", "ibias", "xbuf", "ibb"),
];

/// Band and vtune of the deck (the mirrors do not see them).
pub const BAND: u32 = 0;
pub const VTUNE: f64 = 0.6;

/// Break both loops in a bench text (probe k = index of `LOOPS`): the new text and each loop's
/// load-side node in its subckt.
pub fn break_loops(tb: &str) -> Result<(String, Vec<String>)> {
    let mut n = tb.to_string();
    let mut loads = vec![];
    for (k, (_, sub, net, _, _)) in LOOPS.iter().enumerate() {
        let (m, load) = lg::break_net(&n, sub, net, k)?;
        n = m;
        loads.push(load);
    }
    Ok((n, loads))
}

/// The VCO bench (the deck text before `.control`) with both loops broken.
pub fn broken_bench(v: &Vco, corner: Corner) -> Result<(String, Vec<String>)> {
    break_loops(&bench::testbench(v, &corner, BAND, VTUNE, true))
}

/// The loop-gain deck of both loops at one corner.  `edit`: a change of the bench text before
/// the breaks (the sign-off passes none; the planted-fault test one).
pub fn ac_deck(v: &Vco, corner: Corner, bench_name: &str, edit: Option<&dyn Fn(String) -> String>) -> Result<Deck> {
    let mut tb = bench::testbench(v, &corner, BAND, VTUNE, true);
    if let Some(f) = edit { tb = f(tb); }
    let (tb, loads) = break_loops(&tb)?;
    let mut ctl = String::new();
    for (k, ((label, _, net, inst, outer), load)) in LOOPS.iter().zip(&loads).enumerate() {
        // the broken nets are pins of their subckts: ngspice names the load node after the outer net
        let lv = if load == net { outer.to_string() } else { format!("{inst}.{load}") };
        ctl += &lg::ac_control_at(&format!("{inst}.{net}_o"), &lv, &format!("{inst}.vinj{k}"), k, label, 2 * k);
    }
    let case = corner.name();
    let text = format!("* vco_stability {case}: loop gain of the tail mirrors (double injection)\n{}{tb}.control\n{ctl}.endc\n.end\n",
        lg::probe_params(LOOPS.len()));
    Ok(Deck::new(bench_name, &case, corner, text))
}

/// One loop's margins at one corner (Err: the reason it has none).
#[derive(Clone, Debug)]
pub struct AcPoint { pub label: &'static str, pub corner: Corner, pub margins: std::result::Result<lg::Margins, String> }

pub fn read_ac(r: &RunResult) -> Vec<AcPoint> {
    LOOPS.iter().map(|(label, ..)| {
        let m = if r.ok() { lg::read_ac(|k| r.get(k), label).and_then(|t| lg::margins(&t)).map_err(|e| format!("{e:#}")) }
            else { Err(format!("{:?}", r.outcome)) };
        AcPoint { label, corner: r.corner, margins: m }
    }).collect()
}

pub fn run_ac(v: &Vco, corners: &[Corner], bench_name: &str) -> Result<Vec<AcPoint>> {
    let decks: Vec<Deck> = corners.iter().map(|&c| ac_deck(v, c, bench_name, None)).collect::<Result<_>>()?;
    Ok(sim::run_all(&decks).iter().flat_map(read_ac).collect())
}

/// Figures per loop and corner (no margins: -inf, a failure printed with its reason).
pub fn ac_figures(pts: &[AcPoint], view: View) -> Vec<Figure> {
    lg::margin_figures(pts.iter().map(|p| (p.label, p.corner, &p.margins)), view, "vco_stability")
}

pub fn print_ac(pts: &[AcPoint], tag: &str) {
    for p in pts {
        let d = p.margins.as_ref().map(|m| m.describe()).unwrap_or_else(|e| format!("FAILED: {e}"));
        println!("  {tag} {:<12} {:<24} {d}", p.label, p.corner.name());
    }
}

/// The corners of the check (spec/corners.toml, bench `vco_stability`).
pub fn corners() -> Result<Vec<Corner>> { crate::spec::corner_set("vco_stability", "ci") }

/// The AC check of `v`'s schematic at every `vco_stability` corner (short and long form alike).
pub fn check(v: &Vco) -> Result<Vec<Figure>> {
    let cs = corners()?;
    if cs.is_empty() { bail!("vco_stability: no corners"); }
    let t0 = std::time::Instant::now();
    let ac = run_ac(v, &cs, "vco_stability")?;
    print_ac(&ac, "vco_stability");
    println!("  vco stability: {} decks, {:.1} s", cs.len(), t0.elapsed().as_secs_f64());
    Ok(ac_figures(&ac, View::Schematic))
}

#[cfg(test)]
mod tests {
    use super::*;
    fn sub(text: &str, name: &str) -> String {
        let s = text.find(&format!(".subckt {name} ")).unwrap();
        let e = s + text[s..].find(".ends").unwrap();
        text[s..e].to_string()
    }

    /// The core mirror's break: the diode device's drain moves, its gate and the tail device's
    /// gate stay on `iref` (with the pin and its reference current).
    #[test]
    fn core_mirror_break() {
        let v = Vco::default();
        let (b, loads) = broken_bench(&v, Corner::TYP).unwrap();
        assert_eq!(loads[0], "iref");
        let s = sub(&b, "vco_core");
        assert!(s.contains("Xmr iref_o iref vss vss sg13_lv_nmos"), "{s}");
        assert!(s.contains(&format!("Xmt tail iref vss vss sg13_lv_nmos w=10.0000u l=0.5000u ng=1 m={}", v.tail_ratio)), "{s}");
        assert!(s.contains("Vinj0 iref iref_o dc 0 ac {vac0}") && s.contains("Iinj0 0 iref_o dc 0 ac {iac0}"));
        assert_eq!(s.matches("iref_o").count(), 3, "{s}");
        // nothing else in the bench moved: the reference source still feeds the pin's outer net
        assert!(b.contains("Iref vdd iref ") && b.contains(" iref vdd 0 vco_core"));
    }

    /// The buffer mirror's break: the same on `ibias` in `vco_buf`.
    #[test]
    fn buf_mirror_break() {
        let v = Vco::default();
        let (b, loads) = broken_bench(&v, Corner::TYP).unwrap();
        assert_eq!(loads[1], "ibias");
        let s = sub(&b, "vco_buf");
        assert!(s.contains("Xmr ibias_o ibias vss vss sg13_lv_nmos"), "{s}");
        assert!(s.contains(&format!("Xmt be ibias vss vss sg13_lv_nmos w=20.0000u l=1.0000u ng=1 m={}", v.buf_ratio)), "{s}");
        assert!(s.contains("Vinj1 ibias ibias_o dc 0 ac {vac1}"));
        assert_eq!(s.matches("ibias_o").count(), 3, "{s}");
        // the core was broken with probe 0 only
        assert!(!sub(&b, "vco_core").contains("ibias_o") && !s.contains("iref_o"));
        let d = ac_deck(&v, Corner::TYP, "t", None).unwrap();
        assert!(d.text.contains("let tv = -v(xvco.iref_o)/v(iref)") && d.text.contains("let tv = -v(xbuf.ibias_o)/v(ibb)"));
        assert!(d.text.contains("let iv = v.xbuf.vinj1#branch"));
    }

    /// A mirror made unstable on purpose fails the rows: the core's diode device sees its own
    /// drain through an RC (a 14 kohm rppd into its gate, 2.4 pF on each side, both kit devices);
    /// the loop gets a second pole beside the first and its phase margin falls below 45 deg.
    /// The buffer's mirror (untouched) passes.
    #[test]
    fn unstable_mirror_fails_the_rows() {
        let v = Vco::default();
        let plant = |t: String| {
            let good = "Xmr iref iref vss vss ";
            assert!(t.contains(good));
            t.replacen(good, "Xrg iref gq vss rppd w=1u l=50u b=0\nXcg gq vss cap_cmim w=40u l=40u\nXci iref vss cap_cmim w=40u l=40u\nXmr iref gq vss vss ", 1)
        };
        let d = ac_deck(&v, Corner::TYP, "vco_stability_fault", Some(&plant)).unwrap();
        let r = &sim::run_all(&[d])[0];
        let pts = read_ac(r);
        print_ac(&pts, "planted");
        let figs = ac_figures(&pts, View::Schematic);
        let t = crate::spec::table().unwrap();
        let core: Vec<Figure> = figs.iter().filter(|f| f.bench.ends_with("core_mirror")).cloned().collect();
        let buf: Vec<Figure> = figs.iter().filter(|f| f.bench.ends_with("buf_mirror")).cloned().collect();
        let pm = core.iter().find(|f| f.row == "loop_phase_margin").unwrap().value;
        assert!(pm < 45.0, "planted core mirror PM {pm}");
        assert!(!crate::spec::check_with(&t, &core).unwrap(), "the planted loop must fail the rows");
        assert!(crate::spec::check_with(&t, &buf).unwrap(), "the untouched buffer mirror must pass");
    }
}
