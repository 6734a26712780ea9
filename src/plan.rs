//! Frequency plan: reference and division ratios that put both sweeps of the
//! frequency extension module (turkmen2018 ch. 3) on the integer-N grid.
//!
//! f_out = 2^k * M * f_ref, with a CML static prescaler 2^k (HBT, fast) and an
//! sg13g2_stdcell counter M (slow).  Every end point must be an integer M for
//! one reference, so 2^k * f_ref must divide the gcd of the end points.  The
//! largest such reference is gcd / 2^k; k is the smallest prescaler that lets
//! the counter's first stage keep up at the slow corner.

/// The two sweeps, in kHz so that all arithmetic is exact integers.
/// RF sweep 18.75-27.5 GHz (x4: 75-110 GHz) and LO sweep 18.675-27.425 GHz: the
/// LO sits 75 MHz lower, which the x4 quadrupler turns into the 300 MHz IF.
pub const SWEEPS_KHZ: [(u64, u64); 2] = [(18_750_000, 27_500_000), (18_675_000, 27_425_000)];

pub fn gcd(a: u64, b: u64) -> u64 { if b == 0 { a } else { gcd(b, a % b) } }

pub fn gcd_all(xs: &[u64]) -> u64 { xs.iter().fold(0, |g, &x| gcd(g, x)) }

pub fn end_points() -> Vec<u64> { SWEEPS_KHZ.iter().flat_map(|&(a, b)| [a, b]).collect() }

/// Smallest k whose counter input at the band top, f_top / 2^k, leaves at least
/// `margin` (fraction) below the counter's measured maximum frequency.
pub fn choose_k(f_top_ghz: f64, counter_fmax_ghz: f64, margin: f64) -> Option<u32> {
    (0..10).find(|&k| f_top_ghz / f64::from(1u32 << k) * (1.0 + margin) <= counter_fmax_ghz)
}

#[derive(Debug, Clone)]
pub struct Plan {
    pub gcd_khz: u64,
    pub k: u32,
    /// Reference in Hz (exact: gcd / 2^k may not be an integer number of kHz).
    pub fref_hz: f64,
    /// Counter ranges (M) per sweep.
    pub m_ranges: Vec<(u64, u64)>,
    pub counter_in_top_ghz: f64,
}

/// The plan for a given k.  Panics never: the end points are integers by construction.
pub fn plan(k: u32) -> Plan {
    let g = gcd_all(&end_points());
    let step = g; // 2^k * f_ref = gcd: one counter step is one gcd on the output
    let m_ranges = SWEEPS_KHZ.iter().map(|&(a, b)| (a / step, b / step)).collect();
    let top = SWEEPS_KHZ.iter().map(|s| s.1).max().unwrap();
    Plan { gcd_khz: g, k, fref_hz: g as f64 * 1e3 / f64::from(1u32 << k), m_ranges,
        counter_in_top_ghz: top as f64 * 1e-6 / f64::from(1u32 << k) }
}

impl Plan {
    /// Every end point rebuilt from 2^k * M * f_ref must equal the end point exactly.
    pub fn check_end_points(&self) -> Vec<(u64, u64, bool)> {
        end_points().iter().map(|&f| {
            let m = f / self.gcd_khz;
            // 2^k * M * fref, in integer kHz: 2^k * M * (gcd/2^k) = M * gcd.
            let rebuilt = (1u64 << self.k) * m * self.gcd_khz / (1u64 << self.k);
            (f, m, f % self.gcd_khz == 0 && rebuilt == f)
        }).collect()
    }
    /// Counter bits needed for the largest M.
    pub fn counter_bits(&self) -> u32 {
        let mmax = self.m_ranges.iter().map(|r| r.1).max().unwrap();
        64 - mmax.leading_zeros()
    }
}

/// Loop parameters used for the bandwidth and lock-time estimate
/// (docs/hand-analysis.md#lock_time gives the reasoning).
pub struct LoopEstimate { pub fc_hz: f64, pub zeta: f64, pub t_lock_us: f64 }

/// Type-II loop: crossover a fraction of f_ref (continuous-time approximation
/// holds below ~fref/10), damping zeta; settling of a frequency step of
/// `err0_ppm` to `tol_ppm`: t = ln(err0 / (tol * sqrt(1-z^2))) / (z wn), with wn = wc / (2 z) for a
/// well-damped loop (wc ~ 2 z wn).
pub fn loop_estimate(fref_hz: f64, fc_over_fref: f64, zeta: f64, err0_ppm: f64, tol_ppm: f64) -> LoopEstimate {
    let fc = fref_hz * fc_over_fref;
    let wn = 2.0 * std::f64::consts::PI * fc / (2.0 * zeta);
    let t = (err0_ppm / (tol_ppm * (1.0 - zeta * zeta).sqrt())).ln() / (zeta * wn);
    LoopEstimate { fc_hz: fc, zeta, t_lock_us: t * 1e6 }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn gcd_of_end_points_is_25_mhz() {
        assert_eq!(gcd(18_750_000, 27_500_000), 1_250_000);
        assert_eq!(gcd_all(&end_points()), 25_000);
    }
    #[test]
    fn plan_k4() {
        let p = plan(4);
        assert_eq!(p.fref_hz, 1.5625e6);
        assert_eq!(p.m_ranges, vec![(750, 1100), (747, 1097)]);
        assert!((p.counter_in_top_ghz - 1.71875).abs() < 1e-12);
        assert_eq!(p.counter_bits(), 11);
        assert!(p.check_end_points().iter().all(|c| c.2));
        // The RF and LO sweeps sit 75 MHz = 3 counter steps apart.
        assert_eq!(p.m_ranges[0].0 - p.m_ranges[1].0, 3);
    }
    #[test]
    fn k_choice_follows_counter_speed() {
        // 27.5 GHz: /8 = 3.44 GHz, /16 = 1.72 GHz, /32 = 0.86 GHz.
        assert_eq!(choose_k(27.5, 2.21, 0.1), Some(4));
        assert_eq!(choose_k(27.5, 3.69, 0.05), Some(3));
        assert_eq!(choose_k(27.5, 1.5, 0.1), Some(5));
    }
    #[test]
    fn off_grid_point_is_caught() {
        // 18.7 GHz is on a 25 MHz grid; 18.7001 GHz is not.
        let p = plan(4);
        assert_eq!(18_700_000 % p.gcd_khz, 0);
        assert_ne!(18_700_100 % p.gcd_khz, 0);
    }
    #[test]
    fn lock_estimate_scales_with_bandwidth() {
        let a = loop_estimate(1.5625e6, 0.1, 0.707, 2000.0, 1.0);
        let b = loop_estimate(1.5625e6, 0.05, 0.707, 2000.0, 1.0);
        assert!((b.t_lock_us / a.t_lock_us - 2.0).abs() < 1e-9);
    }
}

