//! `pll_spur`: reference spur of the locked loop.
//!
//! Behavioural: the VCO + /N (Verilog-A, phase domain, KVCO 1.181 GHz/V at N = 12800, the built VCO's measured slope), the
//! PFD (XSPICE d_dff/d_and, its reset pulse set to the transistor PFD's measured one at the
//! corner), and the pump as a bench B-source driven by the PFD that looks up the
//! transistor pump's I-V tables (UP on, DN on, both off; DC sweeps at the corner).
//! Transistor-level / kit devices: the loop filter (cells/filter, rppd + cap_cmim).
//! Not modelled: the pump's switching transients (charge injection, charge sharing):
//! the table is static.  Start: locked state (tune and filter at 0.6 V, VCO on N*fref
//! there, divided edge aligned with the reference), so only the static phase offset
//! has to form; the run settles `SETTLE_PERIODS` and then writes `WINDOW` periods.
//! Spur: Fourier amplitude A1 of v(tune) at f_ref over whole periods (linear trend
//! removed), narrow-band FM: spur = 20 log10(KVCO A1 / (2 f_ref)) dBc.  Cross-check:
//! the VCO phase's component at f_ref, spur = 20 log10(P1 / 2).
use super::common::{self, Loop, PumpTable};
use crate::cells::cp::{self, ChargePump};
use crate::cells::filter::LoopFilter;
use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{anyhow, Result};
use std::f64::consts::PI;

pub const BENCH: &str = "pll_spur";
/// Reference periods before the window (128 us, many loop time constants at ~50 kHz).
pub const SETTLE_PERIODS: usize = 200;
/// Whole reference periods analysed (two halves are compared for convergence).
pub const WINDOW: usize = 16;

/// Bench deck at one corner for one pump table and PFD reset pulse [s].
/// `transistor`: put the transistor pump itself (ideal 100 uA reference from the bench)
/// in the loop instead of the table B-source; `t` then only labels the case.
pub fn deck(l: &Loop, t: &PumpTable, reset_s: f64, osdi: &std::path::Path, case: &str, transistor: Option<&ChargePump>) -> Deck {
    deck_with_filter(l, t, reset_s, osdi, case, transistor, &LoopFilter::default())
}

