//! `pll_lock`: the loop closed from the stated start of docs/hand-analysis.md#lock_time.
//!
//! Transistor level (schematic): the PFD (cells/pfd, sg13g2 stdcell transistor netlists),
//! the charge pump (cells/cp; its 100 uA reference is an ideal bench source) and the loop
//! filter (cells/filter, rppd + cap_cmim).
//! Behavioural: the VCO AND the divider — one Verilog-A phase-domain model of VCO + /N
//! (KVCO 1.181 GHz/V measured on the built VCO, N = 12800, f_target 20 GHz).  Why the divider is behavioural: the CML
//! prescaler needs ps steps at 20 GHz and the counter runs at 1.25 GHz continuously; from
//! the pll_power runs they cost ~0.5 s and ~1-2 s per simulated ns, i.e. 10-30 h for
//! 60 us (see docs/pll-notes.md, cost study), against ~1 min for this loop.
//!
//! Start (stated): band chosen, V_tune and every filter capacitor precharged to 0.6 V, the
//! VCO at 0.6 V `START_ERR` below 20 GHz (the worst residual error after the band search,
//! half a band step), the first divided edge aligned with the first reference edge.
//! Lock (docs/hand-analysis.md#lock_time): the frequency averaged over each reference
//! period within 10 ppm of N x f_ref and the PFD phase error below 0.05 rad, from that
//! period to the end of the run.  Figure: lock_time [us] from the start.
use super::common::{self, Loop};
use crate::cells::cp::{self, ChargePump};
use crate::cells::pfd::Pfd;
use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{anyhow, Result};

pub const BENCH: &str = "pll_lock";
/// Relative frequency error at the start (VCO below target).
pub const START_ERR: f64 = 0.003;
pub const LOCK_PPM: f64 = 10.0;
pub const LOCK_RAD: f64 = 0.05;
/// Simulated time: long form and short form [s].  The short form (CI) is an acquisition check:
/// 20 us show the frequency pulled from -3000 ppm through zero, its overshoot peak and the settling
/// to within 5 % of the start (hand analysis with the built VCO's KVCO: zero at 4.5 us, peak +750 ppm
/// at 7 us, +31 ppm at 20 us, lock at 21.8 us); the 80 us run at the ci corners is `make lock`'s.
pub const T_LONG: f64 = 80e-6;
pub const T_SHORT: f64 = 20e-6;

pub fn deck(l: &Loop, c: Corner, start_err: f64, t_stop: f64, osdi: &std::path::Path, case: &str) -> Deck {
    deck_with_filter(l, c, start_err, t_stop, osdi, case, &crate::cells::filter::LoopFilter::default())
}

/// As `deck` with any loop filter (what-ifs by hand; the bench uses `LoopFilter::default()`).
pub fn deck_with_filter(l: &Loop, c: Corner, start_err: f64, t_stop: f64, osdi: &std::path::Path, case: &str, f: &crate::cells::filter::LoopFilter) -> Deck {
    let vdd = cp::supply(c);
    let (pf, p) = (Pfd::default(), ChargePump::default());
    let lf = super::spur::precharged_filter_of(f, l.v_lock);
    let tr = l.tref();
    let td = 0.25 * tr;
    let mut ic: Vec<String> = vec![format!("v(cp)={}", l.v_lock), format!("v(tune)={}", l.v_lock)];
    for n in common::subckt_nodes(&lf, &["vss", "cp", "tune"]) { ic.push(format!("v(xf.{n})={}", l.v_lock)); }
    // The divided edge at t = td needs the divided phase 0.25 there: ph0 = 0.25 - f_div td.
    let f0 = l.f_target() * (1.0 - start_err);
    let ph0 = 0.25 - f0 / l.n * td;
    let model = common::vco_model("vcom", l, f0, vdd).replace("ph0=0 sharp=200", &format!("ph0={ph0:.9} sharp=1000"));
    let text = format!(
"* {BENCH} {case}: transistor PFD + pump, rppd/cap_cmim filter, behavioural VCO+/N; start {err} below target
{hdr}.include sg13g2_stdcell.spice
{lf}{pfd}{pump}Vdd vdd 0 {vdd}
Iref vdd iref {i}u
Vref ref 0 pulse(0 {vdd} {td:e} 30p 30p {hi:e} {tr:e})
Nvco tune div fq pe vcom
{model}Xpfd vdd 0 ref div up upb dn dnb pfd
Xcp vdd 0 iref up upb dn dnb cp cp
Xf cp tune 0 lf
.ic {ics}
.options reltol=1e-4 method=gear
.control
pre_osdi {osdi}
tran 0.1n {t_stop:e} 0 5n uic
wrdata lock.txt v(fq) v(pe) v(tune)
let vt = v(tune)
let nn = length(vt)
let vlast = vt[nn-1]
echo LOBENCH vtune_end $&vlast
echo LOBENCH points $&nn
.endc
.end
",
        err = format!("{:.2} %", start_err * 100.0), hdr = c.spice_header(false), pfd = pf.subckt("pfd"), pump = p.subckt("cp"),
        i = p.inom_ua, hi = 0.5 * tr - 30e-12, ics = ic.join(" "), osdi = osdi.display());
    let d = Deck::new(BENCH, case, c, text);
    // ~16-50 min per corner on a loaded machine (12+ s per simulated us)
    d
}

