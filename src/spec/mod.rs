//! The one specification table (`spec/pll.toml`), the per-bench corner sets
//! (`spec/corners.toml`), and the holding of measured figures against limits.
//!
//! A row carries the brief's figure beside its limit.  A limit may be revised
//! once, at the first milestone, from the hand analysis: the revision names its
//! reason as an anchor in docs/hand-analysis.md, and the brief's figure stays.

use crate::pdk::corners::{full_set, Corner, Sensitivity};
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use toml::Spanned;

pub mod unmet;

/// Units a row may use.  A typo here is a real error: a figure in the wrong
/// unit would be held against the wrong number.
pub const UNITS: &[&str] = &["GHz", "MHz", "%", "ratio", "uA", "ps", "dBc", "dBc/Hz", "us", "dBm", "mW", "mm2", "deg", "dB"];

/// Every row of the brief; none may be dropped from the table.
pub const BRIEF_ROWS: &[&str] = &[
    "tuning_low", "tuning_high", "band_overlap", "kvco_ratio", "pump_current", "pump_mismatch", "pfd_dead_zone",
    "ref_spur", "phase_noise", "lock_time", "output_power", "total_power", "area",
];

/// Rows of our own design, not in the brief (the stability of every local feedback loop,
/// issue 13).  Such a row says why it exists and why its limit is what it is (`why`), and its
/// `brief` field says that the brief has no such figure.
pub const DESIGN_ROWS: &[&str] = &["loop_phase_margin", "loop_gain_margin", "loop_ring_decay", "post_layout_shift"];

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawTable { row: Vec<Spanned<RawRow>> }

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRow {
    key: Spanned<String>,
    title: String,
    unit: Spanned<String>,
    min: Option<f64>,
    max: Option<f64>,
    /// The brief's figure, as the brief says it.
    brief: String,
    /// A reference figure printed beside (the thesis's 3 dBm drive).
    beside: Option<String>,
    bench: String,
    corners: Spanned<String>,
    /// A design row's reason (required there, refused on a brief row).
    why: Option<String>,
    revision: Option<Spanned<RawRevision>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawRevision { min: Option<f64>, max: Option<f64>, reason: Spanned<String> }

#[derive(Clone, Debug)]
pub struct Revision { pub min: Option<f64>, pub max: Option<f64>, pub reason: String }

#[derive(Clone, Debug)]
pub struct Row {
    pub key: String,
    pub title: String,
    pub unit: String,
    /// The brief's limit (before any revision).
    pub brief_min: Option<f64>,
    pub brief_max: Option<f64>,
    pub brief: String,
    pub beside: Option<String>,
    pub bench: String,
    pub corners: String,
    /// A design row's reason (None on the brief's rows).
    pub why: Option<String>,
    pub revision: Option<Revision>,
    pub line: usize,
}

impl Row {
    /// The limit in force: the revision if there is one, else the brief's.
    pub fn limit(&self) -> (Option<f64>, Option<f64>) {
        match &self.revision { Some(r) => (r.min, r.max), None => (self.brief_min, self.brief_max) }
    }
    pub fn limit_text(&self) -> String {
        match self.limit() {
            (Some(a), Some(b)) => format!("{a}..{b} {}", self.unit),
            (Some(a), None) => format!(">= {a} {}", self.unit),
            (None, Some(b)) => format!("<= {b} {}", self.unit),
            (None, None) => "-".into(),
        }
    }
    /// Signed margin: positive when inside the limit, in the row's unit.
    pub fn margin(&self, v: f64) -> f64 {
        let (lo, hi) = self.limit();
        let a = lo.map(|l| v - l).unwrap_or(f64::INFINITY);
        let b = hi.map(|h| h - v).unwrap_or(f64::INFINITY);
        a.min(b)
    }
    pub fn passes(&self, v: f64) -> bool { self.margin(v) >= 0.0 }
}

#[derive(Clone, Debug)]
pub struct Table { pub rows: Vec<Row> }

/// Units in decibels: a factor of 2 (in power) is 10 log10 2 = 3.01 dB either way.
pub const DB_UNITS: &[&str] = &["dB", "dBc", "dBc/Hz", "dBm"];

/// May a limit move from the brief's `brief` to `new` (a limit changes once, by a factor of 2 at
/// most)?  Linear units: new/brief within 0.5..2 (a zero limit cannot move: no factor reaches
/// another value).  Decibel units: within 3.01 dB.
pub fn within_factor_2(unit: &str, brief: f64, new: f64) -> bool {
    if DB_UNITS.contains(&unit) { return (new - brief).abs() <= 10.0 * 2f64.log10() + 1e-9; }
    if brief == 0.0 { return new == 0.0; }
    let r = new / brief;
    (0.5 - 1e-12..=2.0 + 1e-12).contains(&r)
}

fn factor_2_rule(unit: &str) -> &'static str {
    if DB_UNITS.contains(&unit) { "in decibels a factor of 2 is 3.01 dB" } else { "a limit moves by a factor of 2 at most; a zero limit not at all" }
}

