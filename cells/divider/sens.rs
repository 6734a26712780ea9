//! `divider_sens`: sensitivity curve of the first CML /2 stage.
//!
//! The stage under test is loaded by the second stage (as in the divider).
//! The input is an ideal differential sine around the stage's own `vcm`
//! replica (the bias an AC-coupled VCO input would see).  "Amplitude" is the
//! differential peak, |v(cp) - v(cn)| max, in mV.
//!
//! A run divides correctly when, over `cycles` input periods after start-up,
//! (1) the differential output has cycles/2 (+-1) rising crossings and
//! (2) those crossings are locked to the input: the mean phasor of the
//! crossing times at f/2 has magnitude > 0.9 (a free-running or
//! half-injection-locked stage drifts and scores far lower), and
//! (3) the output swing exceeds 100 mV differential peak.

use super::{ci_corners, CmlStage, Divider};
use crate::pdk::corners::Corner;
use crate::sim::{run_all, Deck, RunResult};
use anyhow::{bail, Result};

/// Bench settings.
#[derive(Clone, Debug)]
pub struct SensBench {
    /// Input cycles observed after start-up.
    pub cycles: usize,
    /// Input cycles skipped (the latches start from an arbitrary state).
    pub settle: usize,
    /// Max time step as a fraction of the input period (1/40: VBIC timing
    /// moves with step size; checked in docs/divider-notes.md).
    pub step_frac: f64,
    /// Planted fault for the checker test: the master's feedback is not
    /// crossed (the loop latches instead of toggling).
    pub fault_uncrossed: bool,
}

impl Default for SensBench {
    fn default() -> Self { SensBench { cycles: 32, settle: 8, step_frac: 1.0 / 40.0, fault_uncrossed: false } }
}