#[derive(Clone, Debug)]
pub struct Lock {
    pub corner: Corner,
    pub case: String,
    pub t_stop: f64,
    /// Per reference period k (ending at t_k): t_k [s], mean frequency error [ppm], PFD phase error [rad].
    pub periods: Vec<(f64, f64, f64)>,
    /// Lock time [us]; None if not locked at the end of the run.
    pub lock_us: Option<f64>,
    pub seconds: f64,
    /// Waveform (t, tune) decimated for the plot.
    pub tune: Vec<(f64, f64)>,
}

/// Per-period figures and the lock time from the written waveform.
pub fn analyse(l: &Loop, t: &[f64], fq_mhz: &[f64], pe: &[f64]) -> (Vec<(f64, f64, f64)>, Option<f64>) {
    let tr = l.tref();
    let fref_mhz = l.fref * 1e-6;
    let mut out = vec![];
    let mut k = 0usize;
    let (mut acc, mut a0) = (0.0, 0.0);
    for i in 1..t.len() {
        let te = (k + 1) as f64 * tr;
        if t[i] > te {
            // close this period at te (linear interpolation), start the next one
            let f = (te - t[i - 1]) / (t[i] - t[i - 1]);
            let fe = fq_mhz[i - 1] + f * (fq_mhz[i] - fq_mhz[i - 1]);
            acc += 0.5 * (te - t[i - 1]) * (fq_mhz[i - 1] + fe);
            let pee = pe[i - 1] + f * (pe[i] - pe[i - 1]);
            let mean = acc / (te - a0);
            out.push((te, (mean - fref_mhz) / fref_mhz * 1e6, pee / l.n));
            k += 1;
            a0 = te;
            acc = 0.5 * (t[i] - te) * (fe + fq_mhz[i]);
        } else {
            acc += 0.5 * (t[i] - t[i - 1]) * (fq_mhz[i - 1] + fq_mhz[i]);
        }
    }
    // lock: the first period from which every period to the end is inside both bounds
    let mut lock = None;
    for (j, p) in out.iter().enumerate().rev() {
        if p.1.abs() <= LOCK_PPM && p.2.abs() <= LOCK_RAD { lock = Some(if j == 0 { 0.0 } else { out[j - 1].0 }); } else { break; }
    }
    // the last period alone is no proof: need at least 10 periods inside
    if let Some(tl) = lock { if out.iter().filter(|p| p.0 > tl).count() < 10 { lock = None; } }
    (out, lock.map(|x| x * 1e6))
}

