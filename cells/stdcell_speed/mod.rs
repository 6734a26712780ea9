//! Stdcell counting speed: the maximum input frequency of the programmable
//! counter's FIRST stage, an `sg13g2_dfrbp_1` wired as a T flip-flop
//! (Q_N -> D), loaded as in the counter (its Q_N drives its own D and the
//! clock pin of the next flop, plus an estimated routing capacitance).
//!
//! Why this bench exists: the CML prescaler ratio 2^k of the frequency plan
//! is chosen so that band top / 2^k stays below this figure at the slow
//! corner (mos ss, 85 C, VDD -10 %); `lobench plan` compares the two.
//!
//! Method: one deck per (corner, input frequency), all run in parallel.  A
//! deck counts clock rising edges and Q rising edges (with hysteresis at
//! 35/65 % of VDD) over a window after start-up; the stage divides correctly
//! when 2 * Q edges equals the clock edges (+-1 for window alignment) and Q
//! swings over 10-90 % of VDD in the window.  The frequency grid is refined
//! geometrically in three rounds between the highest pass and the lowest fail.

use crate::pdk::corners::Corner;
use crate::sim::{run_all, Deck, RunResult};
use anyhow::{bail, Result};

/// Bench parameters; defaults documented per field.
#[derive(Clone, Debug)]
pub struct SpeedBench {
    /// Clock edges counted after start-up.  24 edges = 12 Q periods: enough
    /// to catch a missed toggle, short enough for the CI budget.
    pub cycles: usize,
    /// Cycles skipped at the start (the flop's first state is arbitrary).
    pub settle: usize,
    /// Ideal clock rise/fall time [ps] (20 ps: the toolchain-facts convention;
    /// the CML-to-CMOS interface is checked separately in the divider).
    pub edge_ps: f64,
    /// Routing capacitance on Q_N [fF]: an estimate for a short net next
    /// to the next flop (facts: 2 fF per net costs 5-8 % of speed).
    pub wire_ff: f64,
    /// Max time step [ps] (facts: stdcell timing at 5 ps steps).
    pub max_step_ps: f64,
}

impl Default for SpeedBench {
    fn default() -> Self { SpeedBench { cycles: 24, settle: 2, edge_ps: 20.0, wire_ff: 2.0, max_step_ps: 5.0 } }
}

/// The slow corner of the plan: mos ss, 85 C, VDD -10 %.
pub fn slow_corner() -> Corner { Corner::parse("ss_typ_typ_typ_85_lo").expect("corner name") }

