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

/// VA bench deck for one band: the compiled model at each vtune, frequency and amplitude
/// measured exactly as in the transistor bench (zero crossings of v(op,om) late in the run).
pub fn model_deck(fits_va: &str, bits: u32, vdd: f64, band: u32, vts: &[f64], o: &super::bench::TranOpts) -> crate::sim::Deck {
    let ports: Vec<String> = (0..bits).map(|k| format!("b{k}")).collect();
    let mut s = String::from("* behavioural VCO check\n");
    for k in 0..bits { s += &format!("Vb{k} b{k} 0 {}\n", if (band >> k) & 1 == 1 { vdd } else { 0.0 }); }
    s += &format!("Vtn vtune 0 {}\nN1 vtune {} op om vco_beh\n.model vco_beh vco_beh\n.control\npre_osdi vco_beh.osdi\n", vts[0], ports.join(" "));
    let (ts, te) = (o.t_start, o.t_start + o.t_meas);
    let n = super::bench::cycles_in(o.t_meas);
    for (i, vt) in vts.iter().enumerate() {
        s += &format!("alter vtn dc={vt}\ntran 0.2e-12 {te:e} 0 0.2e-12 uic\nlet vd = v(op)-v(om)\nmeas tran t1 when vd=0 rise=1 td={ts:e}\nmeas tran t2 when vd=0 rise={} td={ts:e}\nlet f = {n}/(t2-t1)\nmeas tran vmax max vd from={ts:e} to={te:e}\necho LOBENCH f_{i} $&f\necho LOBENCH a_{i} $&vmax\ndestroy all\n", n + 1);
    }
    s += ".endc\n.end\n";
    let mut d = crate::sim::Deck::new("vco_va", &format!("b{band}"), crate::pdk::corners::Corner::TYP, s);
    d.files.push(("vco_beh.va".into(), fits_va.into()));
    d
}

/// Fit every band, compile the model with OpenVAF in each deck folder and compare model and
/// transistor at the curves' vtune points. Returns the worst frequency error [%] and
/// amplitude error [%]; writes build/vco_va/model/vco_beh.va (+ .osdi) for the lock bench.
pub fn fit_and_check(curves: &[BandCurve], bits: u32, vdd: f64) -> anyhow::Result<(f64, f64)> {
    let fits: Vec<BandFit> = curves.iter().map(fit).collect();
    let src = verilog_a(&fits, bits, vdd);
    let o = super::bench::TranOpts::default();
    // compile once beside the deck folders (Deck::write clears its own folder) and load it by
    // absolute path; pre_osdi runs before the netlist is parsed, so it must exist by then
    let out = std::fs::canonicalize(crate::sim::build_root())?.join("vco_va").join("model");
    std::fs::create_dir_all(&out)?;
    std::fs::write(out.join("vco_beh.va"), &src)?;
    let st = crate::sim::openvaf(std::path::Path::new("vco_beh.va"), &out).output()?;
    if !st.status.success() { anyhow::bail!("openvaf: {}{}", String::from_utf8_lossy(&st.stdout), String::from_utf8_lossy(&st.stderr)); }
    let osdi = out.join("vco_beh.osdi");
    let decks: Vec<crate::sim::Deck> = curves.iter().map(|c| {
        let mut d = model_deck(&src, bits, vdd, c.band, &c.vt, &o);
        d.text = d.text.replace("pre_osdi vco_beh.osdi", &format!("pre_osdi {}", osdi.display()));
        d
    }).collect();
    let res = crate::sim::run_all(&decks);
    let (mut ef, mut ea) = (0.0f64, 0.0f64);
    println!("vco_va: behavioural model vs transistor");
    for (c, r) in curves.iter().zip(&res) {
        for i in 0..c.vt.len() {
            let fm = r.get(&format!("f_{i}")).ok_or_else(|| anyhow::anyhow!("vco_va band {}: no f_{i}", c.band))?;
            let am = r.get(&format!("a_{i}")).unwrap_or(0.0);
            let (e1, e2) = (100.0 * (fm / c.f[i] - 1.0), 100.0 * (am / c.amp[i] - 1.0));
            println!("  band {:2} vtune {:.2}: f {:.3} / {:.3} GHz ({:+.2} %), amp {:.3} / {:.3} V ({:+.1} %)", c.band, c.vt[i], fm / 1e9, c.f[i] / 1e9, e1, am, c.amp[i], e2);
            ef = ef.max(e1.abs()); ea = ea.max(e2.abs());
        }
    }
    Ok((ef, ea))
}
