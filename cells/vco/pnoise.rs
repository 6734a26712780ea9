//! Phase noise bench (vco_phase_noise).
//!
//! 1. Static case (`vco_core_static`: the pair's bases on a DC source, same bias, no loop gain):
//!    `.noise` with a 1 A AC current source across the tank gives the input-referred noise
//!    current density i_n [A/rtHz] at f0: the tank-equivalent white current noise of the tank
//!    losses, the pair and the tail.
//! 2. Sizing: a `trnoise` current source across the tank with rms NA and sample time NT has a
//!    one-sided density 2 NA^2 NT, so NA = i_n / sqrt(2 NT).
//! 3. Sizing check: the static case in transient with that source only (no device noise in a
//!    transient) gives var(v(tp,tm)); it must match the .noise integral of the same case.
//! 4. The oscillator with the source (scaled by `boost` in power, so the phase walk stands above
//!    the simulator's timing error; the result is divided by `boost`: phase noise in the 1/f^2
//!    region is linear in the noise power) runs `t_run`; the rising zero crossings t_k give the
//!    accumulated jitter variance s^2(m) = var(t_{k+m} - t_k) = c m T, and
//!    L(df) = f0^2 c / df^2 (Demir; Hajimiri), reported at 1 MHz.
use super::bench::{header, TranOpts};
use super::Vco;
use crate::pdk::corners::Corner;
use crate::sim::Deck;

pub struct PnOpts { pub band: u32, pub vtune: f64, pub nt: f64, pub boost: f64, pub t_run: f64, pub t_skip: f64, pub step: f64 }
impl Default for PnOpts {
    fn default() -> Self { PnOpts { band: 8, vtune: 0.6, nt: 0.5e-12, boost: 1000.0, t_run: 12e-9, t_skip: 1e-9, step: 0.2e-12 } }
}

fn static_bench(v: &Vco, c: &Corner, o: &PnOpts) -> String {
    let mut s = format!("* vco static noise case\n{}", header(c));
    s += &v.spiral.lumped().subckt_ct("vco_spiral");
    s += &v.core_subckt_with(true);
    s += &format!("Vdd vdd 0 {{{}*vscale}}\nVb vb 0 {{{}*vscale}}\nIref vdd iref {:e}\nVtn vtune 0 {}\n", v.vdd, v.vdd, v.i_ref, o.vtune);
    let bits: Vec<String> = (0..v.bank_bits).map(|k| format!("b{k}")).collect();
    for k in 0..v.bank_bits {
        s += &format!("Vb{k} b{k} 0 {}\n", if (o.band >> k) & 1 == 1 { format!("{{{}*vscale}}", v.vdd) } else { "0".into() });
    }
    s += &format!("Xvco tp tm vtune {} vb iref vdd 0 vco_core_static\n", bits.join(" "));
    s
}

/// Deck 1+3: .noise of the static case at f0 (input-referred current density), its output
/// noise integral, and the transient variance with the trnoise source sized from it.
/// `f0` comes from the tuning bench; `na` is the trnoise rms (computed by the caller from the
/// first run: i_n / sqrt(2 NT)); with na = 0 only the .noise part runs.
pub fn static_deck(v: &Vco, c: &Corner, o: &PnOpts, f0: f64, na: f64) -> Deck {
    let mut s = static_bench(v, c, o);
    s += "Iin tm tp dc 0 ac 1\n";
    if na > 0.0 { s += &format!("Itrn tm tp dc 0 trnoise({na:e} {nt:e} 0 0)\n", nt = o.nt); }
    s += ".control\n";
    s += &format!("noise v(tp,tm) Iin lin 2 {f0:e} {f1:e}\nlet in0 = noise1.inoise_spectrum[0]\necho LOBENCH in_density $&in0\n", f1 = f0 * 1.001);
    s += "noise v(tp,tm) Iin lin 400 1e9 100e9\nlet vtot = noise4.onoise_total\necho LOBENCH vnoise_noise $&vtot\n";
    if na > 0.0 {
        // transient: only the trnoise source is noisy; variance of v(tp,tm) after 0.2 ns
        s += &format!("tran {st:e} 3e-9 0 {st:e}\nlet vd = v(tp)-v(tm)\nmeas tran vm avg vd from=0.3e-9 to=3e-9\nlet dv = vd - vm\nmeas tran vrms rms dv from=0.3e-9 to=3e-9\necho LOBENCH vnoise_tran $&vrms\n", st = o.nt / 2.0);
    }
    s += ".endc\n.end\n";
    Deck::new("vco_phase_noise", &format!("static_{}", c.name()), *c, s)
}

