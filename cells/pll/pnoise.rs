//! Closed-loop phase noise of the PLL (bench `pll_phase_noise`, issue 6 item 3).
//!
//! In the field's manner: every noise source that is a circuit is measured with ngspice on its
//! own netlist, and the sources are combined through the loop's linear phase-domain transfer
//! functions (single-sided phase PSDs S_phi [rad^2/Hz], L = S_phi / 2):
//!
//! - open loop G(s) = Icp/(2 pi) Z(s) 2 pi KVCO / s / N, Z(s) = V(tune)/I(cp) from the filter's
//!   own `.ac` (the rppd/cap_cmim netlist of cells/filter, pump output resistance beside it);
//! - VCO: the free-running L(f) of cells/vco/pnoise.rs, 1/f^2: L(df) = L(1 MHz) (1 MHz/df)^2,
//!   through 1/(1+G);
//! - pump: `.noise` of the transistor pump (cells/cp) with UP and DN both on, output held at
//!   0.6 V; times the duty t_reset/T_ref of the reset pulse (cyclostationary noise, averaged);
//!   referred to the PFD input by 2 pi/Icp, through N G/(1+G);
//! - filter: `.noise` of the filter netlist at the tune node (rppd thermal noise), through
//!   KVCO/f and 1/(1+G);
//! - reference and divider: ASSUMED flat floors (not circuits of this kit), through N G/(1+G).
use super::common::Loop;
use crate::cells::cp::{self, ChargePump};
use crate::cells::filter::LoopFilter;
use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{anyhow, bail, Result};
use std::f64::consts::PI;

pub const BENCH: &str = "pll_phase_noise";
/// Frequency grid of the `.ac` and `.noise` runs: dec 20 from 100 Hz to 100 MHz.
pub const PTS_PER_DEC: usize = 20;
pub const F_START: f64 = 100.0;
pub const DECADES: usize = 6;
/// Offsets of the printed table [Hz].
pub const OFFSETS: [f64; 4] = [1e4, 1e5, 1e6, 1e7];
/// Stated value when no VCO result is in build/results: docs/vco-notes.md "Phase noise",
/// L(1 MHz) at typ, 21.4 GHz (used as-is at 20 GHz: conservative by 20 log(21.4/20) = 0.6 dB).
pub const VCO_L1M_STATED: f64 = -95.6;
/// ASSUMED reference floor (crystal-class 1.5625 MHz source, flat at the offsets of interest).
pub const REF_FLOOR_DBC: f64 = -150.0;
/// ASSUMED divider floor (referred to its 1.5625 MHz output, flat).
pub const DIV_FLOOR_DBC: f64 = -150.0;
/// Reset pulse of the transistor PFD at zero phase error when it is not measured here
/// (docs/pll-notes.md, pfd dead-zone deck at typ: 617 ps).
pub const T_RESET_STATED: f64 = 617e-12;

pub fn freqs() -> Vec<f64> {
    (0..=PTS_PER_DEC * DECADES).map(|k| F_START * 10f64.powf(k as f64 / PTS_PER_DEC as f64)).collect()
}

/// Complex number as (re, im).
pub type C = (f64, f64);
fn cmul(a: C, b: C) -> C { (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0) }
fn cdiv(a: C, b: C) -> C { let d = b.0 * b.0 + b.1 * b.1; ((a.0 * b.0 + a.1 * b.1) / d, (a.1 * b.0 - a.0 * b.1) / d) }
fn cabs2(a: C) -> f64 { a.0 * a.0 + a.1 * a.1 }

/// Everything the combination needs, per frequency of `f`.
#[derive(Clone, Debug)]
pub struct Sources {
    pub f: Vec<f64>,
    /// Transimpedance V(tune)/I(cp) [ohm].
    pub z: Vec<C>,
    /// Pump current noise PSD, already times the duty [A^2/Hz].
    pub s_icp: Vec<f64>,
    /// Filter noise voltage PSD at tune [V^2/Hz].
    pub s_vf: Vec<f64>,
    /// VCO L(1 MHz) [dBc/Hz].
    pub vco_l1m: f64,
    /// Reference + divider input-referred L, flat [dBc/Hz] each.
    pub ref_dbc: f64,
    pub div_dbc: f64,
    pub icp: f64,
    pub lp: Loop,
}

/// Contributions in L [dBc/Hz] at one offset.
#[derive(Clone, Copy, Debug)]
pub struct Point { pub f: f64, pub vco: f64, pub pump: f64, pub filter: f64, pub refdiv: f64, pub total: f64, pub g_abs: f64 }