impl Lock {
    pub fn from_run(l: &Loop, t_stop: f64, r: &RunResult) -> Result<Lock> {
        r.get("vtune_end").ok_or_else(|| anyhow!("{BENCH} {}: {:?}", r.case, r.outcome))?;
        let (t, ys) = common::read_wrdata(&r.dir.join("lock.txt"))?;
        let (periods, lock_us) = analyse(l, &t, &ys[0], &ys[1]);
        let step = (t.len() / 400).max(1);
        let tune = t.iter().zip(&ys[2]).step_by(step).map(|(a, b)| (*a, *b)).collect();
        Ok(Lock { corner: r.corner, case: r.case.clone(), t_stop, periods, lock_us, seconds: r.seconds, tune })
    }
    /// Acquisition figures of a (short) run: the time the period-mean frequency error first
    /// turns positive [us] (the VCO starts below the target), the peak positive error after it
    /// [ppm], and the error of the last period [ppm].  None if it never crosses zero.
    pub fn acquisition(&self) -> Option<(f64, f64, f64)> {
        let k = self.periods.iter().position(|p| p.1 > 0.0)?;
        let peak = self.periods[k..].iter().map(|p| p.1).fold(f64::MIN, f64::max);
        Some((self.periods[k].0 * 1e6, peak, self.periods.last()?.1))
    }
    /// Re-read a finished run's folder (for the plot without re-simulating).
    pub fn from_dir(l: &Loop, corner: Corner, t_stop: f64, dir: &std::path::Path) -> Result<Lock> {
        let r = RunResult { bench: BENCH.into(), case: corner.name(), corner, outcome: sim::parse_output(&std::fs::read_to_string(dir.join("deck.log"))?),
            seconds: f64::NAN, dir: dir.to_path_buf() };
        Lock::from_run(l, t_stop, &r)
    }
    pub fn print(&self) {
        let at = |us: f64| self.periods.iter().find(|p| p.0 >= us * 1e-6).map(|p| format!("{:+.1} ppm {:+.4} rad", p.1, p.2)).unwrap_or("-".into());
        println!("  {BENCH} {:<26} lock {} | at 10 us {} | 30 us {} | 50 us {} | end {} | {:.0} s for {:.0} us ({:.2} s/us)",
            self.case, self.lock_us.map(|x| format!("{x:.1} us")).unwrap_or("NOT LOCKED".into()), at(10.0), at(30.0), at(50.0),
            at(self.t_stop * 1e6 - 1.0), self.seconds, self.t_stop * 1e6, self.seconds / (self.t_stop * 1e6));
    }
}

pub fn corners(short: bool) -> Vec<Corner> {
    if short { vec![Corner::TYP] } else { crate::spec::corner_set(BENCH, "ci").unwrap_or_else(|_| vec![Corner::TYP]) }
}

/// Short form: typ only, 0.3 % start, 20 us (acquisition).  Long form (`make lock`): the ci corners.
pub fn run(short: bool) -> Result<Vec<Lock>> {
    let l = Loop::default();
    let osdi = common::osdi()?;
    let ts = if short { T_SHORT } else { T_LONG };
    let decks: Vec<Deck> = corners(short).iter().map(|c| deck(&l, *c, START_ERR, ts, &osdi, &c.name())).collect();
    sim::run_all(&decks).iter().map(|r| Lock::from_run(&l, ts, r)).collect()
}

/// The sign-off's short form (CI): the ci corners, run for `T_CI` (every corner's lock time is
/// measured if it is shorter; the lock definition and deck are the long form's).
pub const T_CI: f64 = 45e-6;

pub fn run_ci() -> Result<Vec<Lock>> {
    let l = Loop::default();
    let osdi = common::osdi()?;
    let decks: Vec<Deck> = corners(false).iter().map(|c| deck(&l, *c, START_ERR, T_CI, &osdi, &c.name())).collect();
    sim::run_all(&decks).iter().map(|r| Lock::from_run(&l, T_CI, r)).collect()
}