/// Print the plan, with the counter's measured maximum frequency per corner
/// (`(corner name, GHz)`; the slow corner decides k).
pub fn print(counter: &[(String, f64)], slow_corner: &str) -> anyhow::Result<Plan> {
    let eps = end_points();
    let g = gcd_all(&eps);
    println!("Frequency plan (integer-N, f_out = 2^k * M * f_ref)");
    println!("  end points: {}", eps.iter().map(|f| format!("{} MHz", f / 1000)).collect::<Vec<_>>().join(", "));
    println!("  gcd of end points = {} MHz  (gcd(18750,27500) = 1250; gcd(1250,18675) = 25; gcd(25,27425) = 25)", g / 1000);
    let top = eps.iter().copied().max().unwrap() as f64 * 1e-6;
    println!("  counter first stage (sg13g2_dfrbp_1 as T flip-flop), measured maximum input frequency:");
    for (c, f) in counter { println!("    {c:<24} {f:.3} GHz"); }
    let slow = counter.iter().find(|(c, _)| c == slow_corner).map(|x| x.1)
        .ok_or_else(|| anyhow::anyhow!("no counter-speed figure at the slow corner {slow_corner}"))?;
    println!("  band top / 2^k against the slow-corner figure {slow:.3} GHz ({slow_corner}):");
    for k in 2..=6u32 {
        let fin = top / f64::from(1u32 << k);
        println!("    k={k}  /{:<3} {fin:6.3} GHz  margin {:+6.1} %  f_ref = {:.6} MHz", 1u32 << k,
            100.0 * (slow / fin - 1.0), g as f64 / 1e3 / f64::from(1u32 << k));
    }
    let k = choose_k(top, slow, 0.10).ok_or_else(|| anyhow::anyhow!("no k gives 10 % margin"))?;
    let p = plan(k);
    println!("  chosen k = {k} (smallest with >= 10 % margin at the slow corner; a larger k only lowers f_ref)");
    println!("  f_ref = {} MHz / 2^{k} = {} MHz", g / 1000, p.fref_hz / 1e6);
    for ((a, b), (ma, mb)) in SWEEPS_KHZ.iter().zip(&p.m_ranges) {
        println!("  sweep {:.3}-{:.3} GHz: M = {ma}..{mb} (N = 2^k*M = {}..{})", *a as f64 * 1e-6, *b as f64 * 1e-6,
            (1u64 << k) * ma, (1u64 << k) * mb);
    }
    println!("  counter: {} bits; input at band top = {:.3} GHz / {} = {:.5} GHz", p.counter_bits(), top, 1u32 << k, p.counter_in_top_ghz);
    for (f, m, ok) in p.check_end_points() {
        println!("  check {:>7.3} GHz = {} x {m} x {} MHz = {:.3} GHz  {}", f as f64 * 1e-6, 1u32 << k, p.fref_hz / 1e6,
            (1u64 << k) as f64 * m as f64 * p.fref_hz * 1e-9, if ok { "on grid" } else { "OFF GRID" });
    }
    let est = loop_estimate(p.fref_hz, LOOP_FC_OVER_FREF, LOOP_ZETA, LOCK_ERR0_PPM, LOCK_TOL_PPM);
    println!("  loop: f_ref/10 = {:.0} kHz would be the continuous-time limit; the hand analysis takes {:.1} kHz (f_ref/{:.0}), zeta {}", p.fref_hz / 1e4, est.fc_hz / 1e3, 1.0 / LOOP_FC_OVER_FREF, est.zeta);
    println!("  lock estimate from {LOCK_ERR0_PPM} ppm (band chosen) to {LOCK_TOL_PPM} ppm: {:.1} us (second-order formula; the sampled model of docs/hand-analysis.md#lock_time gives 49-54 us)", est.t_lock_us);
    if !p.check_end_points().iter().all(|c| c.2) { anyhow::bail!("an end point is off the grid"); }
    Ok(p)
}

/// Loop choices for the estimate; docs/hand-analysis.md#lock_time argues them.
/// 47.6 kHz crossover at 1.5625 MHz (the KVCO/N spread and the spur budget set it, not f_ref/10).
pub const LOOP_FC_OVER_FREF: f64 = 0.0305;
/// About 50 degrees of phase margin.
pub const LOOP_ZETA: f64 = 0.5;
/// Start: band chosen, half a band step off (0.3 %).
pub const LOCK_ERR0_PPM: f64 = 3000.0;
pub const LOCK_TOL_PPM: f64 = 10.0;
