//! Divider: a CML static /16 prescaler (four npn13G2 divide-by-2 stages, 2.5 V)
//! feeding a CML-to-CMOS interface and a programmable 11-bit sg13g2_stdcell
//! counter (1.2 V).  Frequency plan (lead): f_out = 16 * M * 1.5625 MHz,
//! M = 750..1100 and 747..1097; counter input <= 27.5/16 = 1.71875 GHz.
//!
//! Benches:
//! - `divider_sens`: the first CML stage's sensitivity curve (minimum
//!   differential input amplitude for correct division vs input frequency)
//!   at the `ci` corners, and its supply current.
//! - `divider_counter` (see counter.rs): the interface and the counter at
//!   the slow corner.

pub mod cml;
pub mod sens;
pub mod counter;

use crate::pdk::corners::Corner;
use anyhow::Result;
pub use cml::CmlStage;

/// The whole divider's parameters.
#[derive(Clone, Debug)]
pub struct Divider {
    /// First CML stage; later stages are scaled from it.
    pub first: CmlStage,
    /// Current scale per following stage (each runs at half the frequency).
    pub stage_scale: f64,
    /// Minimum tail current of a later stage [uA].
    pub tail_floor_ua: f64,
    /// Number of CML /2 stages (k of the plan: /16).
    pub k: usize,
}

impl Default for Divider {
    fn default() -> Self { Divider { first: CmlStage::default(), stage_scale: 0.5, tail_floor_ua: 60.0, k: 4 } }
}

impl Divider {
    pub fn stages(&self) -> Vec<CmlStage> {
        let mut v = vec![self.first.clone()];
        for _ in 1..self.k { let n = v.last().unwrap().scaled(self.stage_scale, self.tail_floor_ua); v.push(n); }
        v
    }
}

/// Corners of the divider benches: spec/corners.toml if it lists them, else
/// typ and the two HBT extremes chosen in docs/divider-notes.md.
pub fn ci_corners(bench: &str) -> Vec<Corner> {
    crate::spec::corner_set(bench, "ci").unwrap_or_else(|_| {
        ["tt_typ_typ_typ_27_nom", "tt_wcs_wcs_typ_85_lo", "tt_bcs_bcs_typ_m40_hi"]
            .iter().map(|s| Corner::parse(s).unwrap()).collect()
    })
}

/// Run the divider's benches and check them.  Ok(false) on a failed check.
pub fn signoff(short: bool) -> Result<bool> {
    let mut ok = true;
    ok &= sens::signoff(short)?;
    ok &= counter::signoff(short)?;
    println!("divider signoff: {}", if ok { "PASS" } else { "FAIL" });
    Ok(ok)
}
