//! VCO benches: tuning (per band, vtune points), output power, phase noise.
use super::Vco;
use crate::pdk::corners::{Corner, mos_str};
use crate::sim::Deck;

/// Kit libraries beyond the corner header: the hv MOS library holds sg13_hv_svaricap.
pub fn header(c: &Corner) -> String {
    format!("{}.lib cornerMOShv.lib mos_{}\n", c.spice_header(false), mos_str(c.mos))
}

/// Options of a tuning deck.
#[derive(Clone, Debug)]
pub struct TranOpts {
    /// Max time step [s]; the VBIC frequency depends on it (see docs/vco-notes.md).
    pub step: f64,
    /// Measurement window start and length [s].
    pub t_start: f64,
    pub t_meas: f64,
}
impl Default for TranOpts { fn default() -> Self { TranOpts { step: 0.2e-12, t_start: 1.0e-9, t_meas: 0.6e-9 } } }

/// Bench text shared by tuning and output decks: supply, bias, bits, kick, core (+ buffer).
pub fn testbench(v: &Vco, c: &Corner, band: u32, vtune: f64, with_buffer: bool) -> String {
    let mut s = format!("* vco bench band {band} vtune {vtune}\n{}", header(c));
    s += &v.core_subckt();
    if with_buffer { s += &v.buffer_subckt(); }
    s += &format!("Vdd vdd 0 {{{}*vscale}}\nIref vdd iref {:e}\nVtn vtune 0 {vtune}\n", v.vdd, v.i_ref);
    let bits: Vec<String> = (0..v.bank_bits).map(|k| format!("b{k}")).collect();
    for k in 0..v.bank_bits {
        let on = (band >> k) & 1 == 1;
        s += &format!("Vb{k} b{k} 0 {}\n", if on { format!("{{{}*vscale}}", v.vdd) } else { "0".into() });
    }
    s += "* start-up kick (bench stimulus)\nIkick 0 tp pulse(0 0.5m 10p 5p 5p 20p)\n";
    s += &format!("Xvco tp tm vtune {} iref vdd 0 vco_core\n", bits.join(" "));
    if with_buffer {
        s += &format!("Ibb vdd ibb {:e}\nXbuf tp tm op om ibb vdd 0 vco_buf\n* 50 ohm load across the output (bench)\nRload op om 50\n", 100e-6);
        s += &buffer_nodeset(v, c);
    }
    s
}

/// Whole cycles counted in a window of `t` seconds: every band is above 15 GHz.
pub fn cycles_in(t: f64) -> u32 { ((t * 15e9).floor() as u32).max(2) }

/// Control-block lines measuring point `i`: f_i from `n` rising zero crossings of the
/// differential tank voltage late in the run, a_i its peak, idd_i the mean supply current.
pub fn measure_lines(i: usize, o: &TranOpts, node_p: &str, node_m: &str) -> String {
    let ts = o.t_start; let te = o.t_start + o.t_meas; let n = cycles_in(o.t_meas);
    // output power into the 50 ohm load: rms of v(op,om) over the window (all harmonics;
    // the load spiral and device capacitance filter them, so this is close to the fundamental)
    let pout = format!("let vo = v(op)-v(om)\nmeas tran vorms rms vo from={ts:e} to={te:e}\nlet pdbm = 10*log10(vorms*vorms/50/1e-3)\necho LOBENCH pout_{i} $&pdbm\n");
    format!("let vd = v({node_p})-v({node_m})\nmeas tran t1 when vd=0 rise=1 td={ts:e}\nmeas tran t2 when vd=0 rise={r2} td={ts:e}\n\
let f = {n}/(t2-t1)\nmeas tran vmax max vd from={ts:e} to={te:e}\nmeas tran vmin min vd from={ts:e} to={te:e}\n\
let amp = (vmax-vmin)/2\nmeas tran idd avg i(vdd) from={ts:e} to={te:e}\n\
echo LOBENCH f_{i} $&f\necho LOBENCH a_{i} $&amp\necho LOBENCH idd_{i} $&idd\n{pout}", r2 = n + 1)
}

