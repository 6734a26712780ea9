//! Fixed-seed mismatch Monte Carlo.
//!
//! One sample is one deck, so samples run in parallel and each is reproducible
//! on its own: sample i of base seed s uses ngspice `setseed` with
//! `sample_seed(s, i)`, followed by a `reset` before the first analysis (without
//! that reset the first sample changes from run to run; see toolchain facts).
//! The `*_mismatch` model sections give every instance its own agauss draw.

use super::Deck;
use crate::pdk::corners::Corner;

pub fn sample_seed(base: u64, i: usize) -> u64 {
    // Keep within ngspice's int range; distinct for distinct (base, i) in practice.
    (base.wrapping_mul(100_003) + i as u64 + 1) % 2_000_000_000
}

/// Decks for `n` samples.  `body(i)` gives the circuit (no `.lib` lines) and
/// `control(i)` the analyses and `echo LOBENCH ...` lines; the header
/// (mismatch sections of the corner) and the seeding are added here.
pub fn decks(bench: &str, corner: Corner, base_seed: u64, n: usize,
             body: impl Fn(usize) -> String, control: impl Fn(usize) -> String) -> Vec<Deck> {
    (0..n).map(|i| {
        let seed = sample_seed(base_seed, i);
        let text = format!("* {bench} Monte Carlo sample {i}, seed {seed}\n{}{}\n.control\nsetseed {seed}\nreset\n{}\n.endc\n.end\n",
            corner.spice_header(true), body(i), control(i));
        Deck::new(bench, &format!("mc_{base_seed}_{i:04}"), corner, text)
    }).collect()
}

/// Wilson score interval (95 %) for k passes out of n.
pub fn wilson95(k: usize, n: usize) -> (f64, f64) {
    if n == 0 { return (0.0, 1.0); }
    let z = 1.959964f64;
    let (k, n) = (k as f64, n as f64);
    let p = k / n;
    let d = 1.0 + z * z / n;
    let c = (p + z * z / (2.0 * n)) / d;
    let h = z * ((p * (1.0 - p) / n) + z * z / (4.0 * n * n)).sqrt() / d;
    ((c - h).max(0.0), (c + h).min(1.0))
}

pub fn mean_sigma(x: &[f64]) -> (f64, f64) {
    let n = x.len() as f64;
    let m = x.iter().sum::<f64>() / n;
    let v = x.iter().map(|a| (a - m).powi(2)).sum::<f64>() / (n - 1.0).max(1.0);
    (m, v.sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn wilson_bounds() {
        let (lo, hi) = wilson95(500, 500);
        assert!(lo > 0.99 && hi == 1.0);
        let (lo, hi) = wilson95(50, 100);
        assert!((lo - 0.404).abs() < 0.01 && (hi - 0.596).abs() < 0.01);
    }
    #[test]
    fn seeds_distinct() {
        assert_ne!(sample_seed(1, 0), sample_seed(1, 1));
        assert_ne!(sample_seed(1, 0), sample_seed(2, 0));
    }
}
