//! `pll_phase_noise`: the combination of the closed-loop phase noise on known cases, and the
//! measured bench at typ (pump and filter `.noise`, about 10 s here).
use lobench::cells::filter::{cap_for, res_for, LoopFilter};
use lobench::cells::pll::common::Loop;
use lobench::cells::pll::pnoise::{self, Sources};
use lobench::pdk::corners::Corner;

/// Z(s) of the filter's target values (ideal network, only for the known cases here).
fn z_ideal(t: &[f64; 5], f: f64) -> (f64, f64) {
    let w = 2.0 * std::f64::consts::PI * f;
    let inv = |z: (f64, f64)| { let d = z.0 * z.0 + z.1 * z.1; (z.0 / d, -z.1 / d) };
    let add = |a: (f64, f64), b: (f64, f64)| (a.0 + b.0, a.1 + b.1);
    let mul = |a: (f64, f64), b: (f64, f64)| (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0);
    let zc = |c: f64| (0.0, -1.0 / (w * c));
    let zin = inv(add(add(inv(add((t[0], 0.0), zc(t[1]))), inv(zc(t[2]))), inv(add((t[3], 0.0), zc(t[4])))));
    mul(zin, mul(zc(t[4]), inv(add((t[3], 0.0), zc(t[4])))))
}

fn known(pump: f64, filt: f64, refd: f64) -> Sources {
    let t = LoopFilter::default().target;
    let f = pnoise::freqs();
    Sources { z: f.iter().map(|&x| z_ideal(&t, x)).collect(), s_icp: vec![pump; f.len()], s_vf: vec![filt; f.len()], f,
        vco_l1m: -95.6, ref_dbc: refd, div_dbc: refd, icp: 100e-6, lp: Loop::default() }
}

#[test]
fn combination_known_cases() {
    // pump and filter noise zero (1e-60), reference+divider negligible: total = VCO |1/(1+G)|^2
    let s = known(1e-60, 1e-60, -400.0);
    for k in 0..s.f.len() {
        let p = s.point(k);
        let g = s.g(k);
        let want = -95.6 + 20.0 * (1e6 / s.f[k]).log10() - 10.0 * ((1.0 + g.0).powi(2) + g.1 * g.1).log10();
        assert!((p.total - want).abs() < 1e-6, "f {} total {} want {}", s.f[k], p.total, want);
    }
    // far above the loop: the free-running VCO; 1 MHz: loop gain well below 1
    let p = s.at(1e7);
    assert!((p.total - (-115.6)).abs() < 0.1, "{p:?}");
    // loop bandwidth and phase margin of the hand analysis for the target network at the design point
    // (docs/hand-analysis.md "Loop filter design", scripts/loop_design.py on 50001 points: 68.0 kHz,
    // PM 53.1 deg, 45.3 deg with the T_ref/2 delay); this grid has 20 points per decade (interpolated),
    // so the windows are +-5 % and +-1.5 deg.  The old network at this KVCO (120 kHz, 24 deg with the
    // delay) fails all three.
    let (fc, pm, pmd) = s.bandwidth_pm().unwrap();
    println!("known case: unity gain {:.1} kHz, PM {:.1} deg ({:.1} with T_ref/2)", fc / 1e3, pm, pmd);
    assert!(fc > 64.6e3 && fc < 71.4e3, "fc {fc}");
    assert!(pm > 51.6 && pm < 54.6, "pm {pm}");
    assert!(pmd > 43.8 && pmd < 46.8, "pm with delay {pmd}");
    // reference alone, far below the bandwidth: N^2 x (ref + div)
    let s = known(1e-60, 1e-60, -150.0);
    let mut s2 = s.clone();
    s2.vco_l1m = -400.0;
    let p = s2.at(200.0);
    let want = -150.0 + 3.0103 + 20.0 * 12800f64.log10();
    assert!((p.total - want).abs() < 0.1, "{} vs {want}", p.total);
    // pump: a white current noise referred by 2 pi / Icp behaves as a reference of that level
    let si = 1e-24;
    let mut s3 = known(si, 1e-60, -400.0);
    s3.vco_l1m = -400.0;
    let lin = 10.0 * (si * (2.0 * std::f64::consts::PI / 100e-6f64).powi(2) / 2.0).log10() + 20.0 * 12800f64.log10();
    // (at 200 Hz |G| is ~1e4 for this loop: N G/(1+G) = N within 1e-4 dB)
    assert!((s3.at(200.0).pump - lin).abs() < 0.1, "{} vs {lin}", s3.at(200.0).pump);
}