fn line_of(src: &str, byte: usize) -> usize { src[..byte.min(src.len())].matches('\n').count() + 1 }

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let src = std::fs::read_to_string(path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
        Table::parse(&src).map_err(|e| anyhow!("{}: {e}", path.display()))
    }

    pub fn parse(src: &str) -> Result<Table> {
        // toml's own errors (unknown key, duplicate [row.revision], bad type)
        // already name the line, column and key.
        let raw: RawTable = toml::from_str(src).map_err(|e| anyhow!("{}", e.to_string().trim_end()))?;
        let mut rows = vec![];
        for r in raw.row {
            let line = line_of(src, r.span().start);
            let r = r.into_inner();
            let kl = line_of(src, r.key.span().start);
            let key = r.key.get_ref().clone();
            if !UNITS.contains(&r.unit.get_ref().as_str()) {
                bail!("line {}: field `unit` of row `{key}`: unknown unit '{}' (known: {})",
                    line_of(src, r.unit.span().start), r.unit.get_ref(), UNITS.join(" "));
            }
            if r.min.is_none() && r.max.is_none() { bail!("line {kl}: row `{key}` has neither `min` nor `max`"); }
            if !["typ", "ci", "full"].contains(&r.corners.get_ref().as_str()) {
                bail!("line {}: field `corners` of row `{key}`: '{}' is not a corner set (typ ci full)",
                    line_of(src, r.corners.span().start), r.corners.get_ref());
            }
            let revision = match r.revision {
                None => None,
                Some(rv) => {
                    let rl = line_of(src, rv.span().start);
                    let rv = rv.into_inner();
                    if rv.min.is_none() && rv.max.is_none() { bail!("line {rl}: field `revision` of row `{key}` gives no new limit"); }
                    if !rv.reason.get_ref().contains("docs/hand-analysis.md#") {
                        bail!("line {}: field `revision.reason` of row `{key}` must point into docs/hand-analysis.md#<anchor>",
                            line_of(src, rv.reason.span().start));
                    }
                    for (side, brief, new) in [("min", r.min, rv.min), ("max", r.max, rv.max)] {
                        match (brief, new) {
                            (None, Some(_)) => bail!("line {rl}: field `revision.{side}` of row `{key}`: the brief has no {side}; a revision changes a limit, it adds none"),
                            (Some(b), Some(n)) if !within_factor_2(r.unit.get_ref(), b, n) =>
                                bail!("line {rl}: field `revision.{side}` of row `{key}`: {n} is beyond a factor of 2 of the brief's {b} {} ({})", r.unit.get_ref(), factor_2_rule(r.unit.get_ref())),
                            _ => {}
                        }
                    }
                    Some(Revision { min: rv.min, max: rv.max, reason: rv.reason.into_inner() })
                }
            };
            if rows.iter().any(|x: &Row| x.key == key) { bail!("line {kl}: field `key`: row `{key}` appears twice"); }
            let design = DESIGN_ROWS.contains(&key.as_str());
            if !BRIEF_ROWS.contains(&key.as_str()) && !design {
                bail!("line {kl}: field `key`: `{key}` is not a row of the brief ({}) nor a design row ({})", BRIEF_ROWS.join(" "), DESIGN_ROWS.join(" "));
            }
            match (design, &r.why) {
                (true, None) => bail!("line {kl}: row `{key}` is a design row (not in the brief): field `why` must give its reason"),
                (false, Some(_)) => bail!("line {kl}: row `{key}` is a row of the brief: field `why` is for design rows only"),
                _ => {}
            }
            rows.push(Row { key, title: r.title, unit: r.unit.into_inner(), brief_min: r.min, brief_max: r.max, brief: r.brief,
                beside: r.beside, bench: r.bench, corners: r.corners.into_inner(), why: r.why, revision, line });
        }
        let end = src.lines().count();
        for k in BRIEF_ROWS {
            if !rows.iter().any(|r| r.key == *k) { bail!("line {end} (end of table): field `key`: the brief's row `{k}` is missing"); }
        }
        Ok(Table { rows })
    }

    pub fn row(&self, key: &str) -> Option<&Row> { self.rows.iter().find(|r| r.key == key) }

    pub fn print(&self) {
        println!("{:<15} {:<44} {:>18} {:>16}  {:<16} {:<6} {}", "row", "quantity", "limit", "brief", "bench", "set", "revision");
        for r in &self.rows {
            let brief = match &r.beside { Some(b) => format!("{} ({b})", r.brief), None => r.brief.clone() };
            let rev = match (&r.revision, &r.why) {
                (Some(v), _) => format!("revised: {}", v.reason),
                (None, Some(_)) => "design row (spec/pll.toml gives why)".into(),
                (None, None) => "confirmed".into(),
            };
            println!("{:<15} {:<44} {:>18} {:>16}  {:<16} {:<6} {}", r.key, r.title, r.limit_text(), brief, r.bench, r.corners, rev);
        }
    }
}