/// lock_time per corner; a run that did not lock gives the run length + 1 us (fails the
/// limit whenever the run is longer than the limit).
pub fn figures(v: &[Lock]) -> Vec<Figure> {
    v.iter().map(|x| Figure { row: "lock_time".into(), bench: BENCH.into(), corner: x.corner.name(), view: View::Schematic,
        value: x.lock_us.unwrap_or(x.t_stop * 1e6 + 1.0) }).collect()
}

/// Small SVG of v(tune) during lock.
pub fn write_plot(x: &Lock, path: &str) -> Result<()> {
    let (w, h, m) = (480.0, 240.0, 40.0);
    let t1 = x.tune.last().map(|p| p.0).unwrap_or(1.0);
    let (vmin, vmax) = x.tune.iter().fold((f64::MAX, f64::MIN), |a, p| (a.0.min(p.1), a.1.max(p.1)));
    let (vmin, vmax) = (vmin - 0.01, vmax + 0.01);
    let px = |t: f64| m + (w - 2.0 * m) * t / t1;
    let py = |v: f64| h - m - (h - 2.0 * m) * (v - vmin) / (vmax - vmin);
    let pts: Vec<String> = x.tune.iter().map(|p| format!("{:.1},{:.1}", px(p.0), py(p.1))).collect();
    let mut s = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" font-family=\"sans-serif\" font-size=\"11\">\n");
    s += &format!("<rect x=\"{m}\" y=\"{m}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"#888\"/>\n", w - 2.0 * m, h - 2.0 * m);
    s += &format!("<polyline fill=\"none\" stroke=\"#1f5fbf\" stroke-width=\"1.2\" points=\"{}\"/>\n", pts.join(" "));
    if let Some(tl) = x.lock_us {
        let xl = px(tl * 1e-6);
        s += &format!("<line x1=\"{xl:.1}\" y1=\"{m}\" x2=\"{xl:.1}\" y2=\"{}\" stroke=\"#c33\" stroke-dasharray=\"4 3\"/>\n<text x=\"{:.1}\" y=\"{}\" fill=\"#c33\">lock {tl:.1} us</text>\n", h - m, xl + 3.0, m + 12.0);
    }
    s += &format!("<text x=\"{m}\" y=\"{}\">0</text><text x=\"{}\" y=\"{}\" text-anchor=\"end\">{:.0} us</text>\n", h - m + 14.0, w - m, h - m + 14.0, t1 * 1e6);
    s += &format!("<text x=\"4\" y=\"{}\">{vmax:.3} V</text><text x=\"4\" y=\"{}\">{vmin:.3} V</text>\n", m + 4.0, h - m);
    s += &format!("<text x=\"{m}\" y=\"{}\">pll_lock {}: V_tune, transistor PFD+pump, behavioural VCO+/N, start -0.3 %</text>\n</svg>\n", m - 8.0, x.case);
    if let Some(p) = std::path::Path::new(path).parent() { std::fs::create_dir_all(p)?; }
    std::fs::write(path, s)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn lock_detector_finds_the_settling_period() {
        let l = Loop::default();
        let tr = l.tref();
        // frequency error decays 3000 ppm * exp(-t/5us); phase error small
        let t: Vec<f64> = (0..=80_000).map(|k| k as f64 * 1e-9).collect();
        let fq: Vec<f64> = t.iter().map(|&x| l.fref * 1e-6 * (1.0 + 3e-3 * (-x / 5e-6).exp())).collect();
        let pe = vec![0.0; t.len()];
        let (p, lock) = analyse(&l, &t, &fq, &pe);
        assert!(p.len() + 1 >= (80e-6 / tr) as usize && p.len() <= (80e-6 / tr) as usize);
        // 3000 ppm -> 10 ppm: 5 us * ln(300) = 28.5 us (+ up to one period of averaging)
        let lk = lock.unwrap();
        assert!(lk > 27.0 && lk < 30.5, "{lk}");
        // never settling: no lock
        let fq2: Vec<f64> = t.iter().map(|_| l.fref * 1e-6 * (1.0 + 1e-4)).collect();
        assert!(analyse(&l, &t, &fq2, &pe).1.is_none());
    }
}