/// Deck 4: the oscillator with the boosted trnoise source; ngspice prints every rising zero
/// crossing after t_skip as `LOBENCH tc_<k>`; the jitter slope is computed in Rust.
pub fn osc_deck(v: &Vco, c: &Corner, o: &PnOpts, na: f64, ncross: usize) -> Deck {
    let mut s = super::bench::testbench(v, c, o.band, o.vtune, true);
    let nab = na * o.boost.sqrt();
    s += &format!("Itrn tm tp dc 0 trnoise({nab:e} {nt:e} 0 0)\n", nt = o.nt);
    s += ".control\n";
    s += &format!("tran {st:e} {te:e} 0 {st:e}\nlet vd = v(tp)-v(tm)\n", st = o.step, te = o.t_run);
    for k in 0..ncross {
        s += &format!("meas tran tc{k} when vd=0 rise={} td={:e}\necho LOBENCH tc_{k} $&tc{k}\n", k + 1, o.t_skip);
    }
    s += ".endc\n.end\n";
    let _ = TranOpts::default();
    let mut d = Deck::new("vco_phase_noise", &format!("osc_{}", c.name()), *c, s);
    d.timeout = std::time::Duration::from_secs(3600);
    d
}

/// Accumulated-jitter slope c [s] from crossing times: var(t_{k+m} - t_k - m T) against m T,
/// least squares through the origin over m = 1..mmax.
pub fn jitter_slope(tc: &[f64], mmax: usize) -> (f64, f64) {
    let n = tc.len();
    let t = (tc[n - 1] - tc[0]) / (n - 1) as f64;
    // remove a quadratic trend in k (the frequency still drifting as the amplitude settles would
    // otherwise grow as m^2 and read as phase noise)
    let r = detrend2(tc);
    let (mut sxy, mut sxx) = (0.0, 0.0);
    for m in 1..=mmax.min(n / 3) {
        let d: Vec<f64> = (0..n - m).map(|k| r[k + m] - r[k]).collect();
        let mean = d.iter().sum::<f64>() / d.len() as f64;
        let var = d.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / d.len() as f64;
        let x = m as f64 * t;
        sxy += x * var; sxx += x * x;
    }
    (sxy / sxx, 1.0 / t)
}

/// Residuals of a least-squares quadratic in the index.
fn detrend2(y: &[f64]) -> Vec<f64> {
    let n = y.len() as f64;
    let x: Vec<f64> = (0..y.len()).map(|k| k as f64 / n).collect();
    let mut a = [[0.0f64; 4]; 3];
    for (xi, yi) in x.iter().zip(y) {
        let p = [1.0, *xi, xi * xi];
        for r in 0..3 { for c in 0..3 { a[r][c] += p[r] * p[c]; } a[r][3] += p[r] * (yi - y[0]); }
    }
    for i in 0..3 { for r in 0..3 { if r != i { let m = a[r][i] / a[i][i]; for c in 0..4 { a[r][c] -= m * a[i][c]; } } } }
    let co: Vec<f64> = (0..3).map(|i| a[i][3] / a[i][i]).collect();
    x.iter().zip(y).map(|(xi, yi)| (yi - y[0]) - (co[0] + co[1] * xi + co[2] * xi * xi)).collect()
}

/// L(df) in dBc/Hz from the jitter slope c and f0 (1/f^2 region).
pub fn l_dbc(c: f64, f0: f64, df: f64) -> f64 { 10.0 * (f0 * f0 * c / (df * df)).log10() }

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn jitter_slope_of_a_random_walk() {
        // crossings of a clock whose period has iid jitter of variance s2: c = s2 / T
        let (t0, s2): (f64, f64) = (50e-12, 1e-28);
        let mut x: u64 = 12345;
        let mut rnd = || { x ^= x << 13; x ^= x >> 7; x ^= x << 17; (x as f64 / u64::MAX as f64) - 0.5 };
        let mut tc = vec![0.0];
        for _ in 0..4000 { let u = rnd() * (12.0 * s2).sqrt(); tc.push(tc.last().unwrap() + t0 + u); }
        let (c, f0) = jitter_slope(&tc, 20);
        assert!((c / (s2 / t0) - 1.0).abs() < 0.2, "{c} vs {}", s2 / t0);
        assert!((f0 * t0 - 1.0).abs() < 1e-3);
        // a clean clock has no slope (a checker that can fail)
        let clean: Vec<f64> = (0..400).map(|k| k as f64 * t0).collect();
        assert!(jitter_slope(&clean, 20).0.abs() < 1e-35);
        let drift: Vec<f64> = (0..400).map(|k| k as f64 * t0 * (1.0 + 1e-5 * k as f64)).collect();
        assert!(jitter_slope(&drift, 20).0.abs() < 1e-30, "{}", jitter_slope(&drift, 20).0);
        assert!((l_dbc(1e-19, 20e9, 1e6) - (-103.98)).abs() < 0.01); // 4e20 * 1e-19 / 1e12 = 4e-11
    }
}

