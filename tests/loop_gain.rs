//! The double-injection loop gain (src/sim/loopgain.rs), run by ngspice on a loop of ideal
//! elements whose loop gain is known in closed form: the measured T, phase margin and gain
//! margin match it, where the voltage injection alone (Middlebrook's single injection) is
//! 6 dB off because the driver's and the load's impedances are equal at the break.
use lobench::pdk::corners::Corner;
use lobench::sim::{self, loopgain as lg, Deck};

// b -> gm1 into R1||C1 -> gm2 into R2||C2 -> gm3 pulls from a (Ro||Co); a -> b is the break;
// b is loaded by RL||CL.  T(s) = gm1 Z1 gm2 Z2 gm3 (Zo || ZL).
const GM: [f64; 3] = [1e-3, 1e-3, 2e-7];
const R: [f64; 2] = [1e4, 1e4];
const C: [f64; 2] = [1.6e-12, 3.2e-12];
const RO: f64 = 1e6;
const CO: f64 = 1e-12;
const RL: f64 = 1e6;
const CL: f64 = 1e-12;

fn z(r: f64, c: f64, f: f64) -> (f64, f64) {
    // r / (1 + j w r c) as (re, im)
    let w = 2.0 * std::f64::consts::PI * f;
    let d = 1.0 + (w * r * c).powi(2);
    (r / d, -w * r * r * c / d)
}
fn mul(a: (f64, f64), b: (f64, f64)) -> (f64, f64) { (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0) }
fn analytic(f: f64) -> (f64, f64) {
    let zo = z(RO, CO, f);
    let zl = z(RL, CL, f);
    // parallel: zo zl / (zo + zl)
    let num = mul(zo, zl);
    let den = (zo.0 + zl.0, zo.1 + zl.1);
    let dd = den.0 * den.0 + den.1 * den.1;
    let par = ((num.0 * den.0 + num.1 * den.1) / dd, (num.1 * den.0 - num.0 * den.1) / dd);
    let mut t = mul(mul(z(R[0], C[0], f), z(R[1], C[1], f)), par);
    t = (t.0 * GM[0] * GM[1] * GM[2], t.1 * GM[0] * GM[1] * GM[2]);
    (20.0 * (t.0 * t.0 + t.1 * t.1).sqrt().log10(), t.1.atan2(t.0).to_degrees())
}

#[test]
fn double_injection_matches_an_analytic_loop() {
    let net = format!(".subckt lp
G1 0 m1 g 0 {}
R1 m1 0 {}
C1 m1 0 {}
G2 0 m2 m1 0 {}
R2 m2 0 {}
C2 m2 0 {}
G3 g_o 0 m2 0 {}
Ro g_o 0 {RO}
Co g_o 0 {CO}
RL g 0 {RL}
CL g 0 {CL}
Vinj0 g g_o dc 0 ac {{vac0}}
Iinj0 0 g_o dc 0 ac {{iac0}}
.ends lp
", GM[0], R[0], C[0], GM[1], R[1], C[1], GM[2]);
    // the voltage ratio alone, for contrast
    let tv = (0..lg::n_points()).map(|i| format!("let a = db(ac1.tv)[{i}]\necho LOBENCH tv_db_{i} $&a\n")).collect::<String>();
    let text = format!("* analytic loop\n{}{net}X1 lp\n.control\n{}{tv}.endc\n.end\n", lg::probe_params(1), lg::ac_control("x1", "g", "g", 0, "lp", 0));
    let r = &sim::run_all(&[Deck::new("loop_gain", "analytic", Corner::TYP, text)])[0];
    assert!(r.ok(), "{:?} ({})", r.outcome, r.dir.display());
    let t = lg::read_ac(|k| r.get(k), "lp").unwrap();
    let mut worst_tv = 0.0f64;
    for (i, &(f, db, ph)) in t.iter().enumerate() {
        let (adb, aph) = analytic(f);
        // the simulated phase is continuous; the analytic one wraps at +-180
        let dph = ((ph - aph) / 360.0 - ((ph - aph) / 360.0).round()) * 360.0;
        assert!((db - adb).abs() < 0.05 && dph.abs() < 0.5, "{f:.3e} Hz: {db:.3} dB {ph:.2} deg, analytic {adb:.3} dB {aph:.2} deg");
        worst_tv = worst_tv.max((r.get(&format!("tv_db_{i}")).unwrap() - adb).abs());
    }
    assert!(worst_tv > 5.0, "the voltage ratio alone should be ~6 dB off here, was {worst_tv:.2} dB");
    // the margins from the simulated T and from the analytic T agree
    let m = lg::margins(&t).unwrap();
    let mut a: Vec<(f64, f64, f64)> = (0..lg::n_points()).map(|i| { let f = lg::freq(i); let (d, p) = analytic(f); (f, d, p) }).collect();
    // unwrap the analytic phase
    for i in 1..a.len() { while a[i].2 - a[i - 1].2 > 180.0 { a[i].2 -= 360.0; } while a[i].2 - a[i - 1].2 < -180.0 { a[i].2 += 360.0; } }
    let ma = lg::margins(&a).unwrap();
    println!("simulated {m:?}\nanalytic  {ma:?}");
    assert!((m.pm_deg - ma.pm_deg).abs() < 0.5 && (m.gm_db - ma.gm_db).abs() < 0.1 && (m.fc_hz / ma.fc_hz - 1.0).abs() < 0.01);
    assert!(m.gm_found && m.pm_deg > 0.0 && m.pm_deg < 90.0, "{m:?}");
}