fn db(x: f64) -> f64 { 10.0 * x.max(1e-300).log10() }

impl Sources {
    /// G(j 2 pi f) at grid index k.
    pub fn g(&self, k: usize) -> C {
        let f = self.f[k];
        // Icp/(2 pi) * Z * 2 pi KVCO / (j 2 pi f) / N
        let a = self.icp * self.lp.kvco / self.lp.n / (2.0 * PI * f);
        cmul(self.z[k], (0.0, -a))
    }
    pub fn point(&self, k: usize) -> Point {
        let f = self.f[k];
        let g = self.g(k);
        let one_g = (1.0 + g.0, g.1);
        let h_lo = cabs2(cdiv(g, one_g)); // |G/(1+G)|^2
        let h_hi = 1.0 / cabs2(one_g);     // |1/(1+G)|^2
        let n2 = self.lp.n * self.lp.n;
        let l_vco = 10f64.powf(self.vco_l1m / 10.0) * (1e6 / f).powi(2);
        let vco = l_vco * h_hi;
        let pump = self.s_icp[k] * (2.0 * PI / self.icp).powi(2) / 2.0 * n2 * h_lo;
        let filter = self.s_vf[k] * (self.lp.kvco / f).powi(2) / 2.0 * h_hi;
        let refdiv = (10f64.powf(self.ref_dbc / 10.0) + 10f64.powf(self.div_dbc / 10.0)) * n2 * h_lo;
        Point { f, vco: db(vco), pump: db(pump), filter: db(filter), refdiv: db(refdiv), total: db(vco + pump + filter + refdiv), g_abs: cabs2(g).sqrt() }
    }
    /// Point at offset `f` (log interpolation of the dB values between grid points).
    pub fn at(&self, f: f64) -> Point {
        let k = self.f.iter().position(|&x| x >= f * (1.0 - 1e-9)).unwrap_or(self.f.len() - 1).max(1);
        let (a, b) = (self.point(k - 1), self.point(k));
        let t = ((f / a.f).ln() / (b.f / a.f).ln()).clamp(0.0, 1.0);
        let m = |x: f64, y: f64| x + (y - x) * t;
        Point { f, vco: m(a.vco, b.vco), pump: m(a.pump, b.pump), filter: m(a.filter, b.filter), refdiv: m(a.refdiv, b.refdiv),
            total: m(a.total, b.total), g_abs: m(a.g_abs, b.g_abs) }
    }
    /// Unity-gain frequency of G [Hz] and phase margin [deg] (without, and with the sampled
    /// PFD's T_ref/2 delay).
    pub fn bandwidth_pm(&self) -> Option<(f64, f64, f64)> {
        for k in 1..self.f.len() {
            let (a, b) = (cabs2(self.g(k - 1)).sqrt(), cabs2(self.g(k)).sqrt());
            if a >= 1.0 && b < 1.0 {
                let t = a.ln() / (a.ln() - b.ln());
                let fc = self.f[k - 1] * (self.f[k] / self.f[k - 1]).powf(t);
                let ph = |k: usize| { let g = self.g(k); g.1.atan2(g.0) };
                let p = ph(k - 1) + (ph(k) - ph(k - 1)) * t;
                let pm = 180.0 + p.to_degrees();
                let pm_d = pm - 360.0 * fc * self.lp.tref() / 2.0;
                return Some((fc, pm, pm_d));
            }
        }
        None
    }
}

/// Pump noise deck: UP and DN both on, output held at 0.6 V through a noiseless 1 ohm, the
/// current noise read as the voltage across it (v(out,ho)); then both off, the output conductance from a
/// DC sweep of the held output (for the filter deck).
pub fn pump_deck(p: &ChargePump, corner: Corner, case: &str) -> Deck {
    let vdd = cp::supply(corner);
    let n = freqs().len();
    let mut c = format!("noise v(out,ho) Iref dec {PTS_PER_DEC} {F_START} {:e}\nlet sn = noise1.onoise_spectrum\n", F_START * 10f64.powi(DECADES as i32));
    for k in 0..n { c += &format!("let a_ = sn[{k}]\necho LOBENCH in_{k} $&a_\n"); }
    c += &format!("alter Vup dc=0\nalter Vupb dc={vdd}\nalter Vdn dc=0\nalter Vdnb dc={vdd}\ndc Vo 0.55 0.65 0.1\nlet go = (i(Vo)[1]-i(Vo)[0])/0.1\nlet ro = 1/abs(go)\necho LOBENCH rout_off $&ro\n");
    // Vo -> ho -> 1 ohm (noisy=0) -> out: v(out,ho) noise = i_n x 1 ohm (Zout >> 1 ohm)
    let text = format!("* {BENCH} pump {case}: UP and DN on, output current noise\n{}{}\nVdd vdd 0 {{1.2*vscale}}\nIref vdd iref dc {}u ac 1\nVup up 0 {vdd}\nVupb upb 0 0\nVdn dn 0 {vdd}\nVdnb dnb 0 0\nVo ho 0 0.6\nRs ho out 1 noisy=0\nX1 vdd 0 iref up upb dn dnb out cp\n.control\n{c}.endc\n.end\n",
        corner.spice_header(false), p.subckt("cp"), p.inom_ua);
    Deck::new(BENCH, &format!("pump_{case}"), corner, text)
}