/// Size, check and measure; returns L(1 MHz) in dBc/Hz at the static case's band/vtune.
pub fn run(v: &Vco, c: &Corner, _short: bool) -> anyhow::Result<f64> {
    let o = PnOpts::default();
    // f0 of the operating point, from a short tuning run
    let to = TranOpts::default();
    let r = crate::sim::run_all(&[super::bench::tuning_deck(v, c, o.band, &[o.vtune], &to, "pn_f0")]);
    let f0 = r[0].get("f_0").ok_or_else(|| anyhow::anyhow!("pn: no f0"))? * super::bench::STEP_CAL;
    // 1. .noise sizing
    let r = crate::sim::run_all(&[static_deck(v, c, &o, f0, 0.0)]);
    let i_n = r[0].get("in_density").ok_or_else(|| anyhow::anyhow!("pn: no in_density"))?;
    let na = i_n / (2.0 * o.nt).sqrt();
    // 3. sizing check: transient variance with the source vs the .noise integral
    let r = crate::sim::run_all(&[static_deck(v, c, &o, f0, na)]);
    let (vn_noise, vn_tran) = (r[0].get("vnoise_noise").unwrap_or(f64::NAN), r[0].get("vnoise_tran").unwrap_or(f64::NAN));
    println!("vco_phase_noise: band {} vtune {} V, f0 {:.3} GHz; tank-equivalent noise {:.2} pA/rtHz -> trnoise rms {:.3} uA at NT {:.2} ps",
        o.band, o.vtune, f0 / 1e9, i_n * 1e12, na * 1e6, o.nt * 1e12);
    println!("  sizing check (static case): rms v(tp,tm) from .noise (1-100 GHz) {:.3} mV, from transient with the sized source {:.3} mV", vn_noise * 1e3, vn_tran * 1e3);
    let ratio = vn_tran / vn_noise;
    if !(0.5..2.0).contains(&ratio) { anyhow::bail!("pn: the trnoise sizing does not reproduce .noise (ratio {ratio:.2})"); }
    // 4. oscillator with the boosted source
    let ncross = ((o.t_run - o.t_skip) * f0 * 0.95) as usize;
    // two boosts: the slope must scale with the injected power (else it is numerical noise)
    let boosts = [o.boost, o.boost * 4.0];
    let decks: Vec<Deck> = boosts.iter().map(|&b| { let mut d = osc_deck(v, c, &PnOpts { boost: b, ..PnOpts::default() }, na, ncross); d.case = format!("osc_x{b:.0}_{}", c.name()); d }).collect();
    let r = crate::sim::run_all(&decks);
    let mut ls = vec![]; let mut cs = vec![];
    for (b, r) in boosts.iter().zip(&r) {
        let tc: Vec<f64> = (0..ncross).map_while(|k| r.get(&format!("tc_{k}"))).collect();
        if tc.len() < 20 { anyhow::bail!("pn: only {} crossings", tc.len()); }
        let (cj, fosc) = jitter_slope(&tc, tc.len() / 4);
        let c_true = cj / b;
        let l = l_dbc(c_true, f0, 1e6);
        println!("  boost {b:.0}x: {} crossings, jitter slope c {:.3e} s -> {:.3e} s unboosted; L(1 MHz) = {:.1} dBc/Hz at {:.2} GHz (crossing rate {:.2} GHz raw)",
            tc.len(), cj, c_true, l, f0 / 1e9, fosc / 1e9);
        ls.push(l); cs.push(cj);
    }
    // c(boost) = c_floor + boost c0: the simulator's own timing noise is the floor; the slope
    // against the injected power is the phase noise of the sized sources
    let c0 = (cs[1] - cs[0]) / (boosts[1] - boosts[0]);
    let floor = cs[0] - boosts[0] * c0;
    let ratio = cs[1] / cs[0];
    println!("  c rises {ratio:.2}x for 4x the noise power; numerical floor {floor:.2e} s; slope c0 = {c0:.3e} s -> L(1 MHz) = {:.1} dBc/Hz",
        l_dbc(c0.max(1e-40), f0, 1e6));
    if !(2.0..8.0).contains(&ratio) { anyhow::bail!("pn: jitter does not scale with the injected noise (x{ratio:.2}): floor-dominated or non-linear"); }
    // reported: the higher boost, floor not subtracted (the floor only adds: conservative)
    println!("  reported L(1 MHz) = {:.1} dBc/Hz (boost {:.0}x run)", ls[1], boosts[1]);
    Ok(ls[1])
}
