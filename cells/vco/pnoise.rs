//! Phase noise bench (vco_phase_noise).
//!
//! 1. Static case (`vco_core_static`: the pair's bases on a DC source, same bias, no loop gain):
//!    `.noise` with a 1 A AC current source across the tank gives the input-referred noise
//!    current density i_n [A/rtHz] at f0: the tank-equivalent white current noise of the tank
//!    losses, the pair and the tail.
//! 2. Sizing: a white-noise current source across the tank with rms NA and sample time NT
//!    (iid Gaussian samples every NT, linearly interpolated: what ngspice's `trnoise(NA NT 0 0)`
//!    draws) has a one-sided density 2 NA^2 NT, so NA = i_n / sqrt(2 NT).
//!    **Seeding**: ngspice 45's trnoise cannot be seeded: `setseed N` + `reset`, `.option seed=N`,
//!    `set rndseed=N` in .spiceinit and `setseed` before `source` all gave different results on
//!    repeated runs of the same deck (measured; its Gaussian pool is filled at start-up). So the
//!    same samples are drawn here from a seeded generator (`noise_samples`) and fed through an
//!    XSPICE filesource current source: the deck text, and so the result, is a function of the seed only.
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

/// NT 2 ps: white to well above 3 f0 (the sample-and-interpolate spectrum is sinc^4(f NT):
/// -0.1 dB at 21 GHz, -0.4 dB at 63 GHz); at 0.5 ps the forced time points made an 8 ns
/// oscillator run cost about 11 CPU-minutes.
pub struct PnOpts { pub band: u32, pub vtune: f64, pub nt: f64, pub boost: f64, pub t_run: f64, pub t_skip: f64, pub step: f64,
    /// Noise seeds of the oscillator runs; L is the mean of their estimates.
    pub seeds: Vec<u64> }
impl Default for PnOpts {
    fn default() -> Self { PnOpts { band: 8, vtune: 0.6, nt: 2e-12, boost: 4000.0, t_run: 8e-9, t_skip: 1e-9, step: 0.2e-12, seeds: vec![1, 2, 3] } }
}

/// `n` iid N(0, 1) samples from seed `seed` (splitmix64 + Box-Muller; no dependency, stable
/// across platforms).
pub fn noise_samples(seed: u64, n: usize) -> Vec<f64> {
    let mut x = seed.wrapping_mul(0x9E37_79B9_7F4A_7C15) ^ 0xD1B5_4A32_D192_ED03;
    let mut next = || { x = x.wrapping_add(0x9E37_79B9_7F4A_7C15); let mut z = x;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9); z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        ((z ^ (z >> 31)) >> 11) as f64 / (1u64 << 53) as f64 };
    let mut out = Vec::with_capacity(n + 1);
    while out.len() < n {
        let (u1, u2) = (next().max(1e-300), next());
        let r = (-2.0 * u1.ln()).sqrt();
        out.push(r * (2.0 * std::f64::consts::PI * u2).cos());
        out.push(r * (2.0 * std::f64::consts::PI * u2).sin());
    }
    out.truncate(n);
    out
}

