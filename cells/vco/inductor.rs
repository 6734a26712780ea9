//! Lumped model of a drawn octagonal spiral on TopMetal2 (our own; no field solver).
//!
//! The spiral is a layout device; this R/L/C network is its model, the same way the kit
//! models a transistor with a compact model. Ideal R/L/C are allowed here *only* because
//! they stand for the drawn spiral. Equations and sources: docs/inductor-model.md.
//!
//! Topology (differential, symmetric, `N` sections from `p` to `m`):
//! every section is `R0/N + L0/N` in series with `(R1/N || L1/N)` (the ladder that makes
//! R rise and L fall with frequency: skin and proximity effect); every node has its share of
//! the oxide capacitance (trapezoid weights) to the substrate node; the turn-to-turn and
//! crossover capacitance sits across `p`-`m`.

use std::f64::consts::PI;

const MU0: f64 = 4e-7 * PI;
const EPS0: f64 = 8.854e-12;

/// Geometry and stack of a symmetric octagonal spiral (all lengths in metres).
#[derive(Clone, Debug)]
pub struct Spiral {
    /// Turns (2 for the kit's 2 nH test coil).
    pub turns: f64,
    /// Trace width; wide traces lower R but add oxide capacitance.
    pub width: f64,
    /// Turn-to-turn spacing (edge to edge).
    pub spacing: f64,
    /// Outer size, flat to flat.
    pub outer: f64,
    /// TopMetal2 thickness, 3 um (process spec 2.16 / README stack).
    pub t_metal: f64,
    /// TopMetal2 conductivity, 3.03e7 S/m (gives 11 mohm/sq, spec RSTM2 target 11).
    pub sigma: f64,
    /// Oxide height from substrate to the bottom of TopMetal2, 11.23 um.
    pub h_ox: f64,
    /// Oxide relative permittivity (4.1).
    pub eps_ox: f64,
    /// Dielectric between TopMetal1 top and TopMetal2 bottom at the crossover (2.8 um).
    pub h_cross: f64,
    /// Lead/underpass resistance outside the winding (TopMetal1 leads and TopVia2), ohm.
    pub r_leads: f64,
    /// Substrate layer under the oxide: resistivity (ohm m) and effective depth (m)
    /// giving Yue & Wong's Rsub = 2/(G A), Csub = C A / 2 per end.
    pub sub_rho: f64,
    pub sub_depth: f64,
    /// Sections of the ladder (4 is enough: the differential centre is a virtual ground).
    pub sections: usize,
}

impl Default for Spiral {
    /// The kit's L3_2n0 test coil (tests/fixtures/sg13g2_inductor_L2n0/README.md).
    fn default() -> Self {
        Spiral {
            turns: 2.0, width: 12e-6, spacing: 3e-6, outer: 254e-6, t_metal: 3e-6, sigma: 3.03e7,
            h_ox: 11.23e-6, eps_ox: 4.1, h_cross: 2.8e-6,
            // two TopMetal1 leads 57 um x 12 um, 2 um thick, 2.78e7 S/m
            r_leads: 2.0 * 57.0 / 12.0 / (2.78e7 * 2e-6),
            // the substrate under the oxide is taken as a conducting plane (Rsub about 0.1 ohm):
            // of three a priori substrate options it is the one the measured SRF supports (docs).
            sub_rho: 0.2, sub_depth: 0.01e-6,
            sections: 4,
        }
    }
}

/// The ideal elements of the model, as emitted.
#[derive(Clone, Debug)]
pub struct Lumped {
    pub l0: f64, pub r0: f64, pub l1: f64, pub r1: f64,
    pub cox: f64, pub rsub: f64, pub csub: f64, pub cs: f64, pub sections: usize,
}

