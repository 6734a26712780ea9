//! Behavioural VCO in Verilog-A (compiled with OpenVAF, loaded with `pre_osdi`), fitted per band
//! to the transistor tuning curves. Used by the top-level lock bench.
//!
//! `vco_beh (vtune b0 .. b{n-1} op om)`: the band code is read from the bit voltages (threshold
//! half the supply); per band f(vt) = f0 + k1 (vt - 0.6) + k2 (vt - 0.6)^2 (quadratic through the
//! measured points, clamped to the fitted range 0.3-0.9 V to avoid extrapolating), and the
//! differential output amplitude is the band's measured tank amplitude. The phase is the time
//! integral of f on an internal node, so a transient needs `uic` (no DC solution).
use super::bench::BandCurve;

#[derive(Clone, Debug, PartialEq)]
pub struct BandFit { pub band: u32, pub f0: f64, pub k1: f64, pub k2: f64, pub amp: f64 }

impl BandFit {
    pub fn f(&self, vt: f64) -> f64 { let d = vt.clamp(0.3, 0.9) - 0.6; self.f0 + self.k1 * d + self.k2 * d * d }
}

/// Least-squares quadratic in (vt - 0.6) through a band's points (exact for three points).
pub fn fit(c: &BandCurve) -> BandFit {
    let n = c.vt.len() as f64;
    let (mut s1, mut s2, mut s3, mut s4, mut y0, mut y1, mut y2) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    for (v, f) in c.vt.iter().zip(&c.f) {
        let d = v - 0.6;
        s1 += d; s2 += d * d; s3 += d * d * d; s4 += d * d * d * d;
        y0 += f; y1 += f * d; y2 += f * d * d;
    }
    // normal equations [[n s1 s2][s1 s2 s3][s2 s3 s4]] [a b c] = [y0 y1 y2]
    let m = [[n, s1, s2], [s1, s2, s3], [s2, s3, s4]];
    let det = |m: [[f64; 3]; 3]| m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0]) + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    let d = det(m);
    let col = |k: usize| { let mut x = m; for r in 0..3 { x[r][k] = [y0, y1, y2][r]; } det(x) / d };
    let amp = c.amp.iter().sum::<f64>() / c.amp.len() as f64;
    BandFit { band: c.band, f0: col(0), k1: col(1), k2: col(2), amp }
}

/// Verilog-A source for the fitted bands (bands not fitted take the nearest fitted band's curve).
pub fn verilog_a(fits: &[BandFit], bits: u32, vdd: f64) -> String {
    let ports: Vec<String> = (0..bits).map(|k| format!("b{k}")).collect();
    let mut s = String::from("// behavioural VCO fitted to the transistor tuning curves (cells/vco/va.rs); generated\n`include \"disciplines.vams\"\n`include \"constants.vams\"\n");
    s += &format!("module vco_beh(vtune, {}, op, om);\ninput vtune, {};\noutput op, om;\nelectrical vtune, {}, op, om, ph;\n", ports.join(", "), ports.join(", "), ports.join(", "));
    s += "real code, f0, k1, k2, amp, d, f;\nanalog begin\n  code = 0;\n";
    for k in 0..bits { s += &format!("  if (V(b{k}) > {:.3}) code = code + {};\n", vdd / 2.0, 1u32 << k); }
    s += "  f0 = 0; k1 = 0; k2 = 0; amp = 0;\n";
    for b in 0..(1u32 << bits) {
        let ft = fits.iter().min_by_key(|x| (x.band as i64 - b as i64).abs()).expect("at least one fit");
        s += &format!("  if (code == {b}) begin f0 = {:.6e}; k1 = {:.6e}; k2 = {:.6e}; amp = {:.5}; end\n", ft.f0, ft.k1, ft.k2, ft.amp);
    }
    s += "  d = V(vtune) - 0.6;\n  if (d < -0.3) d = -0.3;\n  if (d > 0.3) d = 0.3;\n  f = f0 + k1*d + k2*d*d;\n";
    s += "  V(ph) <+ idt(f, 0);\n  V(op) <+ 0.5*amp*sin(2*`M_PI*V(ph));\n  V(om) <+ -0.5*amp*sin(2*`M_PI*V(ph));\nend\nendmodule\n";
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn quadratic_fit_is_exact_on_three_points() {
        let c = BandCurve { band: 3, vt: vec![0.3, 0.6, 0.9], f: vec![20e9, 20.5e9, 21.2e9], amp: vec![0.8; 3], idd: 0.0, pout: vec![0.0; 3] };
        let ft = fit(&c);
        for (v, f) in c.vt.iter().zip(&c.f) { assert!((ft.f(*v) - f).abs() < 1.0, "{} {}", ft.f(*v), f); }
        assert!(ft.f(1.2) == ft.f(0.9)); // clamped
        let va = verilog_a(&[ft], 2, 1.2);
        assert!(va.contains("if (code == 3)") && va.contains("idt(f, 0)"));
    }
}