/// A seeded white-noise current source `name` from `a` to `b` (rms `na`, sample time `nt`,
/// up to `t_end`): an XSPICE `filesource` that interpolates linearly through the samples, i.e.
/// trnoise(na nt 0 0) with a known seed (a bench stimulus). Returns the deck lines and the
/// sample file (name, text) to write beside the deck. (An inline PWL of 24000 samples cost 9 s
/// CPU on a bare RC against 0.3 s for the filesource: the PWL is searched from its start.)
pub fn noise_source(name: &str, a: &str, b: &str, na: f64, nt: f64, t_end: f64, seed: u64) -> (String, (String, String)) {
    let n = (t_end / nt).ceil() as usize + 2;
    let xs = noise_samples(seed, n);
    let file = format!("noise_{name}_s{seed}.txt");
    let mut t = String::with_capacity(n * 26);
    for (k, x) in xs.iter().enumerate() { t += &format!("{:.5e} {:.6e}\n", k as f64 * nt, x); }
    let s = format!("* seeded white noise (seed {seed}, rms {na:e} A, NT {nt:e} s)\nA{name} [%id({b} {a})] m_{name}\n\
.model m_{name} filesource (file=\"{file}\" amploffset=[0] amplscale=[{na:e}] timeoffset=0 timescale=1 timerelative=false amplstep=false)\n");
    (s, (file, t))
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
    let mut files = vec![];
    if na > 0.0 { let (l, f) = noise_source("trn", "tm", "tp", na, o.nt, 6.1e-9, o.seeds[0]); s += &l; files.push(f); }
    s += ".control\n";
    s += &format!("noise v(tp,tm) Iin lin 2 {f0:e} {f1:e}\nlet in0 = noise1.inoise_spectrum[0]\necho LOBENCH in_density $&in0\n", f1 = f0 * 1.001);
    s += "noise v(tp,tm) Iin lin 400 1e9 100e9\nlet vtot = noise4.onoise_total\necho LOBENCH vnoise_noise $&vtot\n";
    if na > 0.0 {
        // transient: only the trnoise source is noisy; variance of v(tp,tm) after 0.2 ns
        s += &format!("tran {st:e} 6e-9 0 {st:e}\nlet vd = v(tp)-v(tm)\nmeas tran vm avg vd from=0.3e-9 to=6e-9\nlet dv = vd - vm\nmeas tran vrms rms dv from=0.3e-9 to=6e-9\necho LOBENCH vnoise_tran $&vrms\n", st = o.nt / 2.0);
    }
    s += ".endc\n.end\n";
    let mut d = Deck::new("vco_phase_noise", &format!("static_{}", c.name()), *c, s);
    d.files = files;
    d
}

/// Deck 4: the oscillator with the boosted seeded noise source; ngspice prints every rising zero
/// crossing after t_skip as `LOBENCH tc_<k>`; the jitter slope is computed in Rust.
pub fn osc_deck(v: &Vco, c: &Corner, o: &PnOpts, na: f64, ncross: usize, seed: u64) -> Deck {
    let mut s = super::bench::testbench(v, c, o.band, o.vtune, true);
    let nab = na * o.boost.sqrt();
    let (l, f) = noise_source("trn", "tm", "tp", nab, o.nt, o.t_run, seed);
    s += &l;
    s += ".control\n";
    s += &format!("tran {st:e} {te:e} 0 {st:e}\nlet vd = v(tp)-v(tm)\n", st = o.step, te = o.t_run);
    for k in 0..ncross {
        s += &format!("meas tran tc{k} when vd=0 rise={} td={:e}\necho LOBENCH tc_{k} $&tc{k}\n", k + 1, o.t_skip);
    }
    s += ".endc\n.end\n";
    let _ = TranOpts::default();
    let mut d = Deck::new("vco_phase_noise", &format!("osc_{}", c.name()), *c, s);
    d.files = vec![f];
    d
}

/// Lags used by the slope fit (see `jitter_slope`).
pub const MFIT: usize = 4;

/// Accumulated-jitter slope c [s] from crossing times: s^2(m) = var(t_{k+m} - t_k) (after a
/// quadratic trend is removed) against m T, a least-squares line WITH an intercept over
/// m = 1..mmax. The intercept takes white (non-accumulating) timing error of the crossings,
/// e.g. the simulator's interpolation of the zero crossing; the slope is the phase walk.
/// Short lags keep the estimate's scatter small: with a fit up to n/4 the estimate from ~200
/// crossings scattered by tens of % (the old check's 0.64x-8.4x); `estimator_scatter` gives
/// it for this fit.
pub fn jitter_slope(tc: &[f64], mmax: usize) -> (f64, f64) {
    let n = tc.len();
    let t = (tc[n - 1] - tc[0]) / (n - 1) as f64;
    // remove a quadratic trend in k (the frequency still drifting as the amplitude settles would
    // otherwise grow as m^2 and read as phase noise)
    let r = detrend2(tc);
    let mut pts = vec![];
    for m in 1..=mmax.min(n / 3) {
        let d: Vec<f64> = (0..n - m).map(|k| r[k + m] - r[k]).collect();
        let mean = d.iter().sum::<f64>() / d.len() as f64;
        let var = d.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / d.len() as f64;
        pts.push((m as f64 * t, var));
    }
    let k = pts.len() as f64;
    let (mx, my) = (pts.iter().map(|p| p.0).sum::<f64>() / k, pts.iter().map(|p| p.1).sum::<f64>() / k);
    let (sxy, sxx) = pts.iter().fold((0.0, 0.0), |(a, b), p| (a + (p.0 - mx) * (p.1 - my), b + (p.0 - mx).powi(2)));
    (sxy / sxx, 1.0 / t)
}