#[test]
fn planted_filter_noise_doubling_raises_3db() {
    let a = known(1e-60, 1e-17, -400.0);
    let b = known(1e-60, 2e-17, -400.0);
    for f in pnoise::OFFSETS {
        let d = b.at(f).filter - a.at(f).filter;
        assert!((d - 3.0103).abs() < 1e-6, "{f}: {d}");
    }
}

/// The measured bench at typ, and the planted fault on the kit netlist: the filter's R doubled
/// and C halved (the same time constants, the impedance doubled) raises the rppd noise at tune
/// by 3 dB at every offset (Nyquist: S_v = 4 k T Re Z_out).
#[test]
fn measured_typ_and_planted_r_doubling() {
    let t0 = std::time::Instant::now();
    let v = pnoise::run(&[Corner::TYP]).unwrap();
    for x in &v { x.print(); }
    pnoise::sane(&v).unwrap();
    let x = &v[0];
    let p = x.src.at(1e6);
    // 1 MHz: |G| ~ 0.01 there, so the VCO passes within 0.5 dB of its free-running value (the stated
    // -95.6 dBc/Hz when no VCO result is saved) and the total must hold the row's -90 dBc/Hz; the filter's
    // rppd noise is the hand analysis's -98.3 dBc/Hz (4kT Re Z_out(tune), KVCO 1.181 GHz/V) within 1.5 dB
    // (the kit rppd's own noise model and the drawn values)
    assert!((p.vco - x.src.vco_l1m).abs() < 0.5 && p.total <= -90.0, "{p:?}");
    assert!((p.filter - (-98.3)).abs() < 1.5, "filter term at 1 MHz {:.2} dBc/Hz, hand analysis -98.3", p.filter);
    let (fc, _, pmd) = x.src.bandwidth_pm().unwrap();
    assert!(fc > 64.6e3 && fc < 71.4e3 && pmd > 43.8 && pmd < 46.8, "measured network: f_c {fc}, PM with delay {pmd}");
    // duty from the measured reset pulse: 100-1000 ps of 640 ns
    assert!(x.duty > 1.5e-4 && x.duty < 1.6e-3, "duty {}", x.duty);
    let f = LoopFilter::default();
    let t = f.target;
    // Z from the kit netlist's .ac against the target network (drawn values within 1 %, corner typ)
    // (to 10 MHz: above, the rppd's parasitic capacitance shows; |G| < 1e-4 there)
    let mut worst: f64 = 0.0;
    for (k, fr) in x.src.f.iter().enumerate().filter(|(_, f)| **f <= 1e7) {
        let (a, b) = (x.src.z[k], z_ideal(&t, *fr));
        let e = ((a.0 - b.0).hypot(a.1 - b.1)) / b.0.hypot(b.1);
        worst = worst.max(e);
        assert!(e < 0.05, "Z at {fr} Hz: {a:?} vs target {b:?}");
    }
    println!("Z from the filter's .ac vs the target network, 100 Hz-10 MHz: worst {:.2} %", worst * 100.0);
    let g = LoopFilter { r1: res_for(2.0 * t[0], 2 * f.r1.segments), r3: res_for(2.0 * t[3], 2 * f.r3.segments),
        c1: cap_for(t[1] / 2.0, f.c1.units / 2), c2: cap_for(t[2] / 2.0, f.c2.units / 2), c3: cap_for(t[4] / 2.0, f.c3.units), ..f.clone() };
    let decks = vec![pnoise::filter_deck(&f, x.rout, Corner::TYP, "plant_nominal"), pnoise::filter_deck(&g, 2.0 * x.rout, Corner::TYP, "plant_r2x")];
    let r = pnoise::filter_noise(&decks).unwrap();
    for (k, fr) in pnoise::freqs().iter().enumerate() {
        if *fr < 1e3 || *fr > 1e7 { continue; }
        let d = 10.0 * (r[1].1[k] / r[0].1[k]).log10();
        if k % 10 == 0 { println!("  planted R x2, C/2: {fr:.0} Hz: nominal {:.3e} V2/Hz, fault {:.3e}, {d:+.2} dB", r[0].1[k], r[1].1[k]); }
    }
    for (k, fr) in pnoise::freqs().iter().enumerate() {
        if *fr < 1e3 || *fr > 1e7 { continue; }
        let d = 10.0 * (r[1].1[k] / r[0].1[k]).log10();
        assert!((d - 3.0103).abs() < 0.3, "R x2, C /2: filter noise at {fr} Hz changes by {d:.2} dB, not +3 dB");
    }
    println!("planted R x2 (C/2): filter noise at tune +{:.2} dB at 1 MHz", 10.0 * (r[1].1[80] / r[0].1[80]).log10());
    println!("test wall {:.1} s", t0.elapsed().as_secs_f64());
}