impl Spiral {
    pub fn inner(&self) -> f64 { self.outer - 2.0 * self.turns * self.width - 2.0 * (self.turns - 1.0) * self.spacing }
    pub fn d_avg(&self) -> f64 { 0.5 * (self.outer + self.inner()) }
    pub fn fill(&self) -> f64 { (self.outer - self.inner()) / (self.outer + self.inner()) }
    /// Centre-line length of the winding: octagon perimeter = 8 tan(pi/8) d.
    pub fn length(&self) -> f64 {
        let k8 = 8.0 * (PI / 8.0).tan();
        let n = self.turns.round() as i32;
        (0..n).map(|k| k8 * (self.outer - self.width - 2.0 * k as f64 * (self.width + self.spacing))).sum()
    }
    /// Mohan 1999, current-sheet expression, octagon c1..c4 = 1.07, 2.29, 0, 0.19.
    pub fn l_current_sheet(&self) -> f64 {
        let r = self.fill();
        MU0 * self.turns.powi(2) * self.d_avg() * 1.07 / 2.0 * ((2.29 / r).ln() + 0.19 * r * r)
    }
    /// Mohan 1999, modified Wheeler, octagon K1 = 2.25, K2 = 3.55.
    pub fn l_wheeler(&self) -> f64 {
        2.25 * MU0 * self.turns.powi(2) * self.d_avg() / (1.0 + 3.55 * self.fill())
    }
    /// Mohan 1999, monomial fit (octagon: beta 1.33e-3, a1..a5 = -1.21 -0.147 2.40 1.78 -0.030; um -> nH).
    /// The paper quotes it as the most accurate of the three (typ. 2 %); it is the one we use.
    pub fn l_monomial(&self) -> f64 {
        let um = 1e6;
        1.33e-3 * (self.outer * um).powf(-1.21) * (self.width * um).powf(-0.147) * (self.d_avg() * um).powf(2.40)
            * self.turns.powf(1.78) * (self.spacing * um).powf(-0.030) * 1e-9
    }
    pub fn l_dc(&self) -> f64 { self.l_monomial() }
    pub fn r_dc(&self) -> f64 { self.length() / (self.width * self.t_metal * self.sigma) + self.r_leads }
    /// Series resistance with skin effect (current in a shell of depth delta around the
    /// rectangular section) and proximity (eddy) loss of the strip in the coil's own field,
    /// taken as half the field at the centre of a loop of diameter d_avg (Kuhn & Ibrahim's
    /// low-frequency eddy expression, P = sigma w^2 B^2 t W^3 l / 24).
    pub fn r_ac(&self, f: f64) -> f64 {
        let (w, t) = (self.width, self.t_metal);
        let d = 1.0 / (PI * f * MU0 * self.sigma).sqrt();
        let a = w * t - (w - 2.0 * d).max(0.0) * (t - 2.0 * d).max(0.0);
        let b_per_amp = MU0 * self.turns / self.d_avg() / 2.0;
        let om = 2.0 * PI * f;
        let eddy = self.sigma * om * om * b_per_amp * b_per_amp * t * w.powi(3) * self.length() / 12.0;
        (self.r_dc() - self.r_leads) * (w * t / a) + self.r_leads + eddy
    }
    /// Oxide capacitance of the winding band (Sakurai & Tamaru line-to-plane: area + fringe).
    pub fn c_ox(&self) -> f64 {
        let band = self.turns * self.width + (self.turns - 1.0) * self.spacing;
        let h = self.h_ox;
        self.eps_ox * EPS0 * (1.15 * band / h + 2.8 * (self.t_metal / h).powf(0.222)) * self.length() / self.turns
    }
    /// Capacitance seen across the port from the side walls of adjacent turns and the crossovers:
    /// adjacent turns of a symmetric coil differ by V/2 everywhere, so each counts 1/4.
    pub fn c_series(&self) -> f64 {
        let eox = self.eps_ox * EPS0;
        let facing = (self.length() / self.turns - 8.0 * (PI / 8.0).tan() * self.spacing) * (self.turns - 1.0);
        // side wall t/s with 20 % fringe (Sakurai coupling term at these ratios)
        let side = eox * 1.2 * self.t_metal / self.spacing * facing;
        let cross = eox * self.width * self.width / self.h_cross * (self.turns - 1.0);
        (side + cross) / 4.0
    }
    /// Element values. The ladder (R1 || L1) is fitted to r_ac at 5 and 20 GHz.
    pub fn lumped(&self) -> Lumped {
        let r0 = self.r_dc();
        let (fa, fb) = (5e9, 20e9);
        let (ea, eb) = (self.r_ac(fa) - r0, self.r_ac(fb) - r0);
        // extra R = R1 x^2/(1+x^2), x = w L1/R1: solve the ratio for x at fa by bisection
        let g = |xa: f64| { let xb = xa * fb / fa; (xb * xb / (1.0 + xb * xb)) / (xa * xa / (1.0 + xa * xa)) };
        let target = eb / ea;
        let (mut lo, mut hi): (f64, f64) = (1e-6, 1e3);
        for _ in 0..200 { let mid = (lo * hi).sqrt(); if g(mid) > target { lo = mid } else { hi = mid } }
        let xa = (lo * hi).sqrt();
        let r1 = ea * (1.0 + xa * xa) / (xa * xa);
        let l1 = xa * r1 / (2.0 * PI * fa);
        let l0 = self.l_dc() - l1;
        let area = self.length() * self.width * self.turns / self.turns;
        let rsub = self.sub_rho * self.sub_depth / area;
        let csub = 11.9 * EPS0 * area / self.sub_depth;
        Lumped { l0, r0, l1, r1, cox: self.c_ox(), rsub, csub, cs: self.c_series(), sections: self.sections.max(1) }
    }
}