/// ngspice control lines: rising crossings of vector `sig` through +-hyst,
/// after `t0`, count -> `ncr`, phasor magnitude at frequency `fo` -> `lock`.
pub fn crossing_lock(sig: &str, hyst: f64, t0: f64, fo: f64) -> String {
    format!(r#"let s_ = {sig}
let tt_ = time
let n_ = length(s_)
let ncr = 0
let sc_ = 0
let ss_ = 0
let hi_ = 1
let k_ = 1
while k_ < n_
  if tt_[k_] > {t0:e}
    if hi_ = 0
      if s_[k_] > {hyst:e}
        let hi_ = 1
        let j_ = k_
        while s_[j_-1] > 0
          let j_ = j_ - 1
        end
        let tc_ = tt_[j_-1] + (0 - s_[j_-1])*(tt_[j_]-tt_[j_-1])/(s_[j_]-s_[j_-1])
        let ncr = ncr + 1
        let sc_ = sc_ + cos(2*pi*{fo:e}*tc_)
        let ss_ = ss_ + sin(2*pi*{fo:e}*tc_)
      end
    else
      if s_[k_] < -{hyst:e}
        let hi_ = 0
      end
    end
  else
    let hi_ = s_[k_] > 0
  end
  let k_ = k_ + 1
end
let lock = sqrt(sc_*sc_ + ss_*ss_)/(ncr + 1e-9)
"#)
}

impl SensBench {
    /// Deck: first stage (under test) loaded by the second.
    pub fn deck(&self, div: &Divider, corner: &Corner, f_ghz: f64, amp_mv: f64, tag: &str) -> Deck {
        let st = div.stages();
        let (s1, s2) = (&st[0], &st[1]);
        let per = 1e-9 / f_ghz;
        let t0 = self.settle as f64 * per;
        let tstop = t0 + self.cycles as f64 * per;
        let a = amp_mv * 1e-3 / 2.0;
        let mut sub1 = s1.subckt("cml_s1");
        if self.fault_uncrossed {
            sub1 = sub1.replace("Xmt1 mn sn met", "Xmt1 mn sp met").replace("Xmt2 mp sp met", "Xmt2 mp sn met");
            assert!(sub1.contains("Xmt1 mn sp met"), "fault not planted");
        }
        let text = format!(r#"* divider_sens: CML /2 first stage, {f_ghz:.3} GHz, {amp_mv:.1} mV diff peak {tag}
{hdr}.param vdd={{{vdd}*vscale}}
{sub1}{sub2}Vdd vdd 0 {{vdd}}
* ideal bias references (the PLL's bias block supplies these)
Ib1 vdd ib1 {ib1}u
Ib2 vdd ib2 {ib2}u
X1 vdd 0 ib1 cp cn o1p o1n vcm cml_s1
X2 vdd 0 ib2 o1p o1n o2p o2n cml_s2
* differential sine around the replica common mode
Vcp cp vcm sin(0 {a:e} {f:e})
Vcn cn vcm sin(0 {na:e} {f:e})
.control
tran {ts:e} {tstop:e} 0 {tmax:e}
linearize
let vo = v(o1p) - v(o1n)
{cl}meas tran vomax max vo from={t0:e} to={tstop:e}
meas tran vomin min vo from={t0:e} to={tstop:e}
meas tran idd avg i(vdd) from={t0:e} to={tstop:e}
let swing = (vomax - vomin)/2
let ncyc = {cyc}
echo LOBENCH out_edges $&ncr
echo LOBENCH in_cycles $&ncyc
echo LOBENCH lock $&lock
echo LOBENCH out_swing $&swing
echo LOBENCH idd $&idd
.endc
.end
"#,
            hdr = corner.spice_header(false), vdd = s1.vdd, sub2 = s2.subckt("cml_s2"),
            ib1 = s1.ibias_ua, ib2 = s2.ibias_ua, f = f_ghz * 1e9, na = -a, ts = per / 25.0, tmax = per * self.step_frac,
            cl = crossing_lock("vo", 0.03, t0, f_ghz * 1e9 / 2.0), cyc = self.cycles);
        let d = Deck::new("divider_sens", &format!("{}_{f_ghz:.2}GHz_{amp_mv:.1}mV{tag}{}", corner.name(), if self.fault_uncrossed { "_fault" } else { "" }), *corner, text);
        d
    }
}

impl SensBench {
    /// Deck: the whole CML chain (k stages), input at `f_ghz`, `amp_mv`
    /// differential peak; the last stage drives a copy of the CML-to-CMOS
    /// interface's coupling load is not included (the counter bench covers it).
    pub fn chain_deck(&self, div: &Divider, corner: &Corner, f_ghz: f64, amp_mv: f64) -> Deck {
        let st = div.stages();
        let k = st.len();
        let ratio = (1u32 << k) as f64;
        let per = 1e-9 / f_ghz;
        let out_cycles = 8.0;
        let t0 = 4.0 * ratio * per;
        let tstop = t0 + out_cycles * ratio * per;
        let a = amp_mv * 1e-3 / 2.0;
        let mut subs = String::new();
        let mut inst = String::new();
        for (i, s) in st.iter().enumerate() {
            let n = i + 1;
            subs += &s.subckt(&format!("cml_s{n}"));
            let (ip, inn) = if i == 0 { ("cp".to_string(), "cn".to_string()) } else { (format!("o{i}p"), format!("o{i}n")) };
            inst += &format!("Ib{n} vdd ib{n} {}u\nX{n} vdd 0 ib{n} {ip} {inn} o{n}p o{n}n{} cml_s{n}\n", s.ibias_ua, if s.replica { " vcm" } else { "" });
        }
        let text = format!(r#"* divider_chain: {k} CML /2 stages, {f_ghz:.3} GHz, {amp_mv:.1} mV diff peak
{hdr}.param vdd={{{vdd}*vscale}}
{subs}Vdd vdd 0 {{vdd}}
{inst}Vcp cp vcm sin(0 {a:e} {f:e})
Vcn cn vcm sin(0 {na:e} {f:e})
.control
tran {ts:e} {tstop:e} 0 {tmax:e}
linearize
let vo = v(o{k}p) - v(o{k}n)
{cl}meas tran vomax max vo from={t0:e} to={tstop:e}
meas tran vomin min vo from={t0:e} to={tstop:e}
meas tran idd avg i(vdd) from={t0:e} to={tstop:e}
let swing = (vomax - vomin)/2
let ncyc = {ncyc}
echo LOBENCH out_edges $&ncr
echo LOBENCH in_cycles $&ncyc
echo LOBENCH lock $&lock
echo LOBENCH out_swing $&swing
echo LOBENCH idd $&idd
.endc
.end
"#,
            hdr = corner.spice_header(false), vdd = st[0].vdd, f = f_ghz * 1e9, na = -a, ts = per / 10.0, tmax = per * self.step_frac,
            cl = crossing_lock("vo", 0.03, t0, f_ghz * 1e9 / ratio), ncyc = out_cycles * 2.0);
        let d = Deck::new("divider_chain", &format!("{}_{f_ghz:.2}GHz_{amp_mv:.1}mV", corner.name()), *corner, text);
        d
    }
}

/// Did the stage divide correctly?  A failed run is an error.
pub fn divides(r: &RunResult) -> Result<bool> {
    let (Some(n), Some(c), Some(l), Some(sw)) = (r.get("out_edges"), r.get("in_cycles"), r.get("lock"), r.get("out_swing")) else {
        bail!("divider_sens run {} failed (deck {}/deck.sp)", r.case, r.dir.display());
    };
    Ok((2.0 * n - c).abs() <= 2.0 && l > 0.9 && sw > 0.1)
}

/// Minimum passing amplitude [mV] per (corner, frequency): the lowest grid
/// amplitude above the highest failing one (f64::INFINITY: fails at the top).
/// Amplitudes: the coarse grid `grid0` (ascending), then `refine` rounds of 3 points.
pub fn min_amplitudes(bench: &SensBench, div: &Divider, pts: &[(Corner, f64)], grid0: &[f64], refine: usize) -> Result<Vec<f64>> {
    // (highest fail, lowest pass above it)
    let mut b: Vec<(f64, f64)> = vec![(0.0, f64::INFINITY); pts.len()];
    for round in 0..=refine {
        let mut decks = vec![];
        let mut who = vec![];
        for (i, (c, f)) in pts.iter().enumerate() {
            let g: Vec<f64> = if round == 0 { grid0.to_vec() } else {
                let (lo, hi) = b[i];
                if lo == 0.0 || !hi.is_finite() { vec![] } else { let r = (hi / lo).powf(0.25); (1..4).map(|j| lo * r.powi(j)).collect() }
            };
            for a in g { decks.push(bench.deck(div, c, *f, a, "")); who.push((i, a)); }
        }
        if decks.is_empty() { break; }
        let res = run_all(&decks);
        let mut seen: Vec<Vec<(f64, bool)>> = vec![vec![]; pts.len()];
        for (r, &(i, a)) in res.iter().zip(&who) { seen[i].push((a, divides(r)?)); }
        for (i, s) in seen.iter().enumerate() {
            for &(a, ok) in s { if !ok { b[i].0 = b[i].0.max(a); } }
            let lo = b[i].0;
            b[i].1 = s.iter().filter(|x| x.1 && x.0 > lo).map(|x| x.0).fold(b[i].1, f64::min);
            if b[i].1 <= lo { b[i].1 = f64::INFINITY; }
            // a pass at the lowest amplitude with no fail: the stage self-oscillates here
        }
    }
    Ok(b.iter().map(|x| if x.0 == 0.0 { grid0[0] } else { x.1 }).collect())
}

/// Assumed VCO differential peak amplitude at the divider input [mV] until
/// the VCO cell reports its own (the brief: 300-400 mV differential).
pub const VCO_SWING_MV: f64 = 300.0;
/// Required margin: division must hold at half the VCO swing.
pub const MARGIN: f64 = 2.0;

pub fn freqs(short: bool) -> Vec<f64> {
    if short { vec![18.75, 27.5] } else { vec![10.0, 14.0, 18.75, 21.0, 23.0, 25.0, 27.5, 30.0, 33.0, 36.0] }
}

/// Sensitivity curve at the ci corners; pass if every frequency in
/// 18.75-27.5 GHz divides at VCO_SWING_MV / MARGIN at every corner.
pub fn signoff(short: bool) -> Result<bool> {
    let div = Divider::default();
    let bench = SensBench::default();
    let corners = ci_corners("divider_sens");
    let fs = freqs(short);
    let pts: Vec<(Corner, f64)> = corners.iter().flat_map(|c| fs.iter().map(move |f| (*c, *f))).collect();
    let need = VCO_SWING_MV / MARGIN;
    // CI: the requirement itself and one point below it (typ and the two extreme ci corners, both
    // band edges; the min-amplitude curve is the long form); long: x2 grid and two refinements
    let grid: Vec<f64> = if short { vec![25.0, need] } else { vec![12.5, 25.0, 50.0, 100.0, 200.0, 400.0, 800.0] };
    let mins = min_amplitudes(&bench, &div, &pts, &grid, if short { 0 } else { 2 })?;
    let mut ok = true;
    println!("  divider_sens: first CML stage {:?}", div.first);
    println!("  {:<24} {:>8} {:>14}  (need <= {need:.0} mV: VCO {VCO_SWING_MV:.0} mV / margin {MARGIN})", "corner", "f GHz", "min amp mVpk");
    let mut text = String::from("corner,f_ghz,min_amp_mv_diff_peak\n");
    for ((c, f), m) in pts.iter().zip(&mins) {
        let inband = (18.75..=27.5).contains(f);
        let pass = !inband || *m <= need;
        ok &= pass;
        let ms = if *m <= grid[0] { format!("<={:.1}", grid[0]) } else if m.is_finite() { format!("{m:.1}") } else { format!(">{:.0}", grid[grid.len() - 1]) };
        println!("  {:<24} {:>8.2} {:>14}  {}", c.name(), f, ms, if !inband { "" } else if pass { "pass" } else { "FAIL" });
        text += &format!("{},{f},{m}\n", c.name());
    }
    crate::sim::write_atomic(&crate::sim::build_root().join("results/divider_sens.csv"), &text)?;
    // current of the first stage at each corner, from an in-band run at the full VCO swing
    let decks: Vec<Deck> = if short { vec![] } else { corners.iter().map(|c| bench.deck(&div, c, 27.5, VCO_SWING_MV, "_idd")).collect() };
    for (r, c) in run_all(&decks).iter().zip(&corners) {
        let idd = r.get("idd").ok_or_else(|| anyhow::anyhow!("idd run failed at {c}"))?;
        let ok1 = divides(r)?;
        ok &= ok1;
        println!("  {:<24} 27.5 GHz at {VCO_SWING_MV:.0} mV: divides {ok1}; supply current (stages 1+2) {:.2} mA", c.name(), -idd * 1e3);
    }
    // the whole /16 chain at both band edges with the required amplitude
    let mut cd = vec![];
    for c in &corners { for f in [18.75, 27.5] { cd.push(bench.chain_deck(&div, c, f, need)); } }
    for r in run_all(&cd) {
        let ok1 = divides(&r)?;
        ok &= ok1;
        println!("  divider_chain {:<40} /{}: divides {ok1}; CML supply current {:.2} mA ({:.1} mW)", r.case, 1 << div.k,
            -r.get("idd").unwrap_or(f64::NAN) * 1e3, -r.get("idd").unwrap_or(f64::NAN) * 1e3 * div.first.vdd * r.corner.supply.scale());
    }
    let _ = CmlStage::default();
    Ok(ok)
}
