//! Fixed-seed mismatch Monte Carlo on an sg13_lv nmos current mirror: the
//! proof that the runner's Monte Carlo repeats for a seed and moves with it.
//!
//! The mirror is 1:1, W/L = 4u/1u in two fingers, fed 100 uA, output held at
//! 0.6 V: the pump's down mirror in miniature.  Pelgrom with the kit's
//! mismatch models predicts sigma(dI/I) of about 1 %; the bench prints the
//! measured sigma beside it.

use crate::pdk::corners::Corner;
use crate::sim::{mc, run_all, RunResult};
use anyhow::{bail, Result};

/// The mirror under test.  Defaults: the pump's down mirror device.
#[derive(Clone, Debug)]
pub struct MirrorMc {
    /// Finger width (um) and length (um) and finger count of both devices.
    pub w: f64,
    pub l: f64,
    pub ng: u32,
    /// Reference current (A) and output voltage (V).
    pub iref: f64,
    pub vout: f64,
}

impl Default for MirrorMc {
    fn default() -> Self { MirrorMc { w: 4.0, l: 1.0, ng: 2, iref: 100e-6, vout: 0.6 } }
}

impl MirrorMc {
    pub fn body(&self) -> String {
        format!("Vdd vdd 0 {{1.2*vscale}}\nIref vdd ref {iref}\nXref ref ref 0 0 sg13_lv_nmos w={w}u l={l}u ng={ng}\n\
Xout out ref 0 0 sg13_lv_nmos w={w}u l={l}u ng={ng}\nVout out 0 {vout}\n",
            iref = self.iref, w = self.w, l = self.l, ng = self.ng, vout = self.vout)
    }

    /// Run `n` samples with base seed `seed`; returns the output current of each (A), in sample order.
    pub fn run(&self, corner: Corner, seed: u64, n: usize) -> Result<Vec<f64>> {
        let decks = mc::decks("mirror_mc", corner, seed, n, |_| self.body(),
            |_| "op\nlet iout = -i(Vout)\necho LOBENCH iout $&iout".to_string());
        let res: Vec<RunResult> = run_all(&decks);
        let mut out = vec![];
        for r in &res {
            match r.get("iout") { Some(x) => out.push(x), None => bail!("mirror_mc {}: {:?}", r.case, r.outcome) }
        }
        Ok(out)
    }
}

/// `lobench mc mirror`: prints the samples' statistics for two seeds.
pub fn report(n: usize) -> Result<()> {
    let m = MirrorMc::default();
    for seed in [1u64, 2] {
        let x = m.run(Corner::TYP, seed, n)?;
        let (mu, s) = mc::mean_sigma(&x);
        println!("mirror_mc seed {seed}: {n} samples, mean {:.3} uA, sigma {:.3} uA ({:.2} %)", mu * 1e6, s * 1e6, 100.0 * s / mu);
    }
    Ok(())
}