/// Filter deck: Z(s) = V(tune)/I(cp) by `.ac` and the noise at tune by `.noise`; the pump's
/// off-state output resistance (noiseless) from cp to the 0.6 V lock point.
pub fn filter_deck(f: &LoopFilter, rout: f64, corner: Corner, case: &str) -> Deck {
    let n = freqs().len();
    let stop = F_START * 10f64.powi(DECADES as i32);
    let mut c = format!("ac dec {PTS_PER_DEC} {F_START} {stop:e}\nlet zr = real(v(tune))\nlet zi = imag(v(tune))\n");
    for k in 0..n { c += &format!("let a_ = zr[{k}]\necho LOBENCH zr_{k} $&a_\nlet a_ = zi[{k}]\necho LOBENCH zi_{k} $&a_\n"); }
    c += &format!("noise v(tune) Iin dec {PTS_PER_DEC} {F_START} {stop:e}\nlet sn = noise1.onoise_spectrum\n");
    for k in 0..n { c += &format!("let a_ = sn[{k}]\necho LOBENCH vn_{k} $&a_\n"); }
    let text = format!("* {BENCH} filter {case}: Z and noise at tune\n{}{}\nVb b 0 0.6\nRp cp b {rout:e} noisy=0\nIin 0 cp dc 0 ac 1\nXf cp tune 0 lf\n.control\n{c}.endc\n.end\n",
        corner.spice_header(false), f.subckt("lf"));
    Deck::new(BENCH, &format!("filter_{case}"), corner, text)
}

fn series(r: &RunResult, key: &str) -> Result<Vec<f64>> {
    (0..freqs().len()).map(|k| r.get(&format!("{key}_{k}")).ok_or_else(|| anyhow!("{BENCH} {}: no {key}_{k} ({:?})", r.case, r.outcome))).collect()
}

/// Measured pump noise: (S_i with both on [A^2/Hz] (v(out,ho) is across 1 ohm), off-state Rout [ohm]).
pub fn pump_noise(corners: &[Corner]) -> Result<Vec<(Vec<f64>, f64)>> {
    let p = ChargePump::default();
    let decks: Vec<Deck> = corners.iter().map(|c| pump_deck(&p, *c, &c.name())).collect();
    sim::run_all(&decks).iter().map(|r| {
        let s: Vec<f64> = series(r, "in")?.iter().map(|v| v * v).collect();
        let ro = r.get("rout_off").ok_or_else(|| anyhow!("{BENCH} pump {}: no rout ({:?})", r.case, r.outcome))?;
        Ok((s, ro))
    }).collect()
}

/// Measured filter: (Z, S_v at tune [V^2/Hz]) per deck.
pub fn filter_noise(decks: &[Deck]) -> Result<Vec<(Vec<C>, Vec<f64>)>> {
    sim::run_all(decks).iter().map(|r| {
        let (zr, zi) = (series(r, "zr")?, series(r, "zi")?);
        let vn: Vec<f64> = series(r, "vn")?.iter().map(|v| v * v).collect();
        Ok((zr.into_iter().zip(zi).collect(), vn))
    }).collect()
}

/// The VCO's L(1 MHz): from build/results/vco.toml if the VCO bench has run, else the stated
/// value.  Returns (value, where from).
pub fn vco_l1m() -> (f64, String) {
    if let Ok(figs) = crate::spec::load_figures("vco") {
        if let Some(x) = figs.iter().find(|x| x.row == "phase_noise" && x.bench == "vco_phase_noise") {
            return (x.value, format!("measured, build/results/vco.toml ({})", x.corner));
        }
    }
    (VCO_L1M_STATED, "STATED (no build/results/vco.toml): docs/vco-notes.md typ 21.4 GHz".into())
}