/// Synthetic crossings: `n` periods `t0` of a random walk with period-jitter variance `s2`, plus
/// white timing error of variance `w2` on each crossing (seeded).
pub fn synthetic_crossings(n: usize, t0: f64, s2: f64, w2: f64, seed: u64) -> Vec<f64> {
    let g = noise_samples(seed, 2 * n + 2);
    let mut walk = 0.0;
    (0..=n).map(|k| { if k > 0 { walk += t0 + s2.sqrt() * g[2 * k]; } walk + w2.sqrt() * g[2 * k + 1] }).collect()
}

/// Mean (relative to the true slope: the bias of the quadratic detrend) and relative standard
/// deviation of `jitter_slope` (fit up to MFIT) for `n` crossings, from 400 synthetic random
/// walks (white timing error of `w_ratio` x the period-jitter variance added).
/// Measured (400 walks of 150 crossings): fit m=1..2 std 20/37/124 % for w_ratio 0/1/5,
/// m=1..4 22/26/50 %, m=1..16 37/37/39 % with a -22 % bias; m=1..4 is used (bias -5 %).
pub fn estimator_scatter(n: usize, w_ratio: f64) -> (f64, f64) {
    let (t0, s2) = (50e-12, 1e-28);
    let est: Vec<f64> = (0..400).map(|i| jitter_slope(&synthetic_crossings(n, t0, s2, w_ratio * s2, 1000 + i), MFIT).0 / (s2 / t0)).collect();
    let m = est.iter().sum::<f64>() / est.len() as f64;
    (m, (est.iter().map(|x| (x - m).powi(2)).sum::<f64>() / (est.len() - 1) as f64).sqrt() / m)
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

/// The boost check: slopes of the same samples at 4x and 1x the noise power must differ 3-5x.
pub fn boost_ratio_ok(ratio: f64) -> bool { (3.0..5.0).contains(&ratio) }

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
        let (c, f0) = jitter_slope(&tc, MFIT);
        assert!((c / (s2 / t0) - 1.0).abs() < 0.2, "{c} vs {}", s2 / t0);
        // white timing error on the crossings goes into the intercept, not the slope
        let noisy = synthetic_crossings(4000, t0, s2, 3.0 * s2, 7);
        let c2 = jitter_slope(&noisy, MFIT).0;
        assert!((c2 / (s2 / t0) - 1.0).abs() < 0.2, "{c2} vs {}", s2 / t0);
        // without a phase walk only white error: no slope (a checker that can fail)
        let white = synthetic_crossings(4000, t0, 0.0, 3.0 * s2, 7);
        assert!(jitter_slope(&white, MFIT).0.abs() < 0.1 * s2 / t0);
        assert!((f0 * t0 - 1.0).abs() < 1e-3);
        // a clean clock has no slope (a checker that can fail)
        let clean: Vec<f64> = (0..400).map(|k| k as f64 * t0).collect();
        assert!(jitter_slope(&clean, 20).0.abs() < 1e-35);
        let drift: Vec<f64> = (0..400).map(|k| k as f64 * t0 * (1.0 + 1e-5 * k as f64)).collect();
        assert!(jitter_slope(&drift, 20).0.abs() < 1e-30, "{}", jitter_slope(&drift, 20).0);
        assert!((l_dbc(1e-19, 20e9, 1e6) - (-103.98)).abs() < 0.01); // 4e20 * 1e-19 / 1e12 = 4e-11
    }
    #[test]
    fn seeded_noise_repeats_and_has_its_rms() {
        let a = noise_source("n", "a", "b", 1e-3, 0.5e-12, 1e-9, 5);
        assert_eq!(a, noise_source("n", "a", "b", 1e-3, 0.5e-12, 1e-9, 5));
        assert_ne!(a.1 .1, noise_source("n", "a", "b", 1e-3, 0.5e-12, 1e-9, 6).1 .1);
        let x = noise_samples(9, 100_000);
        let m = x.iter().sum::<f64>() / x.len() as f64;
        let v = x.iter().map(|y| (y - m).powi(2)).sum::<f64>() / x.len() as f64;
        assert!(m.abs() < 0.01 && (v - 1.0).abs() < 0.02, "{m} {v}");
        // neighbouring samples uncorrelated (white)
        let r1 = x.windows(2).map(|w| w[0] * w[1]).sum::<f64>() / x.len() as f64;
        assert!(r1.abs() < 0.01, "{r1}");
    }
    #[test]
    fn boost_check_catches_a_floor() {
        // same samples scaled 2x in amplitude: a phase walk scales 4x and passes
        let (t0, s2, w2) = (50e-12, 1e-28, 1e-28);
        let g = noise_samples(11, 302);
        let walk = |amp2: f64, floor2: f64| -> Vec<f64> { let mut x = 0.0; (0..150).map(|k| { x += t0 + (amp2 * s2).sqrt() * g[2 * k]; x + floor2.sqrt() * g[2 * k + 1] }).collect() };
        let r = jitter_slope(&walk(4.0, w2), MFIT).0 / jitter_slope(&walk(1.0, w2), MFIT).0;
        assert!(boost_ratio_ok(r), "{r}");
        // planted fault: a numerical floor that accumulates (a walk that does not scale) dominates
        let floor = |amp2: f64| -> Vec<f64> { let h = noise_samples(12, 151); let mut x = 0.0;
            (0..150).map(|k| { x += t0 + (amp2 * s2).sqrt() * g[2 * k] + (20.0 * s2).sqrt() * h[k]; x }).collect() };
        let r = jitter_slope(&floor(4.0), MFIT).0 / jitter_slope(&floor(1.0), MFIT).0;
        assert!(!boost_ratio_ok(r), "{r}");
    }
    #[test]
    fn estimator_scatter_is_small() {
        // 3 seeds x ~150 crossings (the short form): print the per-run relative scatter
        let (b, s) = estimator_scatter(150, 1.0);
        println!("jitter_slope mean/true {b:.3}, relative std {s:.3}: 150 crossings, fit m=1..{MFIT}");
        assert!(s < 0.35 && (b - 1.0).abs() < 0.1, "{b} {s}");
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
    // 4. oscillator with the boosted source: every seed at `boost`, and the first seed also at
    // boost/4 with the same samples scaled (common random numbers): the slope must scale 4x with
    // the injected power, else it is the simulator's floor or a non-linearity
    let ncross = ((o.t_run - o.t_skip) * f0 * 0.95) as usize;
    let mut runs: Vec<(f64, u64)> = o.seeds.iter().map(|&sd| (o.boost, sd)).collect();
    runs.push((o.boost / 4.0, o.seeds[0]));
    let decks: Vec<Deck> = runs.iter().map(|&(b, sd)| {
        let mut d = osc_deck(v, c, &PnOpts { boost: b, ..PnOpts::default() }, na, ncross, sd);
        d.case = format!("osc_x{b:.0}_s{sd}_{}", c.name()); d }).collect();
    let t0 = std::time::Instant::now();
    let r = crate::sim::run_all(&decks);
    let mut tcs = vec![];
    for ((b, sd), r) in runs.iter().zip(&r) {
        let tc: Vec<f64> = (0..ncross).map_while(|k| r.get(&format!("tc_{k}"))).collect();
        println!("  boost {b:.0}x seed {sd}: {} crossings ({:.0} s)", tc.len(), r.seconds);
        tcs.push(tc);
    }
    let l = estimate(&o, f0, &runs, &tcs)?;
    println!("  oscillator runs: {:.0} s wall", t0.elapsed().as_secs_f64());
    Ok(l)
}