/// One deck per band: every vtune point in turn (alter + tran); prints f_i, a_i, idd_i.
pub fn tuning_deck(v: &Vco, c: &Corner, band: u32, vts: &[f64], o: &TranOpts, case: &str) -> Deck {
    let mut s = testbench(v, c, band, vts[0], true);
    let t_end = o.t_start + o.t_meas;
    s += ".control\n";
    for (i, vt) in vts.iter().enumerate() {
        s += &format!("alter vtn dc={vt}\ntran {st:e} {t_end:e} 0 {st:e}\n", st = o.step);
        s += &measure_lines(i, o, "tp", "tm");
        s += "destroy all\n";
    }
    s += ".endc\n.end\n";
    let d = Deck::new("vco_tuning", &format!("{case}_{}_b{band}", c.name()), *c, s);
    d
}

/// Step calibration: f(0.025 ps max step) / f(0.2 ps) = 21.4983 / 21.2161 GHz, measured on
/// band 8 at vtune 0.6 V (docs/vco-notes.md, "Step convergence"; `step_check` re-measures it in
/// the long form). Every frequency from a 0.2 ps run is multiplied by it. The frequency had not
/// converged at 0.025 ps (+0.45 % per halving of the step throughout 0.2 -> 0.025 ps), so the
/// calibrated value is still a lower bound; the band plan keeps margin at both ends for this.
pub const STEP_CAL: f64 = 1.0133;

/// Step-convergence check: one point (band, vtune) at several max steps; prints f and
/// the ratio to the 0.2 ps value. Returns (step, f) pairs.
pub fn step_check(v: &Vco, band: u32, vt: f64, steps: &[f64]) -> anyhow::Result<Vec<(f64, f64)>> {
    let decks: Vec<Deck> = steps.iter().map(|&st| {
        let o = TranOpts { step: st, ..TranOpts::default() };
        let d = tuning_deck(v, &Corner::TYP, band, &[vt], &o, &format!("step{:.0}fs", st * 1e15));
        d
    }).collect();
    let res = crate::sim::run_all(&decks);
    let mut out = vec![];
    println!("step convergence, band {band}, vtune {vt} V:");
    for (st, r) in steps.iter().zip(&res) {
        let f = r.get("f_0").ok_or_else(|| anyhow::anyhow!("step {st}: no f"))?;
        out.push((*st, f));
        println!("  max step {:6.3} ps: {:.4} GHz ({:.0} s)", st * 1e12, f / 1e9, r.seconds);
    }
    if let (Some(a), Some(b)) = (out.iter().find(|x| (x.0 - 0.2e-12).abs() < 1e-16), out.last()) {
        println!("  f({:.3} ps) / f(0.2 ps) = {:.4} (STEP_CAL in use: {STEP_CAL})", b.0 * 1e12, b.1 / a.1);
    }
    Ok(out)
}

/// Tuning points of vtune [V]: the charge pump's compliance range 0.3-0.9 V.
pub const VT_FULL: [f64; 5] = [0.3, 0.45, 0.6, 0.75, 0.9];
/// The short form (CI) uses the same five points: with three (0.3/0.6/0.9 V) the KVCO ratio came from two
/// secants and hid the MOS varactor's S-shaped C-V: the short form read 1.97 at ss_wcs_wcs_wcs_85_lo where
/// the long form's five points read 6.3 (band 7 alone 3.77; make run on 811924e).
pub const VT_SHORT: [f64; 5] = VT_FULL;
/// Points of the post-layout shift check (frequency shift, not KVCO): three are enough.
pub const VT_POST: [f64; 3] = [0.3, 0.6, 0.9];

/// One band's measured curve.
#[derive(Clone, Debug)]
pub struct BandCurve { pub band: u32, pub vt: Vec<f64>, pub f: Vec<f64>, pub amp: Vec<f64>, pub idd: f64, pub pout: Vec<f64> }
impl BandCurve {
    pub fn fmin(&self) -> f64 { self.f.iter().cloned().fold(f64::INFINITY, f64::min) }
    pub fn fmax(&self) -> f64 { self.f.iter().cloned().fold(0.0, f64::max) }
    /// KVCO [Hz/V] between neighbouring points.
    pub fn kvco(&self) -> Vec<f64> { self.vt.windows(2).zip(self.f.windows(2)).map(|(v, f)| (f[1] - f[0]) / (v[1] - v[0])).collect() }
    /// max/min KVCO; infinite if the curve is flat or turns back (a failed band).
    pub fn kvco_ratio(&self) -> f64 {
        let k = self.kvco();
        let (mn, mx) = (k.iter().cloned().fold(f64::INFINITY, f64::min), k.iter().cloned().fold(f64::NEG_INFINITY, f64::max));
        if mn <= 0.0 { f64::INFINITY } else { mx / mn }
    }
}