#[derive(Clone, Debug)]
pub struct CornerPn { pub corner: Corner, pub src: Sources, pub duty: f64, pub rout: f64 }

impl CornerPn {
    pub fn print(&self) {
        let s = &self.src;
        match s.bandwidth_pm() {
            Some((fc, pm, pmd)) => println!("  {BENCH} {:<26} G: unity gain {:.1} kHz, PM {:.1} deg ({:.1} deg with the T_ref/2 PFD delay); duty {:.2e}, pump Rout(off) {:.3e} ohm",
                self.corner.name(), fc / 1e3, pm, pmd, self.duty, self.rout),
            None => println!("  {BENCH} {:<26} G: no unity-gain crossing on the grid", self.corner.name()),
        }
        let k = |f: f64| self.src.f.iter().position(|&x| x >= f * (1.0 - 1e-9)).unwrap_or(0);
        println!("    pump noise with UP and DN on: {:.2} / {:.2} pA/rtHz at 10 kHz / 1 MHz (x duty in the loop); filter noise at tune {:.1} / {:.1} nV/rtHz",
            (self.src.s_icp[k(1e4)] / self.duty).sqrt() * 1e12, (self.src.s_icp[k(1e6)] / self.duty).sqrt() * 1e12,
            self.src.s_vf[k(1e4)].sqrt() * 1e9, self.src.s_vf[k(1e6)].sqrt() * 1e9);
        println!("    {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}   [dBc/Hz at 20 GHz]", "offset", "VCO", "pump", "filter", "ref+div", "TOTAL");
        for f in OFFSETS {
            let p = s.at(f);
            println!("    {:>7.0}k {:>9.1} {:>9.1} {:>9.1} {:>9.1} {:>9.1}", f / 1e3, p.vco, p.pump, p.filter, p.refdiv, p.total);
        }
    }
}

/// Run the bench at `corners`: pump and filter measured per corner, the VCO figure and the
/// assumed floors shared.
pub fn run(corners: &[Corner]) -> Result<Vec<CornerPn>> {
    let lp = Loop::default();
    let (vco, from) = vco_l1m();
    println!("  {BENCH}: VCO L(1 MHz) {vco:.1} dBc/Hz ({from}); reference {REF_FLOOR_DBC} and divider {DIV_FLOOR_DBC} dBc/Hz flat: ASSUMED");
    let pumps = pump_noise(corners)?;
    // reset pulse of the transistor PFD, per corner (the pfd dead-zone deck at d = 0)
    let resets: Vec<f64> = match super::common::pfd_reset(corners, &format!("{BENCH}_pfd")) {
        Ok(v) => v.iter().map(|(a, b)| a.max(*b)).collect(),
        Err(e) => { println!("  {BENCH}: PFD reset pulse not measured ({e:#}); STATED {:.0} ps", T_RESET_STATED * 1e12); vec![T_RESET_STATED; corners.len()] }
    };
    let f = LoopFilter::default();
    let decks: Vec<Deck> = corners.iter().zip(&pumps).map(|(c, p)| filter_deck(&f, p.1, *c, &c.name())).collect();
    let fil = filter_noise(&decks)?;
    let icp = ChargePump::default().inom_ua * 1e-6;
    let mut out = vec![];
    for (((c, (si, ro)), (z, vn)), tr) in corners.iter().zip(pumps).zip(fil).zip(resets) {
        let duty = tr / lp.tref();
        let src = Sources { f: freqs(), z, s_icp: si.iter().map(|x| x * duty).collect(), s_vf: vn, vco_l1m: vco,
            ref_dbc: REF_FLOOR_DBC, div_dbc: DIV_FLOOR_DBC, icp, lp };
        out.push(CornerPn { corner: *c, src, duty, rout: ro });
    }
    Ok(out)
}

pub fn corners(short: bool) -> Vec<Corner> {
    if short { vec![Corner::TYP] } else { cp::corners(BENCH, "ci") }
}

/// The 1 MHz total per corner as a `phase_noise` figure of bench `pll_phase_noise`.
pub fn figures(v: &[CornerPn]) -> Vec<Figure> {
    v.iter().map(|x| Figure { row: "phase_noise".into(), bench: BENCH.into(), corner: x.corner.name(), view: View::Schematic, value: x.src.at(1e6).total }).collect()
}