/// As `deck` with any loop filter (what-ifs by hand; the benches use `LoopFilter::default()`).
pub fn deck_with_filter(l: &Loop, t: &PumpTable, reset_s: f64, osdi: &std::path::Path, case: &str, transistor: Option<&ChargePump>, f: &LoopFilter) -> Deck {
    let c = t.corner;
    let vdd = cp::supply(c);
    let lf = precharged_filter_of(f, l.v_lock);
    let tr = l.tref();
    let td = 0.25 * tr;
    let t_start = td + (SETTLE_PERIODS as f64 - 0.5) * tr;
    // (the window starts half a period after a reference edge)
    let t_stop = t_start + WINDOW as f64 * tr;
    let mut ic: Vec<String> = vec![format!("v(cp)={}", l.v_lock), format!("v(tune)={}", l.v_lock)];
    for n in common::subckt_nodes(&lf, &["vss", "cp", "tune"]) { ic.push(format!("v(xf.{n})={}", l.v_lock)); }
    let (pump, dac) = match transistor {
        None => (format!("* pump: the transistor pump's DC currents at this corner (bench B-source)\n{}", t.bsource("Bcp", "cp", "up", "dn", vdd)),
            "adac [dup ddn] [up dn] dacb".to_string()),
        Some(p) => (format!("* pump: the transistor pump (schematic), ideal reference current from the bench\n{}Vdd vdd 0 {vdd}\nIref vdd iref {}u\nXcp vdd 0 iref up upb dn dnb cp cp\n", p.subckt("cp"), p.inom_ua),
            "adac [dup dupb ddn ddnb] [up upb dn dnb] dacb".to_string()),
    };
    let text = format!(
"* {BENCH} {case}: behavioural VCO+/N and PFD, transistor pump I-V table, rppd/cap_cmim filter
{hdr}{lf}
Vref ref 0 pulse(0 {vdd} {td:e} 50p 50p {hi:e} {tr:e})
* behavioural VCO + divide-by-N (Verilog-A)
Nvco tune div fq pe vcom
{model}* behavioural PFD: two D flops reset through an AND whose delay makes the transistor PFD's reset pulse ({rps:.0} ps)
aadc [ref div] [dref ddiv] adcb
.model adcb adc_bridge(in_low={vl} in_high={vh} rise_delay=10p fall_delay=10p)
aup one dref null rst dup dupb dff1
adn one ddiv null rst ddn ddnb dff1
.model dff1 d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aone one pone
.model pone d_pullup
aand [dup ddn] rst and1
.model and1 d_and(rise_delay={rd:e} fall_delay=10p)
* (XSPICE defaults are 1 ns output delays; every delay here is set so the pulse is the measured one)
{dac}
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
{bcp}Xf cp tune 0 lf
.ic {ics}
{opts}
.control
pre_osdi {osdi}
tran 0.1n {t_stop:e} {t_start:e} 5n uic
wrdata spur.txt v(tune) v(pe)
let vt = v(tune)
let nn = length(vt)
let vlast = vt[nn-1]
echo LOBENCH vtune_end $&vlast
meas tran wdn trig v(dn) val={h} rise=2 targ v(dn) val={h} fall=2
meas tran wup trig v(up) val={h} rise=2 targ v(up) val={h} fall=2
echo LOBENCH wdn $&wdn
echo LOBENCH wup $&wup
.endc
.end
",
        hdr = c.spice_header(false), hi = 0.5 * tr - 50e-12,
        model = common::vco_model("vcom", l, l.f_target(), vdd), rps = reset_s * 1e12,
        vl = 0.49 * vdd, vh = 0.51 * vdd, rd = (reset_s - 30e-12).max(10e-12),
        h = vdd / 2.0, bcp = pump,
        // Tight tolerances (the ripple is uV on 0.6 V); the transistor pump does not converge at 1e-7.
        opts = if transistor.is_some() { ".options reltol=1e-5 abstol=1e-14 vntol=1e-8 method=gear" } else { ".options reltol=1e-7 abstol=1e-15 vntol=1e-9" }, dac = dac, ics = ic.join(" "), osdi = osdi.display());
    let d = Deck::new(BENCH, case, c, text);
    // the transistor-pump loop took 28 s idle but > 20 min on a loaded machine
    d
}

/// The loop filter subckt with every capacitor precharged to `v` (the kit's `ic`
/// instance parameter of cap_cmim; a node `.ic` does not reach the cap behind its series R).
pub fn precharged_filter(v: f64) -> String { precharged_filter_of(&LoopFilter::default(), v) }

/// As `precharged_filter` for any filter.
pub fn precharged_filter_of(f: &LoopFilter, v: f64) -> String {
    f.subckt("lf").lines()
        .map(|l| if l.starts_with('X') && l.contains(" cap_cmim ") { format!("{l} ic={v}\n") } else { format!("{l}\n") }).collect()
}

