//! Fixed-seed mismatch Monte Carlo of the pump (one sample per deck, in parallel).
//!
//! Each sample runs the whole `cp_mismatch` sweep with the `*_mismatch` model sections;
//! a sample passes when its worst mismatch over 0.3-0.9 V is within 2 % and both
//! currents at 0.6 V are within the spec's pump_current limits (90-110 uA).
//! Yield is passes/samples with a Wilson 95 % interval.

use super::{mismatch_body, mismatch_control, supply, ChargePump, Sweep, I_06};
use crate::pdk::corners::Corner;
use crate::sim::{self, mc as simmc};
use anyhow::{bail, Result};

pub const BASE_SEED: u64 = 20261216;
/// Pass limits of one sample: the spec rows pump_mismatch and pump_current.
pub const MISMATCH_MAX_PCT: f64 = 2.0;
pub const CURRENT_MIN_UA: f64 = 90.0;
pub const CURRENT_MAX_UA: f64 = 110.0;

#[derive(Clone, Debug)]
pub struct Sample { pub seed_index: usize, pub worst_pct: f64, pub signed_06_pct: f64, pub iup_ua: f64, pub idn_ua: f64, pub pass: bool }

#[derive(Clone, Debug)]
pub struct Yield {
    pub corner: Corner,
    pub base_seed: u64,
    pub samples: Vec<Sample>,
    /// Samples that failed to simulate (counted as failures in the yield).
    pub sim_failures: usize,
    pub n: usize,
    pub passes: usize,
    pub yield_frac: f64,
    pub yield_lo: f64,
    pub yield_hi: f64,
    /// Mean and sigma of (Iup - Idn)/Inom at 0.6 V [%].
    pub mean_06_pct: f64,
    pub sigma_06_pct: f64,
    /// Mean and sigma of the worst mismatch over the sweep [%].
    pub mean_worst_pct: f64,
    pub sigma_worst_pct: f64,
}

impl Yield {
    pub fn print(&self) {
        println!("  cp_mc {} base seed {}: {} samples ({} failed to simulate), (Iup-Idn)/Inom at 0.6 V mean {:+.3} % sigma {:.3} %; worst-over-sweep mean {:.3} % sigma {:.3} %",
            self.corner, self.base_seed, self.n, self.sim_failures, self.mean_06_pct, self.sigma_06_pct, self.mean_worst_pct, self.sigma_worst_pct);
        println!("  cp_mc yield {}/{} = {:.1} % (Wilson 95 %: {:.1} .. {:.1} %)",
            self.passes, self.n, 100.0 * self.yield_frac, 100.0 * self.yield_lo, 100.0 * self.yield_hi);
    }
}

/// Decks of `n` samples for the pump `cp` at `corner`.
pub fn decks(cp: &ChargePump, corner: Corner, base_seed: u64, n: usize, bench: &str) -> Vec<sim::Deck> {
    let body = mismatch_body(&cp.subckt("cp"), cp.inom_ua);
    let ctl = mismatch_control(supply(corner));
    simmc::decks(bench, corner, base_seed, n, |_| body.clone(), |_| ctl.clone())
}

pub fn run(cp: &ChargePump, corner: Corner, base_seed: u64, n: usize, bench: &str) -> Result<Yield> {
    if n == 0 { bail!("cp_mc: zero samples"); }
    let res = sim::run_all(&decks(cp, corner, base_seed, n, bench));
    let mut samples = vec![];
    let mut fails = 0;
    for (i, r) in res.iter().enumerate() {
        match Sweep::from_run(r) {
            Ok(s) => {
                let (w, _) = s.worst(cp.inom_ua);
                let (u, d) = (s.iup_ua[I_06], s.idn_ua[I_06]);
                let inl = |x: f64| (CURRENT_MIN_UA..=CURRENT_MAX_UA).contains(&x);
                samples.push(Sample { seed_index: i, worst_pct: w, signed_06_pct: (u - d) / cp.inom_ua * 100.0, iup_ua: u, idn_ua: d,
                    pass: w <= MISMATCH_MAX_PCT && inl(u) && inl(d) });
            }
            Err(_) => fails += 1,
        }
    }
    Ok(summarise(corner, base_seed, samples, fails))
}

pub fn summarise(corner: Corner, base_seed: u64, samples: Vec<Sample>, sim_failures: usize) -> Yield {
    let n = samples.len() + sim_failures;
    let passes = samples.iter().filter(|s| s.pass).count();
    let (lo, hi) = simmc::wilson95(passes, n);
    let s06: Vec<f64> = samples.iter().map(|s| s.signed_06_pct).collect();
    let sw: Vec<f64> = samples.iter().map(|s| s.worst_pct).collect();
    let (m06, sg06) = if s06.is_empty() { (f64::NAN, f64::NAN) } else { simmc::mean_sigma(&s06) };
    let (mw, sgw) = if sw.is_empty() { (f64::NAN, f64::NAN) } else { simmc::mean_sigma(&sw) };
    Yield { corner, base_seed, samples, sim_failures, n, passes, yield_frac: passes as f64 / n as f64, yield_lo: lo, yield_hi: hi,
        mean_06_pct: m06, sigma_06_pct: sg06, mean_worst_pct: mw, sigma_worst_pct: sgw }
}

/// Write the MC summary for the datasheet: build/results/cp_mc.toml.
pub fn save(y: &Yield, name: &str) -> Result<()> {
    let mut t = format!("# pump mismatch Monte Carlo ({}), base seed {}\ncorner = \"{}\"\nsamples = {}\nsim_failures = {}\npasses = {}\nyield = {:.5}\nyield_lo95 = {:.5}\nyield_hi95 = {:.5}\nmean_06_pct = {:.5}\nsigma_06_pct = {:.5}\nmean_worst_pct = {:.5}\nsigma_worst_pct = {:.5}\nworst_pct = [",
        name, y.base_seed, y.corner, y.n, y.sim_failures, y.passes, y.yield_frac, y.yield_lo, y.yield_hi, y.mean_06_pct, y.sigma_06_pct, y.mean_worst_pct, y.sigma_worst_pct);
    t += &y.samples.iter().map(|s| format!("{:.4}", s.worst_pct)).collect::<Vec<_>>().join(", ");
    t += "]\n";
    sim::write_atomic(&crate::spec::results_dir().join(format!("{name}.toml")), &t)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn yield_counts_sim_failures_as_failures() {
        let s = |w: f64| Sample { seed_index: 0, worst_pct: w, signed_06_pct: 0.0, iup_ua: 100.0, idn_ua: 100.0, pass: w <= 2.0 };
        let y = summarise(Corner::TYP, 1, vec![s(1.0), s(3.0), s(0.5)], 1);
        assert_eq!((y.n, y.passes), (4, 2));
        assert!(y.yield_lo < 0.5 && y.yield_hi > 0.5);
    }
    #[test]
    fn mc_decks_seeded_and_distinct() {
        let d = decks(&ChargePump::default(), Corner::TYP, 7, 3, "t");
        assert!(d[0].text.contains("setseed") && d[0].text.contains("mos_tt_mismatch"));
        assert_ne!(d[0].text, d[1].text);
    }
}