impl Lumped {
    /// SPICE subcircuit `name p m sub` of ideal elements (this is the spiral's model).
    pub fn subckt(&self, name: &str) -> String { self.emit(name, false) }
    /// Same network with the middle node brought out as a centre tap `ct` (the supply feed of
    /// a differential tank): `.subckt name p m ct sub`. Needs an even number of sections.
    pub fn subckt_ct(&self, name: &str) -> String { self.emit(name, true) }
    fn emit(&self, name: &str, ct: bool) -> String {
        let n = if ct { self.sections.div_ceil(2) * 2 } else { self.sections };
        let nf = n as f64;
        let node = |k: usize| if k == 0 { "p".to_string() } else if k == n { "m".to_string() } else if ct && 2 * k == n { "ct".to_string() } else { format!("n{k}") };
        let ports = if ct { "p m ct sub" } else { "p m sub" };
        let mut s = format!("* lumped model of a drawn octagonal spiral (ours; see docs/inductor-model.md)\n.subckt {name} {ports}\n");
        for k in 0..n {
            let (a, b) = (node(k), node(k + 1));
            s += &format!("Rs{k} {a} x{k} {:.6e}\nLs{k} x{k} y{k} {:.6e}\nRp{k} y{k} {b} {:.6e}\nLp{k} y{k} {b} {:.6e}\n",
                self.r0 / nf, self.l0 / nf, self.r1 / nf, self.l1 / nf);
        }
        for k in 0..=n {
            let wt = if k == 0 || k == n { 0.5 / nf } else { 1.0 / nf };
            s += &format!("Cox{k} {} s{k} {:.6e}\nRsub{k} s{k} sub {:.6e}\nCsub{k} s{k} sub {:.6e}\n",
                node(k), self.cox * wt, self.rsub / wt, self.csub * wt);
        }
        s += &format!("Cs p m {:.6e}\n.ends {name}\n", self.cs);
        s
    }

