//! Small hand-written SVG plots for the datasheet (docs/plots/, committed; a few kB each).

use super::CornerResult;
use super::mc::Yield;
use anyhow::Result;
use std::fmt::Write;

pub fn plots_dir() -> std::path::PathBuf { "docs/plots".into() }

const W: f64 = 480.0;
const H: f64 = 300.0;
const L: f64 = 60.0; // left margin
const B: f64 = 40.0; // bottom margin
const T: f64 = 20.0;
const R: f64 = 130.0;
const COLORS: [&str; 7] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf"];

/// A line plot: series of (label, points); axis ranges; optional horizontal limit line.
pub fn line_plot(title: &str, xlabel: &str, ylabel: &str, series: &[(String, Vec<(f64, f64)>)], x: (f64, f64), y: (f64, f64), limit: Option<f64>) -> String {
    let px = |v: f64| L + (v - x.0) / (x.1 - x.0) * (W - L - R);
    let py = |v: f64| H - B - (v - y.0) / (y.1 - y.0) * (H - B - T);
    let mut s = format!("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{W}\" height=\"{H}\" font-family=\"sans-serif\" font-size=\"11\">\n<rect width=\"{W}\" height=\"{H}\" fill=\"white\"/>\n");
    writeln!(s, "<text x=\"{}\" y=\"14\" text-anchor=\"middle\">{title}</text>", (W - R + L) / 2.0).ok();
    writeln!(s, "<rect x=\"{L}\" y=\"{T}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"black\"/>", W - L - R, H - B - T).ok();
    for k in 0..=4 {
        let xv = x.0 + (x.1 - x.0) * k as f64 / 4.0;
        let yv = y.0 + (y.1 - y.0) * k as f64 / 4.0;
        writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>", px(xv), H - B + 14.0, trim(xv)).ok();
        writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>", L - 4.0, py(yv) + 4.0, trim(yv)).ok();
    }
    writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{xlabel}</text>", (W - R + L) / 2.0, H - 6.0).ok();
    writeln!(s, "<text x=\"14\" y=\"{:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 14 {:.1})\">{ylabel}</text>", (H - B + T) / 2.0, (H - B + T) / 2.0).ok();
    if let Some(l) = limit {
        writeln!(s, "<line x1=\"{L}\" x2=\"{}\" y1=\"{:.1}\" y2=\"{:.1}\" stroke=\"gray\" stroke-dasharray=\"4 3\"/>", W - R, py(l), py(l)).ok();
    }
    for (i, (name, pts)) in series.iter().enumerate() {
        let c = COLORS[i % COLORS.len()];
        let d: Vec<String> = pts.iter().map(|(a, b)| format!("{:.1},{:.1}", px(*a), py(b.clamp(y.0, y.1)))).collect();
        writeln!(s, "<polyline fill=\"none\" stroke=\"{c}\" stroke-width=\"1.5\" points=\"{}\"/>", d.join(" ")).ok();
        writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\" fill=\"{c}\">{name}</text>", W - R + 6.0, T + 12.0 + 14.0 * i as f64).ok();
    }
    s += "</svg>\n";
    s
}

fn trim(v: f64) -> String {
    let s = format!("{v:.2}");
    s.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn write_mismatch_plot(rs: &[CornerResult], inom: f64) -> Result<()> {
    let series: Vec<(String, Vec<(f64, f64)>)> = rs.iter().map(|r| {
        let m = r.sweep.mismatch_pct(inom);
        (r.corner.name(), r.sweep.vout.iter().copied().zip(m).collect())
    }).collect();
    let ymax = rs.iter().map(|r| r.worst_pct).fold(2.5f64, f64::max).ceil();
    let svg = line_plot("Pump mismatch |Iup-Idn|/100 uA", "Vout [V]", "mismatch [%]", &series, (0.3, 0.9), (0.0, ymax), Some(2.0));
    std::fs::create_dir_all(plots_dir())?;
    std::fs::write(plots_dir().join("cp_mismatch.svg"), svg)?;
    Ok(())
}

/// Histogram of the samples' worst mismatch, bins of 0.25 %.
pub fn write_histogram(y: &Yield) -> Result<()> {
    let bin = 0.25;
    let maxv = y.samples.iter().map(|s| s.worst_pct).fold(2.5f64, f64::max);
    let nb = (maxv / bin).ceil() as usize + 1;
    let mut h = vec![0usize; nb];
    for s in &y.samples { h[((s.worst_pct / bin) as usize).min(nb - 1)] += 1; }
    let top = *h.iter().max().unwrap_or(&1) as f64;
    let (x0, x1) = (0.0, nb as f64 * bin);
    let px = |v: f64| L + (v - x0) / (x1 - x0) * (W - L - R);
    let py = |v: f64| H - B - v / top * (H - B - T);
    let mut s = line_plot(&format!("Pump MC, {} samples, worst mismatch over 0.3-0.9 V", y.n), "worst mismatch [%]", "samples", &[], (x0, x1), (0.0, top), None);
    s.truncate(s.len() - "</svg>\n".len());
    for (i, &c) in h.iter().enumerate() {
        let a = i as f64 * bin;
        writeln!(s, "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"#1f77b4\" stroke=\"white\"/>", px(a), py(c as f64), px(a + bin) - px(a), py(0.0) - py(c as f64)).ok();
    }
    writeln!(s, "<line x1=\"{:.1}\" x2=\"{:.1}\" y1=\"{T}\" y2=\"{}\" stroke=\"red\" stroke-dasharray=\"4 3\"/>", px(2.0), px(2.0), H - B).ok();
    writeln!(s, "<text x=\"{:.1}\" y=\"{:.1}\">yield {:.1} % [{:.1}, {:.1}]</text>", W - R + 6.0, T + 12.0, 100.0 * y.yield_frac, 100.0 * y.yield_lo, 100.0 * y.yield_hi).ok();
    s += "</svg>\n";
    std::fs::create_dir_all(plots_dir())?;
    std::fs::write(plots_dir().join(format!("cp_mc_hist_{}.svg", y.n)), s)?;
    Ok(())
}
