//! The loop's KVCO against the VCO that was built (cells/vco, `Vco::default()`).
//!
//! `tests/cases/vco_tuning_curves.csv` holds the VCO's transistor tuning curves (schematic, the
//! VCO's own tuning deck `cells/vco/bench.rs::tuning_deck`, 0.2 ps step x STEP_CAL) measured by
//! `lobench study vco-curves` (not a test: ~1 CPU-min per band and corner, 32 decks), which writes
//! build/study/vco_curves.csv (rows: corner, band, vtune [V], f [GHz]); the committed table is a copy
//! of those rows.  The unit test checks that `Loop::default()` (what every loop bench
//! uses) has the measured KVCO at its design point (N x f_ref) within `KVCO_TOL`.
use lobench::cells::pll::common::Loop;

/// Tolerance of the loop's KVCO against the measured local slope at the design point: 10 % moves the
/// spur and the filter-noise figures by 0.8 dB and the crossover by ~8 % (docs/hand-analysis.md,
/// "Loop filter design"); the corners' own spread (0.58-1.64x of the design point) is covered by the
/// hand analysis, not by this tolerance.
pub const KVCO_TOL: f64 = 0.10;

/// (corner, band) -> (vtune [V], f [Hz]) points of the committed table.
fn table() -> Vec<(String, u32, Vec<f64>, Vec<f64>)> {
    let text = std::fs::read_to_string("tests/cases/vco_tuning_curves.csv").unwrap();
    let mut out: Vec<(String, u32, Vec<f64>, Vec<f64>)> = vec![];
    for l in text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let w: Vec<&str> = l.split(',').collect();
        let (c, b, v, f) = (w[0].to_string(), w[1].parse::<u32>().unwrap(), w[2].parse::<f64>().unwrap(), w[3].parse::<f64>().unwrap() * 1e9);
        match out.iter_mut().find(|x| x.0 == c && x.1 == b) {
            Some(x) => { x.2.push(v); x.3.push(f); }
            None => out.push((c, b, vec![v], vec![f])),
        }
    }
    out
}

/// The measured KVCO where the loop sits: the band holding `f` with vtune nearest mid-window (0.6 V)
/// at `corner`, and the slope there (the measured segments' slopes at their midpoints, interpolated).
/// Returns (band, vtune, KVCO [Hz/V]).  The same rule as scripts/loop_design.py `kvco_at`.
fn kvco_at(corner: &str, f: f64) -> Option<(u32, f64, f64)> {
    let interp = |x: f64, xs: &[f64], ys: &[f64]| -> f64 {
        let k = xs.partition_point(|&a| a < x).clamp(1, xs.len() - 1);
        let t = (x - xs[k - 1]) / (xs[k] - xs[k - 1]);
        ys[k - 1] + t.clamp(0.0, 1.0) * (ys[k] - ys[k - 1])
    };
    let mut best: Option<(u32, f64, f64)> = None;
    for (c, b, vt, ff) in table() {
        if c != corner || f < ff[0] || f > *ff.last().unwrap() { continue; }
        let v = interp(f, &ff, &vt);
        let mid: Vec<f64> = vt.windows(2).map(|w| 0.5 * (w[0] + w[1])).collect();
        let sl: Vec<f64> = vt.windows(2).zip(ff.windows(2)).map(|(a, y)| (y[1] - y[0]) / (a[1] - a[0])).collect();
        let k = interp(v, &mid, &sl);
        if best.map(|x| (v - 0.6).abs() < (x.1 - 0.6).abs()).unwrap_or(true) { best = Some((b, v, k)); }
    }
    best
}

/// Relative error of a loop's KVCO against the measured VCO at its design point (N x f_ref, typ).
fn kvco_error(l: &Loop) -> f64 {
    let (b, v, k) = kvco_at("tt_typ_typ_typ_27_nom", l.f_target()).expect("no measured band holds the design point");
    println!("design point {:.3} GHz: band {b}, vtune {v:.3} V, measured KVCO {:.3} GHz/V; loop {:.3} GHz/V", l.f_target() / 1e9, k / 1e9, l.kvco / 1e9);
    l.kvco / k - 1.0
}

#[test]
fn loop_kvco_matches_the_measured_vco() {
    let l = Loop::default();
    let e = kvco_error(&l);
    assert!(e.abs() <= KVCO_TOL, "Loop::default() KVCO {:.3} GHz/V is {:+.1} % off the measured VCO", l.kvco / 1e9, e * 100.0);
    // the loop as it was (366 MHz/V, designed for a 6-bit bank) must fail this check
    let old = Loop { kvco: 366e6, ..l };
    assert!(kvco_error(&old).abs() > KVCO_TOL);
    // the table itself: 20 GHz sits in a band whose slope is within the band plan's range
    let (b, _, k) = kvco_at("tt_typ_typ_typ_27_nom", 20e9).unwrap();
    assert!(b == 10 && k > 0.9e9 && k < 1.5e9, "band {b} KVCO {k}");
}