/// Overlap of neighbouring bands `hi` (higher frequency, lower code) and `lo` in % of the
/// smaller of the two tuning ranges; negative is a gap.
pub fn overlap_pct(hi: &BandCurve, lo: &BandCurve) -> f64 {
    let common = lo.fmax() - hi.fmin();
    let span = (hi.fmax() - hi.fmin()).min(lo.fmax() - lo.fmin());
    100.0 * common / span
}

/// Figures of one corner from its band curves (bands sorted by code): tuning_low/high,
/// band_overlap (min over measured neighbouring pairs), kvco_ratio (max over bands).
pub fn tuning_figures(curves: &[BandCurve]) -> Vec<(&'static str, f64)> {
    let low = curves.iter().map(|c| c.fmin()).fold(f64::INFINITY, f64::min);
    let high = curves.iter().map(|c| c.fmax()).fold(0.0, f64::max);
    let mut ov = f64::INFINITY;
    for w in curves.windows(2) { if w[1].band == w[0].band + 1 { ov = ov.min(overlap_pct(&w[0], &w[1])); } }
    let kr = curves.iter().map(|c| c.kvco_ratio()).fold(0.0, f64::max);
    vec![("tuning_low", low / 1e9), ("tuning_high", high / 1e9), ("band_overlap", ov), ("kvco_ratio", kr)]
}

/// Corners of a bench: the spec's `ci` set (short and long form alike), or typical if the
/// bench is not listed.
pub fn corners(bench: &str, _short: bool) -> Vec<Corner> {
    match crate::spec::corner_set(bench, "ci") {
        Ok(c) => c,
        Err(e) => { eprintln!("  {bench}: {e:#}; using the typical corner only"); vec![Corner::TYP] }
    }
}

/// Bands run by the short form: both ends and the MSB transition (the largest step).
pub fn short_bands(v: &Vco) -> Vec<u32> {
    let n = v.bands();
    let mut b = vec![0, n / 2 - 1, n / 2, n - 1];
    b.dedup();
    b
}

pub fn run_tuning(v: &Vco, corners: &[Corner], bands: &[u32], vts: &[f64], o: &TranOpts) -> anyhow::Result<Vec<(Corner, Vec<BandCurve>)>> {
    let mut decks = vec![];
    for c in corners { for &b in bands { decks.push(tuning_deck(v, c, b, vts, o, "tune")); } }
    let res = crate::sim::run_all(&decks);
    let mut out = vec![];
    for c in corners {
        let mut curves = vec![];
        for &b in bands {
            let r = res.iter().find(|r| r.corner == *c && r.case.ends_with(&format!("_b{b}"))).unwrap();
            let mut f = vec![]; let mut a = vec![]; let mut p = vec![];
            for i in 0..vts.len() {
                let fm = r.get(&format!("f_{i}")).ok_or_else(|| anyhow::anyhow!("{}: no f_{i} (did it oscillate?)", r.dir.display()))?;
                f.push(fm * STEP_CAL);
                a.push(r.get(&format!("a_{i}")).unwrap_or(0.0));
                p.push(r.get(&format!("pout_{i}")).unwrap_or(f64::NEG_INFINITY));
            }
            let idd = -r.get("idd_0").unwrap_or(f64::NAN);
            curves.push(BandCurve { band: b, vt: vts.to_vec(), f, amp: a, idd, pout: p });
        }
        out.push((*c, curves));
    }
    Ok(out)
}

pub fn signoff(short: bool) -> anyhow::Result<bool> { signoff_with(&Vco::default(), short, true) }