/// The specification folder: `spec` of the working tree (no switch: nothing may point the checks
/// at another table).
pub fn spec_dir() -> std::path::PathBuf { "spec".into() }

pub fn table() -> Result<Table> { Table::load(&spec_dir().join("pll.toml")) }

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerFile { bench: BTreeMap<String, BenchCorners> }

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BenchCorners {
    /// Corner libraries the bench is sensitive to: mos hbt res cap.
    sensitive: Vec<String>,
    /// typ plus the extremes the hand analysis chose (docs/hand-analysis.md).
    ci: Vec<String>,
    why: String,
}

/// The corners of a named set for a bench: `typ`, `ci` (from spec/corners.toml) or `full`.
pub fn corner_set(bench: &str, set: &str) -> Result<Vec<Corner>> {
    if set == "typ" { return Ok(vec![Corner::TYP]); }
    let path = spec_dir().join("corners.toml");
    let src = std::fs::read_to_string(&path).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let f: CornerFile = toml::from_str(&src).map_err(|e| anyhow!("{}: {e}", path.display()))?;
    let b = f.bench.get(bench).ok_or_else(|| anyhow!("{}: no corners for bench `{bench}`", path.display()))?;
    let _ = &b.why;
    match set {
        "ci" => b.ci.iter().map(|s| Corner::parse(s)).collect(),
        "full" => {
            let mut s = Sensitivity::default();
            for x in &b.sensitive {
                match x.as_str() { "mos" => s.mos = true, "hbt" => s.hbt = true, "res" => s.res = true, "cap" => s.cap = true,
                    o => bail!("{}: bench `{bench}`: unknown library `{o}`", path.display()) }
            }
            Ok(full_set(s))
        }
        o => bail!("unknown corner set `{o}` (typ ci full)"),
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize, PartialOrd, Ord)]
pub enum View { Schematic, Extracted }

/// One measured figure: a row of the table, at one corner, from one view.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Figure {
    pub row: String,
    pub bench: String,
    pub corner: String,
    pub view: View,
    pub value: f64,
}

/// Print every figure against its row's limit with its margin; Ok(false) if any fails.
pub fn check(figs: &[Figure]) -> Result<bool> {
    let t = table()?;
    check_with(&t, figs)
}

/// Hold each figure against its row; Ok(false) if any fails.  A figure past its limit that the
/// list of unmet figures (spec/unmet.toml) holds is printed as `FAIL (listed)` and does not fail
/// the check; a listed figure that passes fails it (the list must stay true).
pub fn check_with(t: &Table, figs: &[Figure]) -> Result<bool> {
    let list = unmet::load(t)?;
    check_against(t, &list, figs)
}