    /// Differential impedance p-m at f, substrate terminal grounded (nodal solve of the
    /// same network as `subckt`).
    pub fn z(&self, f: f64) -> C {
        let n = self.sections;
        let nf = n as f64;
        let om = 2.0 * PI * f;
        let j = C(0.0, 1.0);
        let zser = C(self.r0 / nf, om * self.l0 / nf) + (j * (om * self.l1 / nf) * (self.r1 / nf)) / (C(self.r1 / nf, om * self.l1 / nf));
        let ys = C(1.0, 0.0) / zser;
        let m = n + 1;
        let mut y = vec![vec![C(0.0, 0.0); m]; m];
        for k in 0..n { y[k][k] = y[k][k] + ys; y[k + 1][k + 1] = y[k + 1][k + 1] + ys; y[k][k + 1] = y[k][k + 1] - ys; y[k + 1][k] = y[k + 1][k] - ys; }
        for k in 0..m {
            let wt = if k == 0 || k == n { 0.5 / nf } else { 1.0 / nf };
            let zsub = C(1.0, 0.0) / (C(wt / self.rsub, om * self.csub * wt));
            let zsh = C(0.0, -1.0 / (om * self.cox * wt)) + zsub;
            y[k][k] = y[k][k] + C(1.0, 0.0) / zsh;
        }
        let yc = C(0.0, om * self.cs);
        y[0][0] = y[0][0] + yc; y[n][n] = y[n][n] + yc; y[0][n] = y[0][n] - yc; y[n][0] = y[n][0] - yc;
        let mut b = vec![C(0.0, 0.0); m];
        b[0] = C(1.0, 0.0); b[n] = C(-1.0, 0.0);
        let x = solve(y, b);
        x[0] - x[n]
    }
    pub fn l_eff(&self, f: f64) -> f64 { self.z(f).1 / (2.0 * PI * f) }
    pub fn q(&self, f: f64) -> f64 { let z = self.z(f); z.1 / z.0 }
    /// First zero crossing of Im Z from below, 10 MHz resolution.
    pub fn srf(&self) -> Option<f64> {
        let mut f = 1e9;
        while f < 200e9 { if self.z(f).1 < 0.0 { return Some(f); } f += 1e7; }
        None
    }
}

/// Minimal complex number (re, im).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct C(pub f64, pub f64);
impl std::ops::Add for C { type Output = C; fn add(self, o: C) -> C { C(self.0 + o.0, self.1 + o.1) } }
impl std::ops::Sub for C { type Output = C; fn sub(self, o: C) -> C { C(self.0 - o.0, self.1 - o.1) } }
impl std::ops::Mul for C { type Output = C; fn mul(self, o: C) -> C { C(self.0 * o.0 - self.1 * o.1, self.0 * o.1 + self.1 * o.0) } }
impl std::ops::Mul<f64> for C { type Output = C; fn mul(self, o: f64) -> C { C(self.0 * o, self.1 * o) } }
impl std::ops::Div for C { type Output = C; fn div(self, o: C) -> C { let d = o.0 * o.0 + o.1 * o.1; C((self.0 * o.0 + self.1 * o.1) / d, (self.1 * o.0 - self.0 * o.1) / d) } }
impl C { pub fn abs(self) -> f64 { self.0.hypot(self.1) } pub fn polar(m: f64, deg: f64) -> C { let a = deg.to_radians(); C(m * a.cos(), m * a.sin()) } }

fn solve(mut a: Vec<Vec<C>>, mut b: Vec<C>) -> Vec<C> {
    let n = b.len();
    for i in 0..n {
        let p = (i..n).max_by(|&r, &s| a[r][i].abs().partial_cmp(&a[s][i].abs()).unwrap()).unwrap();
        a.swap(i, p); b.swap(i, p);
        for r in i + 1..n {
            let m = a[r][i] / a[i][i];
            for c in i..n { let t = a[i][c]; a[r][c] = a[r][c] - m * t; }
            let t = b[i]; b[r] = b[r] - m * t;
        }
    }
    let mut x = vec![C(0.0, 0.0); n];
    for i in (0..n).rev() {
        let mut s = b[i];
        for c in i + 1..n { s = s - a[i][c] * x[c]; }
        x[i] = s / a[i][i];
    }
    x
}