/// Small SVG: contributions and total, 1 kHz .. 100 MHz.
pub fn write_plot(x: &CornerPn, path: &str) -> Result<()> {
    let (w, h, m) = (520.0, 300.0, 44.0);
    let (lmin, lmax) = (-180.0, -40.0);
    let (fmin, fmax) = (1e3f64, 1e8f64);
    let px = |f: f64| m + (w - 2.0 * m) * (f / fmin).log10() / (fmax / fmin).log10();
    let py = |l: f64| h - m - (h - 2.0 * m) * ((l.clamp(lmin, lmax)) - lmin) / (lmax - lmin);
    let mut s = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" font-family=\"sans-serif\" font-size=\"11\">\n");
    s += &format!("<rect x=\"{m}\" y=\"{m}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"#888\"/>\n", w - 2.0 * m, h - 2.0 * m);
    let curves: [(&str, &str, fn(&Point) -> f64); 5] = [("VCO", "#1f5fbf", |p| p.vco), ("pump", "#2a9d3a", |p| p.pump), ("filter", "#d08a00", |p| p.filter),
        ("ref+div (assumed)", "#888888", |p| p.refdiv), ("total", "#c33", |p| p.total)];
    for (i, (name, col, get)) in curves.iter().enumerate() {
        let pts: Vec<String> = (0..x.src.f.len()).filter(|&k| x.src.f[k] >= fmin && x.src.f[k] <= fmax)
            .map(|k| { let p = x.src.point(k); format!("{:.1},{:.1}", px(p.f), py(get(&p))) }).collect();
        let sw = if *name == "total" { 2.0 } else { 1.2 };
        s += &format!("<polyline fill=\"none\" stroke=\"{col}\" stroke-width=\"{sw}\" points=\"{}\"/>\n", pts.join(" "));
        s += &format!("<text x=\"{}\" y=\"{}\" fill=\"{col}\">{name}</text>\n", w - m - 110.0, m + 14.0 + 13.0 * i as f64);
    }
    for (k, f) in [1e3, 1e4, 1e5, 1e6, 1e7, 1e8].iter().enumerate() {
        let lab = ["1k", "10k", "100k", "1M", "10M", "100M"][k];
        s += &format!("<text x=\"{:.1}\" y=\"{}\" text-anchor=\"middle\">{lab}</text>\n", px(*f), h - m + 14.0);
    }
    for l in [-180.0, -140.0, -100.0, -60.0] { s += &format!("<text x=\"4\" y=\"{:.1}\">{l:.0}</text>\n", py(l) + 4.0); }
    let p1 = x.src.at(1e6);
    s += &format!("<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"3\" fill=\"#c33\"/><text x=\"{:.1}\" y=\"{:.1}\" fill=\"#c33\">{:.1} dBc/Hz at 1 MHz</text>\n", px(1e6), py(p1.total), px(1e6) + 5.0, py(p1.total) - 5.0, p1.total);
    s += &format!("<text x=\"{m}\" y=\"{}\">{BENCH} {}: L(f) [dBc/Hz] at 20 GHz vs offset [Hz]</text>\n</svg>\n", m - 8.0, x.corner.name());
    if let Some(p) = std::path::Path::new(path).parent() { std::fs::create_dir_all(p)?; }
    std::fs::write(path, s)?;
    Ok(())
}

/// Check that the bench's numbers are usable: every contribution finite at the printed offsets.
pub fn sane(v: &[CornerPn]) -> Result<()> {
    for x in v {
        for f in OFFSETS { let p = x.src.at(f); if !p.total.is_finite() || !p.filter.is_finite() || !p.pump.is_finite() { bail!("{BENCH} {}: not finite at {f}", x.corner.name()); } }
        if x.src.bandwidth_pm().is_none() { bail!("{BENCH} {}: no unity-gain crossing", x.corner.name()); }
    }
    Ok(())
}

/// Long-form step of `pll::signoff`: the bench at the ci corners, printed, checked, saved as
/// `pll_phase_noise` (build/results/pll_phase_noise.toml) with the typ plot.
pub fn signoff() -> Result<bool> { signoff_plot(true) }

/// As `signoff`; `plot`: write docs/plots/pll_phase_noise.svg (the long form; CI's short form
/// writes only under its own run folder).
pub fn signoff_plot(plot: bool) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let v = run(&corners(false))?;
    for x in &v { x.print(); }
    sane(&v)?;
    let figs = figures(&v);
    if plot { if let Some(x) = v.first() { write_plot(x, "docs/plots/pll_phase_noise.svg").ok(); } }
    let ok = crate::spec::check(&figs)?;
    crate::spec::save_figures(BENCH, &figs).ok();
    println!("  {BENCH}: {:.1} s", t0.elapsed().as_secs_f64());
    Ok(ok)
}