/// `check_with` against a given list of unmet figures.
pub fn check_against(t: &Table, list: &[unmet::Unmet], figs: &[Figure]) -> Result<bool> {
    let list = list.to_vec();
    let mut all = true;
    for f in figs {
        let r = t.row(&f.row).ok_or_else(|| anyhow!("figure for unknown row `{}`", f.row))?;
        let pass = r.passes(f.value);
        let listed = unmet::find(&list, f);
        let (ok, word) = match (pass, listed) {
            (true, None) => (true, "pass".to_string()),
            (false, None) => (false, "FAIL".to_string()),
            (false, Some(u)) => (true, format!("FAIL (listed in spec/unmet.toml line {}, measured {} on {})", u.line, u.value, u.commit)),
            (true, Some(u)) => (false, format!("pass, but LISTED as unmet (spec/unmet.toml line {}): remove the entry", u.line)),
        };
        all &= ok;
        println!("  {:<14} {:<24} {:<10} {:>10.4} {:<7} limit {:<16} margin {:>+9.4}  {}",
            f.row, f.corner, format!("{:?}", f.view), f.value, r.unit, r.limit_text(), r.margin(f.value), word);
    }
    Ok(all)
}

#[derive(Serialize, Deserialize, Default)]
struct FigureFile {
    /// Where the figures came from: the commit the binary ran on (with "+dirty" when the work
    /// tree had changes) and when.  The datasheet prints it per cell, because `make` may
    /// assemble figures of runs made on different commits.
    #[serde(default)]
    provenance: Option<Provenance>,
    figure: Vec<Figure>,
}

#[derive(Serialize, Deserialize, Default, Clone, Debug, PartialEq)]
pub struct Provenance { pub commit: String, pub written: String }

static PROVENANCE: std::sync::OnceLock<Provenance> = std::sync::OnceLock::new();

impl Provenance {
    /// Fix the provenance at process start (`lobench` calls it first), so a commit made while a
    /// long run is going does not relabel its figures; later calls return the same value.
    pub fn of_this_run() -> Provenance { PROVENANCE.get_or_init(Provenance::now).clone() }
    pub fn now() -> Provenance {
        let git = |args: &[&str]| std::process::Command::new("git").args(args).output().ok()
            .filter(|o| o.status.success()).map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string());
        let mut commit = git(&["rev-parse", "--short", "HEAD"]).unwrap_or_else(|| "unknown".into());
        if git(&["status", "--porcelain", "--untracked-files=no"]).is_some_and(|s| !s.is_empty()) { commit += "+dirty"; }
        let written = std::process::Command::new("date").args(["-u", "+%Y-%m-%d %H:%M UTC"]).output().ok()
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string()).unwrap_or_default();
        Provenance { commit, written }
    }
}

pub fn results_dir() -> std::path::PathBuf { crate::sim::build_root().join("results") }

/// Save a cell's figures for the datasheet (build/results/<cell>.toml), replacing older ones,
/// with the commit and time of the run.
pub fn save_figures(cell: &str, figs: &[Figure]) -> Result<()> {
    let text = toml::to_string(&FigureFile { provenance: Some(Provenance::of_this_run()), figure: figs.to_vec() })?;
    crate::sim::write_atomic(&results_dir().join(format!("{cell}.toml")), &text)
}

/// The provenance of a cell's saved figures (None for files written before it was recorded).
pub fn load_provenance(cell: &str) -> Option<Provenance> {
    let p = results_dir().join(format!("{cell}.toml"));
    toml::from_str::<FigureFile>(&std::fs::read_to_string(p).ok()?).ok()?.provenance
}

pub fn load_figures(cell: &str) -> Result<Vec<Figure>> {
    let p = results_dir().join(format!("{cell}.toml"));
    let f: FigureFile = toml::from_str(&std::fs::read_to_string(&p)?)?;
    Ok(f.figure)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn margin_signs() {
        let r = Row { key: "x".into(), title: "".into(), unit: "%".into(), brief_min: None, brief_max: Some(2.0), brief: "".into(),
            beside: None, bench: "".into(), corners: "ci".into(), why: None, revision: None, line: 1 };
        assert!(r.passes(1.5) && !r.passes(2.5));
        assert!((r.margin(1.5) - 0.5).abs() < 1e-12);
        let mut r2 = r.clone();
        r2.revision = Some(Revision { min: None, max: Some(3.0), reason: "docs/hand-analysis.md#x".into() });
        assert!(r2.passes(2.5));
    }
}