/// Touchstone v1 one-port (`# hz S ma R 50`) -> (f, Z) with Z = R0 (1+S)/(1-S).
pub fn read_s1p(text: &str) -> anyhow::Result<Vec<(f64, C)>> {
    let mut unit = 1.0; let mut r0 = 50.0; let mut fmt = "ma".to_string();
    let mut out = vec![];
    for line in text.lines() {
        let l = line.trim();
        if l.is_empty() || l.starts_with('!') { continue; }
        if let Some(h) = l.strip_prefix('#') {
            let t: Vec<String> = h.split_whitespace().map(|s| s.to_lowercase()).collect();
            for (i, w) in t.iter().enumerate() {
                match w.as_str() {
                    "hz" => unit = 1.0, "khz" => unit = 1e3, "mhz" => unit = 1e6, "ghz" => unit = 1e9,
                    "ma" | "db" | "ri" => fmt = w.clone(),
                    "r" => r0 = t.get(i + 1).and_then(|x| x.parse().ok()).unwrap_or(50.0),
                    "s" => {}
                    _ => {}
                }
            }
            if t.iter().any(|w| w == "y" || w == "z") { anyhow::bail!("only S parameters are read"); }
            continue;
        }
        let v: Vec<f64> = l.split_whitespace().map(|x| x.parse::<f64>()).collect::<Result<_, _>>()?;
        if v.len() < 3 { anyhow::bail!("short line: {l}"); }
        let s = match fmt.as_str() { "ma" => C::polar(v[1], v[2]), "db" => C::polar(10f64.powf(v[1] / 20.0), v[2]), _ => C(v[1], v[2]) };
        let z = C(r0, 0.0) * (C(1.0, 0.0) + s) / (C(1.0, 0.0) - s);
        out.push((v[0] * unit, z));
    }
    if out.is_empty() { anyhow::bail!("no data"); }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn wheeler_and_current_sheet_agree_for_the_test_coil() {
        let s = Spiral::default();
        assert!((s.inner() - 200e-6).abs() < 1e-9);
        let (a, b) = (s.l_wheeler(), s.l_current_sheet());
        assert!((a / b - 1.0).abs() < 0.02, "{a} {b}");
    }
    #[test]
    fn ladder_reproduces_r_ac_at_its_fit_points() {
        let l = Spiral::default().lumped();
        let s = Spiral::default();
        for f in [5e9, 20e9] {
            let om = 2.0 * PI * f; let x = om * l.l1 / l.r1;
            let r = l.r0 + l.r1 * x * x / (1.0 + x * x);
            assert!((r / s.r_ac(f) - 1.0).abs() < 1e-3, "{r} vs {}", s.r_ac(f));
        }
    }
    #[test]
    fn s1p_reader_inverts_a_known_load() {
        // S = 0 is 50 ohm; S = 1/3 is 100 ohm
        let z = read_s1p("# GHz S MA R 50\n1 0 0\n2 0.3333333333 0\n").unwrap();
        assert!((z[0].0 - 1e9).abs() < 1.0 && (z[0].1.0 - 50.0).abs() < 1e-6);
        assert!((z[1].1.0 - 100.0).abs() < 1e-6);
    }
}

/// Markdown table of L and Q at `f` against geometry (for docs/inductor-model.md).
pub fn geometry_table(f: f64) -> String {
    let mut s = format!("| turns | width um | spacing um | outer um | L(dc) nH | L({g} GHz) nH | Q({g} GHz) | SRF GHz |\n|---|---|---|---|---|---|---|---|\n", g = f / 1e9);
    for &(n, w, sp, d) in &[(1.0, 10.0, 3.0, 120.0), (1.0, 10.0, 3.0, 150.0), (1.0, 12.0, 3.0, 180.0), (1.0, 6.0, 3.0, 150.0),
        (2.0, 8.0, 3.0, 100.0), (2.0, 10.0, 3.0, 120.0), (2.0, 12.0, 3.0, 150.0), (2.0, 12.0, 3.0, 254.0), (3.0, 6.0, 2.0, 120.0)] {
        let sp_ = Spiral { turns: n, width: w * 1e-6, spacing: sp * 1e-6, outer: d * 1e-6, ..Spiral::default() };
        let l = sp_.lumped();
        let srf = l.srf().map(|x| format!("{:.1}", x / 1e9)).unwrap_or("-".into());
        let (le, q) = if l.srf().map_or(true, |x| x > f) { (format!("{:.3}", l.l_eff(f) * 1e9), format!("{:.1}", l.q(f))) } else { ("above SRF".into(), "-".into()) };
        s += &format!("| {n} | {w} | {sp} | {d} | {:.3} | {le} | {q} | {srf} |\n", sp_.l_dc() * 1e9);
    }
    s
}