/// Fourier amplitude at `f` of the periodic part of `y(t)` over the whole periods in
/// [t0, t1].  Each period [a, a+T] is detrended by the straight line through y(a) and
/// y(a+T): for a periodic signal that line is a constant (no effect on the fundamental),
/// and it removes the slow remainder of the loop's settling (a ~20 us swing) down to its
/// curvature within one period.  The period boundaries should sit where the waveform is
/// quiet (half a period after the reference edge).  The complex amplitudes of the periods
/// are averaged.  Trapezoid on the simulator's own (non-uniform) points.
pub fn fourier_amp(t: &[f64], y: &[f64], f: f64, t0: f64, t1: f64) -> f64 {
    let tp = 1.0 / f;
    let np = ((t1 - t0) / tp + 1e-6).floor() as usize;
    if np < 1 { return f64::NAN; }
    let lerp_at = |x: f64| -> f64 {
        let k = t.partition_point(|&v| v < x).clamp(1, t.len() - 1);
        let (i, j) = (k - 1, k);
        if t[j] == t[i] { y[i] } else { y[i] + (y[j] - y[i]) * (x - t[i]) / (t[j] - t[i]) }
    };
    let w0 = 2.0 * PI * f;
    let (mut c, mut s) = (0.0, 0.0);
    for k in 0..np {
        let a = t0 + k as f64 * tp;
        let b = a + tp;
        let (ya, yb) = (lerp_at(a), lerp_at(b));
        let r = |x: f64, v: f64| v - ya - (yb - ya) * (x - a) / tp;
        // points inside (a, b) plus the two ends
        let mut pts: Vec<(f64, f64)> = vec![(a, ya)];
        let lo = t.partition_point(|&v| v <= a);
        let hi = t.partition_point(|&v| v < b);
        for i in lo..hi { pts.push((t[i], y[i])); }
        pts.push((b, yb));
        for w in pts.windows(2) {
            let ((ti, vi), (tj, vj)) = (w[0], w[1]);
            let dt = tj - ti;
            c += 0.5 * dt * (r(ti, vi) * (w0 * ti).cos() + r(tj, vj) * (w0 * tj).cos());
            s += 0.5 * dt * (r(ti, vi) * (w0 * ti).sin() + r(tj, vj) * (w0 * tj).sin());
        }
    }
    2.0 / (np as f64 * tp) * (c * c + s * s).sqrt()
}

#[derive(Clone, Debug)]
pub struct Spur {
    pub corner: Corner,
    pub case: String,
    /// Pump currents at 0.6 V from the table [uA] (up, dn) and the PFD reset pulse [ps].
    pub iup_ua: f64, pub idn_ua: f64, pub reset_ps: f64,
    /// A1 of v(tune) at f_ref [V], first half and second half of the window.
    pub a1: (f64, f64),
    /// Spur from A1 (second half) and from the VCO phase (cross-check) [dBc].
    pub spur_dbc: f64, pub spur_phase_dbc: f64,
    pub vtune_end: f64,
    /// DN and UP pulse widths in the locked loop [ps] (DN is the reset pulse; UP adds the
    /// static phase offset that cancels the pump's up/down imbalance).
    pub wdn_ps: f64, pub wup_ps: f64,
    pub seconds: f64,
}

impl Spur {
    pub fn from_run(l: &Loop, t: &PumpTable, reset_s: f64, r: &RunResult) -> Result<Spur> {
        let vt = r.get("vtune_end").ok_or_else(|| anyhow!("{BENCH} {}: {:?}", r.case, r.outcome))?;
        let (tt, ys) = common::read_wrdata(&r.dir.join("spur.txt"))?;
        let tr = l.tref();
        let (t0, t1) = (tt[0], tt[tt.len() - 1]);
        // whole periods: the window starts half a period after an edge, so edges sit mid-window
        let h = (WINDOW / 2) as f64 * tr;
        let (ta, tb) = (t0, t0 + h);
        let (tc, td) = (t1 - h, t1);
        let a_first = fourier_amp(&tt, &ys[0], l.fref, ta, tb);
        let a_second = fourier_amp(&tt, &ys[0], l.fref, tc, td);
        let p1 = fourier_amp(&tt, &ys[1], l.fref, tc, td);
        let db = |x: f64| 20.0 * x.log10();
        Ok(Spur {
            corner: t.corner, case: r.case.clone(),
            iup_ua: t.at(&t.iup, l.v_lock) * 1e6, idn_ua: t.at(&t.idn, l.v_lock) * 1e6, reset_ps: reset_s * 1e12,
            a1: (a_first, a_second),
            spur_dbc: db(l.kvco * a_second / (2.0 * l.fref)), spur_phase_dbc: db(p1 / 2.0),
            vtune_end: vt, wdn_ps: r.get("wdn").unwrap_or(f64::NAN) * 1e12, wup_ps: r.get("wup").unwrap_or(f64::NAN) * 1e12,
            seconds: r.seconds,
        })
    }
    pub fn print(&self) {
        println!("  {BENCH} {:<30} Iup {:6.2} uA Idn {:6.2} uA reset {:4.0} ps (loop: dn {:.0} up {:.0} ps) | A1 {:.3e} / {:.3e} V | spur {:7.2} dBc (phase x-check {:7.2}) | vtune {:.4} V | {:.0} s",
            self.case, self.iup_ua, self.idn_ua, self.reset_ps, self.wdn_ps, self.wup_ps, self.a1.0, self.a1.1, self.spur_dbc, self.spur_phase_dbc, self.vtune_end, self.seconds);
    }
}