/// ngspice control lines that count rising edges of `sig` with hysteresis
/// (lo/hi fractions of VDD) after time `t0`, into variable `var`.
pub fn count_edges(sig: &str, var: &str, t0: f64) -> String {
    format!(r#"let s_ = {sig}
let tt_ = time
let n_ = length(s_)
let {var} = 0
let hi_ = 1
let k_ = 0
while k_ < n_
  if tt_[k_] > {t0:e}
    if hi_ = 0
      if s_[k_] > 0.65*vd_
        let hi_ = 1
        let {var} = {var} + 1
      end
    else
      if s_[k_] < 0.35*vd_
        let hi_ = 0
      end
    end
  else
    let hi_ = s_[k_] > 0.5*vd_
  end
  let k_ = k_ + 1
end
"#)
}

impl SpeedBench {
    /// The deck for one corner and input frequency [GHz].
    pub fn deck(&self, corner: &Corner, f_ghz: f64) -> Deck {
        let per = 1e-9 / f_ghz;
        let t0 = (self.settle as f64 + 0.25) * per;
        let tstop = t0 + self.cycles as f64 * per;
        let e = self.edge_ps * 1e-12;
        let text = format!(r#"* stdcell_speed: sg13g2_dfrbp_1 as T flip-flop (counter first stage), {f_ghz:.4} GHz input
{hdr}.include sg13g2_stdcell.spice
.param vdd={{1.2*vscale}}
Vdd vdd 0 {{vdd}}
* ideal clock, first rising edge at half a period
Vclk clk 0 pulse(0 {{vdd}} {half:e} {e:e} {e:e} {hw:e} {per:e})
* DUT: Q_N -> D (toggle), reset inactive
Xdut q qn clk qn vdd vdd 0 sg13g2_dfrbp_1
* load as in the ripple counter: the next stage's clock pin (itself toggling) + routing
Xnext q2 qn2 qn qn2 vdd vdd 0 sg13g2_dfrbp_1
Cwire qn 0 {wire:e}
.control
tran 5p {tstop:e} 0 {step:e}
let vd_ = v(vdd)[0]
{cc}{cq}meas tran qmax max v(q) from={t0:e} to={tstop:e}
meas tran qmin min v(q) from={t0:e} to={tstop:e}
let qswing = (qmax - qmin)/vd_
echo LOBENCH clk_edges $&nclk
echo LOBENCH q_edges $&nq
echo LOBENCH q_swing $&qswing
.endc
.end
"#,
            hdr = corner.spice_header(false), half = per / 2.0, hw = per / 2.0 - e, wire = self.wire_ff * 1e-15,
            step = self.max_step_ps * 1e-12, cc = count_edges("v(clk)", "nclk", t0), cq = count_edges("v(q)", "nq", t0));
        let d = Deck::new("stdcell_speed", &format!("{}_{:.4}GHz", corner.name(), f_ghz), *corner, text);
        d
    }
}

/// Did the stage divide correctly in this run?  A failed run is an error, not a "no".
pub fn divides(r: &RunResult) -> Result<bool> {
    let (Some(nc), Some(nq), Some(sw)) = (r.get("clk_edges"), r.get("q_edges"), r.get("q_swing")) else {
        bail!("stdcell_speed run {} failed (deck {}/deck.sp)", r.case, r.dir.display());
    };
    if nc < 4.0 { bail!("run {}: only {nc} clock edges counted; the bench is broken", r.case); }
    Ok((2.0 * nq - nc).abs() <= 1.0 && sw > 0.8)
}

/// Highest passing frequency [GHz] per corner by parallel grid refinement.
pub fn max_freqs(bench: &SpeedBench, corners: &[Corner], short: bool) -> Result<Vec<(Corner, f64)>> {
    // (lo = highest known pass, hi = lowest known fail) per corner
    let mut bounds: Vec<(f64, f64)> = vec![(0.0, f64::INFINITY); corners.len()];
    // Coarse grid (ratio 1.37), then rounds of 3 points between pass and fail
    // (ratio ^1/4 each: 8 %, then 2 %).  If a corner has no pass (or no fail)
    // yet, the grid is extended downwards (upwards) instead.
    let first: Vec<f64> = vec![1.6, 2.2, 3.0, 4.1, 5.6];
    let step = 1.37f64;
    let rounds = if short { 2 } else { 3 };
    let mut round = 0;
    let mut extra = 0;
    while round <= rounds {
        let mut decks = vec![];
        let mut who = vec![];
        for (i, c) in corners.iter().enumerate() {
            let (lo, hi) = bounds[i];
            let grid: Vec<f64> = if round == 0 && extra == 0 { first.clone() }
                else if lo == 0.0 { (1..=3).map(|j| hi / step.powi(j)).collect() }
                else if !hi.is_finite() { (1..=3).map(|j| lo * step.powi(j)).collect() }
                else if round == 0 { vec![] }
                else { let r = (hi / lo).powf(1.0 / 4.0); (1..4).map(|j| lo * r.powi(j)).collect() };
            if grid.iter().any(|&f| !(0.05..=40.0).contains(&f)) { bail!("{c}: no pass/fail boundary between 0.05 and 40 GHz"); }
            for f in grid { decks.push(bench.deck(c, f)); who.push((i, f)); }
        }
        if decks.is_empty() { round += 1; continue; }
        let res = run_all(&decks);
        let mut passes: Vec<Vec<(f64, bool)>> = vec![vec![]; corners.len()];
        for (r, &(i, f)) in res.iter().zip(&who) { passes[i].push((f, divides(r)?)); }
        for (i, p) in passes.iter_mut().enumerate() {
            p.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
            // monotone assumption: the first failure bounds the answer; a pass above it is reported.
            if let Some(&(ff, _)) = p.iter().find(|x| !x.1) {
                if p.iter().any(|x| x.1 && x.0 > ff) {
                    eprintln!("  note: {}: passes again above a failure at {ff:.3} GHz (non-monotone); taking the first failure", corners[i]);
                }
                bounds[i].1 = bounds[i].1.min(ff);
            }
            for &(f, ok) in p.iter() { if ok && f < bounds[i].1 { bounds[i].0 = bounds[i].0.max(f); } }
        }
        if bounds.iter().any(|b| b.0 == 0.0 || !b.1.is_finite()) { extra += 1; if extra > 4 { bail!("no boundary found"); } }
        else { round += 1; }
    }
    Ok(corners.iter().zip(&bounds).map(|(c, b)| (*c, b.0)).collect())
}

/// Maximum input frequency [GHz] of the counter's first stage at one corner.
pub fn max_freq(corner: &Corner) -> Result<f64> {
    Ok(max_freqs(&SpeedBench::default(), &[*corner], false)?[0].1)
}

/// Typ and the slow corner (for `lobench plan`), in GHz.  `short` (CI) refines one round less
/// and runs the slow corner only: the choice of k rests on the slow-corner figure alone, and
/// typ was half of the CI stage's cost for a figure the plan only prints.
pub fn run(short: bool) -> Result<Vec<(Corner, f64)>> {
    let cs = if short { vec![slow_corner()] } else { vec![Corner::TYP, slow_corner()] };
    let res = max_freqs(&SpeedBench::default(), &cs, short)?;
    for (c, f) in &res { println!("  stdcell_speed  {c:<24} dfrbp_1 T-flop max input {f:.3} GHz"); }
    Ok(res)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn deck_has_dut_and_counts() {
        let d = SpeedBench::default().deck(&slow_corner(), 2.0);
        assert!(d.text.contains("sg13g2_dfrbp_1") && d.text.contains("mos_ss") && d.text.contains(".temp 85"));
        assert!(d.text.contains("LOBENCH q_edges") && d.text.contains("vscale=0.9"));
    }
}