/// Crossing times of `ncross` crossings from a finished oscillator deck's log (dev aid).
pub fn crossings_from_log(log: &str) -> Vec<f64> {
    let mut v: Vec<(usize, f64)> = log.lines().filter_map(|l| { let r = l.trim().strip_prefix("LOBENCH tc_")?; let mut it = r.split_whitespace();
        Some((it.next()?.parse().ok()?, it.next()?.parse().ok()?)) }).collect();
    v.sort_by_key(|x| x.0);
    v.into_iter().enumerate().map_while(|(i, (k, t))| if i == k { Some(t) } else { None }).collect()
}

/// Jitter slopes of the runs (`runs[i]` = (boost, seed), crossing times `tcs[i]`; the seeds of
/// `o` at `o.boost` first, then the first seed at boost/4) -> L(1 MHz), with the boost check.
pub fn estimate(o: &PnOpts, f0: f64, runs: &[(f64, u64)], tcs: &[Vec<f64>]) -> anyhow::Result<f64> {
    let mut cs = vec![];
    let mut nmin = usize::MAX;
    for ((b, sd), tc) in runs.iter().zip(tcs) {
        if tc.len() < 50 { anyhow::bail!("pn: only {} crossings (boost {b}, seed {sd})", tc.len()); }
        nmin = nmin.min(tc.len());
        let (cj, fosc) = jitter_slope(tc, MFIT);
        println!("  boost {b:.0}x seed {sd}: {} crossings, jitter slope c {:.3e} s -> L(1 MHz) = {:.2} dBc/Hz (crossing rate {:.2} GHz raw)",
            tc.len(), cj, l_dbc((cj / b).max(1e-40), f0, 1e6), fosc / 1e9);
        cs.push(cj / b);
    }
    let k = o.seeds.len();
    let main = &cs[..k];
    // the estimator's bias and scatter per run, from synthetic walks of the same length
    let (bias, model_rel) = estimator_scatter(nmin, 1.0);
    let mean = main.iter().sum::<f64>() / k as f64 / bias;
    let sd = if k > 1 { (main.iter().map(|x| (x / bias - mean).powi(2)).sum::<f64>() / (k - 1) as f64).sqrt() } else { f64::NAN };
    let sem = sd / (k as f64).sqrt() / mean; // relative
    let model_sem = model_rel / (k as f64).sqrt();
    let l = l_dbc(mean, f0, 1e6);
    println!("  {k} seeds: c = {:.3e} s, seed-to-seed std {:.0} % (synthetic-walk estimator std per run {:.0} %, bias {:+.0} % corrected), standard error of the mean {:.0} % -> L(1 MHz) = {l:.2} dBc/Hz, 95 % interval {:+.2}/{:+.2} dB",
        mean, 100.0 * sd / mean, 100.0 * model_rel, 100.0 * (bias - 1.0), 100.0 * sem.max(model_sem),
        10.0 * (1.0 - 1.96 * sem.max(model_sem)).max(1e-3).log10(), 10.0 * (1.0 + 1.96 * sem.max(model_sem)).log10());
    // boost check, same samples: c(boost) / c(boost/4) with c unscaled = 4 ideally
    let ratio = (cs[0] * o.boost) / (cs[k] * o.boost / 4.0);
    println!("  boost check (seed {}, same samples): c rises {ratio:.2}x for 4x the noise power (ideal 4; window 3-5)", o.seeds[0]);
    if !boost_ratio_ok(ratio) { anyhow::bail!("pn: jitter does not scale with the injected noise (x{ratio:.2}): floor-dominated or non-linear"); }
    println!("  reported L(1 MHz) = {l:.1} dBc/Hz (mean of {k} seeds at boost {:.0}x)", o.boost);
    Ok(l)
}