/// Re-read a finished run (deck folder) with its pump table's run folder.
pub fn from_dirs(l: &Loop, corner: Corner, run_dir: &std::path::Path, table_dir: &std::path::Path, reset_s: f64) -> Result<Spur> {
    let rr = |d: &std::path::Path| -> Result<RunResult> {
        Ok(RunResult { bench: BENCH.into(), case: d.file_name().map(|x| x.to_string_lossy().to_string()).unwrap_or_default(), corner,
            outcome: sim::parse_output(&std::fs::read_to_string(d.join("deck.log"))?), seconds: f64::NAN, dir: d.to_path_buf() })
    };
    let t = PumpTable::from_run(&rr(table_dir)?)?;
    Spur::from_run(l, &t, reset_s, &rr(run_dir)?)
}

/// Spur for each (table, reset pulse) pair, run in parallel.
pub fn run(l: &Loop, cases: &[(String, PumpTable, f64)]) -> Result<Vec<Spur>> { run_with(l, cases, None) }

/// As `run`, with the transistor pump `p` in the loop when given.
pub fn run_with(l: &Loop, cases: &[(String, PumpTable, f64)], p: Option<&ChargePump>) -> Result<Vec<Spur>> {
    let osdi = common::osdi()?;
    let decks: Vec<Deck> = cases.iter().map(|(n, t, r)| deck(l, t, *r, &osdi, &format!("{n}{}", if p.is_some() { "_tpump" } else { "" }), p)).collect();
    let res = sim::run_all(&decks);
    cases.iter().zip(&res).map(|((_, t, rs), r)| Spur::from_run(l, t, *rs, r)).collect()
}

pub fn corners() -> Vec<Corner> {
    crate::spec::corner_set(BENCH, "ci").unwrap_or_else(|_| vec![Corner::TYP])
}

/// The pump tables and PFD reset pulses at the spur corners; `fault` halves the up mirror.
pub fn cases(cs: &[Corner], fault: bool) -> Result<Vec<(String, PumpTable, f64)>> {
    let p = if fault { ChargePump::default().with_up_mirror_halved() } else { ChargePump::default() };
    let tag = if fault { "_up_mirror_halved" } else { "" };
    let tables = common::pump_tables(&p, cs, &format!("{BENCH}_table{tag}"))?;
    let resets = common::pfd_reset(cs, &format!("{BENCH}_reset"))?;
    Ok(tables.into_iter().zip(resets).map(|(t, (wdn, wup))| (format!("{}{tag}", t.corner.name()), t, 0.5 * (wdn + wup))).collect())
}

/// The pump's extracted netlist: its layout generator (cells/cp/layout.rs), Magic RC extraction
/// (the same call the pump's sign-off makes).  Subckt `cp` with the schematic's pins.
pub fn extracted_pump(p: &ChargePump) -> Result<String> {
    let (gds, _) = crate::cells::cp::layout::write_views(p)?;
    let dir = crate::sim::build_root().join("pll_spur_cp_ext");
    let (_, ext) = crate::verify::extract::extract(&gds, crate::cells::cp::layout::CELL, &crate::cells::cp::layout::PORTS, &dir)?;
    Ok(ext)
}

/// As `cases`, with the tables of the extracted pump (nominal).
pub fn cases_extracted(cs: &[Corner], ext: &str) -> Result<Vec<(String, PumpTable, f64)>> {
    let p = ChargePump::default();
    let tables = common::pump_tables_net(ext, p.inom_ua, cs, &format!("{BENCH}_table_ext"))?;
    let resets = common::pfd_reset(cs, &format!("{BENCH}_reset"))?;
    Ok(tables.into_iter().zip(resets).map(|(t, (wdn, wup))| (format!("{}_ext", t.corner.name()), t, 0.5 * (wdn + wup))).collect())
}