/// The benches of `signoff` for any `Vco`; `save` writes the figures (spec rows) for the datasheet,
/// which only the drawn design (`Vco::default()`) may do.
pub fn signoff_with(v: &Vco, short: bool, save: bool) -> anyhow::Result<bool> {
    use crate::spec::{Figure, View};
    let v = v.clone();
    let o = TranOpts::default();
    // tuning and output come from the same decks: run the union of the two benches' ci sets
    // (they differ in the resistor library only) and take each figure at its own bench's set
    let (ct, co) = (corners("vco_tuning", short), corners("vco_output", short));
    let mut cs = ct.clone();
    for c in &co { if !cs.contains(c) { cs.push(*c); } }
    let bands: Vec<u32> = if short { short_bands(&v) } else { (0..v.bands()).collect() };
    let vts: Vec<f64> = if short { VT_SHORT.to_vec() } else { VT_FULL.to_vec() };
    if !short { step_check(&v, v.bands() / 2, 0.6, &[0.2e-12, 0.1e-12, 0.05e-12, 0.025e-12])?; }
    let t0 = std::time::Instant::now();
    let res = run_tuning(&v, &cs, &bands, &vts, &o)?;
    let mut figs = vec![];
    let fig = |row: &str, bench: &str, c: &Corner, value: f64| Figure { row: row.into(), bench: bench.into(), corner: c.name(), view: View::Schematic, value };
    println!("vco_tuning: bands {bands:?}, vtune {vts:?} V, max step {:.2} ps x calibration {STEP_CAL:.4}; f from {} cycles after {:.1} ns ({:.0} s)",
        o.step * 1e12, cycles_in(o.t_meas), o.t_start * 1e9, t0.elapsed().as_secs_f64());
    for (c, curves) in &res {
        println!("  corner {c}\n  band  fmin GHz  fmax GHz  KVCO min..max GHz/V  ratio  amp V  Pout dBm  Idd mA");
        for cv in curves {
            let k = cv.kvco();
            println!("  {:4}  {:8.3}  {:8.3}  {:6.2}..{:6.2}  {:6.2}  {:5.3}  {:6.2}  {:5.2}", cv.band, cv.fmin() / 1e9, cv.fmax() / 1e9,
                k.iter().cloned().fold(f64::INFINITY, f64::min) / 1e9, k.iter().cloned().fold(0.0, f64::max) / 1e9, cv.kvco_ratio(), cv.amp[0],
                cv.pout.iter().cloned().fold(f64::INFINITY, f64::min), cv.idd * 1e3);
        }
        for w in curves.windows(2) { if w[1].band == w[0].band + 1 { println!("  overlap {}-{}: {:.1} %", w[0].band, w[1].band, overlap_pct(&w[0], &w[1])); } }
        if ct.contains(c) { for (row, val) in tuning_figures(curves) { figs.push(fig(row, "vco_tuning", c, val)); } }
        let pmin = curves.iter().flat_map(|c| c.pout.iter().cloned()).fold(f64::INFINITY, f64::min);
        if co.contains(c) { figs.push(fig("output_power", "vco_output", c, pmin)); }
        println!("  output power min {pmin:.2} dBm (thesis LO drive: 3 dBm); supply current {:.2} mA = {:.1} mW at {:.2} V",
            curves[0].idd * 1e3, curves[0].idd * v.vdd * c.supply.scale() * 1e3, v.vdd * c.supply.scale());
    }
    // behavioural model fitted to the typical curves, checked against them
    let mut va_ok = true;
    if let Some((_, curves)) = res.iter().find(|(c, _)| *c == Corner::TYP) {
        let (ef, ea) = super::va::fit_and_check(curves, v.bank_bits, v.vdd)?;
        va_ok = ef < 1.0 && ea < 5.0;
        println!("  behavioural model: worst frequency error {ef:.2} % (limit 1 %), amplitude {ea:.1} % (limit 5 %): {}", if va_ok { "pass" } else { "FAIL" });
    }
    // phase noise at typ (the transient is the slow part; see docs/vco-notes.md)
    let pn = super::pnoise::run(&v, &Corner::TYP, short)?;
    figs.push(fig("phase_noise", "vco_phase_noise", &Corner::TYP, pn));
    // stability of the tail mirrors' loops (AC loop gain at the vco_stability corners; issue 13)
    figs.extend(super::stability::check(&v)?);
    let ok = crate::spec::check(&figs)?;
    if save { crate::spec::save_figures("vco", &figs)?; }
    Ok(ok && va_ok)
}

/// A start for the buffer's operating point: without it ngspice reports "singular matrix" at
/// ss_wcs_typ_wcs_85_lo (measured: every deck of that corner, at the pair's emitter) before its gmin
/// stepping reaches the point anyway, and the bench's parser rightly treats that warning as a failure.
/// The figures of the decks that converged without it were unchanged by it (docs/vco-notes.md).
pub fn buffer_nodeset(v: &Vco, c: &Corner) -> String {
    let vb = v.buf_vbb_frac * v.vdd * c.supply.scale();
    format!(".nodeset v(xbuf.vbb)={vb:.3} v(xbuf.bp)={vb:.3} v(xbuf.bm)={vb:.3} v(xbuf.be)=0.2\n")
}