/// The ci corners, nominal pump: the table loop fed the EXTRACTED pump's currents (the
/// `ref_spur` figure of the extracted view) and the loop with the schematic transistor pump
/// itself (the schematic view; it has the switching transients the DC table lacks).
pub fn run_ci() -> Result<Vec<Spur>> {
    let l = Loop::default();
    let p = ChargePump::default();
    let ext = extracted_pump(&p)?;
    let c = cases_extracted(&corners(), &ext)?;
    // one run_all for both models so the six decks share the cores
    let osdi = common::osdi()?;
    let mut decks: Vec<Deck> = c.iter().map(|(n, t, r)| deck(&l, t, *r, &osdi, n, None)).collect();
    decks.extend(c.iter().map(|(_, t, r)| deck(&l, t, *r, &osdi, &format!("{}_tpump", t.corner.name()), Some(&p))));
    let res = sim::run_all(&decks);
    let k = c.len();
    (0..2 * k).map(|i| { let (_, t, rs) = &c[i % k]; Spur::from_run(&l, t, *rs, &res[i]) }).collect()
}

/// The brief's planted fault on the spur: the up mirror halved (`ChargePump::with_up_mirror_halved`,
/// fingers halved at the same finger width), the transistor pump in the loop at the row's ci
/// corners (the set the nominal `ref_spur` is held over).  Returns the fault's spur per corner and
/// whether the `ref_spur` row catches it (the spur above the limit at any of them, as the sign-off
/// would judge the row).  In a locked loop the halved up current leaves a charge doublet (the
/// static phase offset cancels the net charge), weak at the reference frequency: -56.1 dBc at typ
/// against the nominal -60.7 (docs/pll-notes.md).  Where the loop must also cancel a leakage
/// (ff_typ_typ_typ_85_hi) the halved up branch cannot hold it in balance within the window:
/// -48.5 dBc, the window's halves 1.9 / 9.9 uV (not settled).  Until issue 13 the fault was
/// caught at typ (-32.5 dBc) only because the pump's boosters rang.
pub fn fault_up_mirror_halved() -> Result<(Vec<Spur>, bool)> {
    let l = Loop::default();
    let b = cases(&corners(), true)?;
    let s = run_with(&l, &b, Some(&ChargePump::default().with_up_mirror_halved()))?;
    for x in &s { x.print(); }
    let t = crate::spec::table()?;
    let row = t.row("ref_spur").ok_or_else(|| anyhow!("no ref_spur row"))?;
    let caught = s.iter().any(|x| !x.spur_dbc.is_finite() || !row.passes(x.spur_dbc));
    Ok((s, caught))
}

/// One `ref_spur` figure per corner: the worse of the table loop and the transistor-pump
/// loop (the table has no switching transients; the transistor pump has them).
/// Cases whose name ends in `_ext` (the table loop of `run_ci`) give the Extracted view, the
/// others the Schematic view; per corner and view the worse spur.
pub fn figures(s: &[Spur]) -> Vec<Figure> {
    let mut out: Vec<Figure> = vec![];
    for x in s {
        let c = x.corner.name();
        let view = if x.case.ends_with("_ext") { View::Extracted } else { View::Schematic };
        match out.iter_mut().find(|f| f.corner == c && f.view == view) {
            Some(f) => f.value = f.value.max(x.spur_dbc),
            None => out.push(Figure { row: "ref_spur".into(), bench: BENCH.into(), corner: c, view, value: x.spur_dbc }),
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn fourier_of_sine_on_ramp() {
        let f = 1.5625e6;
        let t: Vec<f64> = (0..4001).map(|k| k as f64 * 4.0 / f / 4000.0).collect();
        let y: Vec<f64> = t.iter().map(|&x| 0.6 + 1e-4 * (2.0 * PI * 5e4 * x).sin() + 1e-5 * (2.0 * PI * f * x + 0.3).sin()).collect();
        let a = fourier_amp(&t, &y, f, 0.0, 4.0 / f);
        assert!((a - 1e-5).abs() < 3e-7, "{a}");
    }
}