/// Dev bench: the buffer alone, its tank inputs driven by two ideal sines about VDD (differential
/// amplitude `amp` V peak, the tank's as measured in the VCO bench), 50 ohm load; prints Pout (dBm),
/// the supply current (A, with the bias), the emitter node's minimum and the collectors' differential
/// peak (when the series MIM is drawn). About 1 s per point. Bench stimuli only.
pub fn buffer_deck(v: &Vco, c: &Corner, f: f64, amp: f64, case: &str) -> Deck {
    let mut s = format!("* vco buffer alone, {:.2} GHz, {amp} V tank drive\n{}", f / 1e9, header(c));
    s += &v.buffer_subckt();
    s += &format!("Vdd vdd 0 {{{}*vscale}}\nVtp tp 0 sin({{{v0}*vscale}} {a} {f:e})\nVtm tm 0 sin({{{v0}*vscale}} {na} {f:e})\n", v.vdd, v0 = v.vdd, a = amp / 2.0, na = -amp / 2.0);
    s += "Ibb vdd ibb 100e-6\nXbuf tp tm op om ibb vdd 0 vco_buf\nRload op om 50\n";
    s += &buffer_nodeset(v, c);
    let (ts, te) = (0.9e-9, 1.5e-9);
    let coll = if v.buf_cs_side > 0.0 { format!("let vc = v(xbuf.cp)-v(xbuf.cm)\nmeas tran vcmax max vc from={ts:e} to={te:e}\necho LOBENCH vc $&vcmax\n") } else { String::new() };
    s += &format!(".control\ntran 0.2p {te:e} 0 0.2p\nlet vo = v(op)-v(om)\nmeas tran vorms rms vo from={ts:e} to={te:e}\nlet pdbm = 10*log10(vorms*vorms/50/1e-3)\necho LOBENCH pout $&pdbm\n\
meas tran idd avg i(vdd) from={ts:e} to={te:e}\necho LOBENCH idd $&idd\nmeas tran vem min v(xbuf.be) from={ts:e} to={te:e}\necho LOBENCH vemin $&vem\n{coll}.endc\n.end\n");
    Deck::new("vco_buffer", &format!("{case}_{}_{:.1}g", c.name(), f / 1e9), *c, s)
}

/// (frequency, tank amplitude) points of the buffer-alone check per corner: both ends and the middle of
/// that corner's tuning range, with the tank amplitudes measured there in the VCO bench.
pub fn buffer_points(c: &Corner) -> Vec<(f64, f64)> {
    use crate::pdk::corners::Mos;
    match c.mos {
        Mos::Ss => vec![(17.5e9, 0.53), (22.0e9, 0.65), (28.3e9, 0.80)],
        Mos::Ff => vec![(18.3e9, 0.81), (22.5e9, 0.85), (27.5e9, 0.90)],
        _ => vec![(18.2e9, 0.69), (22.0e9, 0.76), (28.4e9, 0.87)],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    fn c(band: u32, f: &[f64]) -> BandCurve { BandCurve { band, vt: vec![0.3, 0.6, 0.9], f: f.iter().map(|x| x * 1e9).collect(), amp: vec![0.5; 3], idd: 6e-3, pout: vec![0.0; 3] } }
    #[test]
    fn figures_from_curves() {
        let cv = [c(0, &[27.0, 27.5, 28.0]), c(1, &[26.2, 26.7, 27.2])];
        let f = tuning_figures(&cv);
        assert_eq!(f[0].1, 26.2); assert_eq!(f[1].1, 28.0);
        assert!((f[2].1 - 20.0).abs() < 1e-9, "{}", f[2].1); // (27.2-27.0)/1.0
        assert!((f[3].1 - 1.0).abs() < 1e-9);
    }
    #[test]
    fn planted_gap_and_kvco_fail() {
        // a gap between bands gives a negative overlap; a bent curve a large KVCO ratio
        let f = tuning_figures(&[c(0, &[27.0, 27.5, 28.0]), c(1, &[26.0, 26.4, 26.9])]);
        assert!(f[2].1 < 0.0);
        let f = tuning_figures(&[c(0, &[27.0, 27.9, 28.0])]);
        assert!(f[3].1 > 2.0);
        let f = tuning_figures(&[c(0, &[27.0, 27.9, 27.8])]);
        assert!(f[3].1.is_infinite());
    }
}
