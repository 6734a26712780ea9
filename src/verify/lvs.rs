//! Kit KLayout LVS, with a guard against its false passes: `run_lvs.py` exits 0 on a mismatch, and after a
//! KLayout crash its summary can still say PASS.  A match needs all of: exit code 0, an `Outcome` line that
//! says PASS / match, `Errors 0`, and a `.lvsdb` whose cross-reference marks every circuit as matched.

use super::{kit_tech, run_tool};
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};
use std::time::Instant;

#[derive(Clone, Debug, PartialEq)]
pub enum LvsOutcome {
    Match,
    /// The netlists differ; the reason quotes the tool.
    Mismatch(String),
    /// The tool did not produce a trustworthy answer.
    ToolFailure(String),
}

impl LvsOutcome { pub fn is_match(&self) -> bool { *self == LvsOutcome::Match } }

#[derive(Clone, Debug)]
pub struct LvsResult { pub outcome: LvsOutcome, pub run_dir: PathBuf, pub seconds: f64 }

/// Run the kit LVS of `gds` against `cdl` in `run_dir` (emptied first).  `Err` only when the tool cannot start.
pub fn run_lvs(gds: &Path, cdl: &Path, run_dir: &Path, topcell: Option<&str>) -> Result<LvsResult> {
    run_lvs_mode(gds, cdl, run_dir, topcell, false)
}

/// As `run_lvs`, with `deep` = `--run_mode=deep` (hierarchical; kit cells keep their own pin labels inside).
pub fn run_lvs_mode(gds: &Path, cdl: &Path, run_dir: &Path, topcell: Option<&str>, deep: bool) -> Result<LvsResult> {
    let t0 = Instant::now();
    if run_dir.exists() { std::fs::remove_dir_all(run_dir).ok(); }
    std::fs::create_dir_all(run_dir)?;
    let run_dir = &std::fs::canonicalize(run_dir)?;
    let gds = std::fs::canonicalize(gds).with_context(|| format!("LVS layout {}", gds.display()))?;
    let cdl = std::fs::canonicalize(cdl).with_context(|| format!("LVS netlist {}", cdl.display()))?;
    let script = kit_tech().join("lvs/run_lvs.py");
    let mut args = vec![script.to_string_lossy().to_string(), format!("--layout={}", gds.display()),
        format!("--netlist={}", cdl.display()), format!("--run_dir={}", run_dir.display())];
    if let Some(t) = topcell { args.push(format!("--topcell={t}")); }
    if deep { args.push("--run_mode=deep".into()); }
    let a: Vec<&str> = args.iter().map(|s| s.as_str()).collect();
    let out = run_tool("/opt/eda/bin/python", &a, run_dir, "lvs.out")?;
    let outcome = judge(run_dir, &out.text, out.code);
    Ok(LvsResult { outcome, run_dir: run_dir.to_path_buf(), seconds: t0.elapsed().as_secs_f64() })
}

/// The value column of a summary-table row `| Key | value |`.
fn table_value(log: &str, key: &str) -> Option<String> {
    log.lines().rev().find_map(|l| {
        let cols: Vec<&str> = l.split('|').map(|s| s.trim()).collect();
        let i = cols.iter().position(|c| *c == key)?;
        cols.get(i + 1).map(|s| s.to_string())
    })
}

/// Decide the outcome from the tool's console text, exit code and run directory.
pub fn judge(run_dir: &Path, log: &str, exit: Option<i32>) -> LvsOutcome {
    if exit != Some(0) { return LvsOutcome::ToolFailure(format!("run_lvs.py exited with {exit:?}")); }
    for crash in ["Traceback (most recent call last)", "Segmentation fault", "RuntimeError", "Internal error"] {
        if log.contains(crash) { return LvsOutcome::ToolFailure(format!("tool log contains '{crash}'")); }
    }
    let Some(outcome) = table_value(log, "Outcome") else { return LvsOutcome::ToolFailure("no Outcome line in the tool log".into()) };
    let errors = table_value(log, "Errors").and_then(|s| s.parse::<u64>().ok());
    let lvsdb = std::fs::read_dir(run_dir).ok().and_then(|d| d.filter_map(|e| e.ok()).map(|e| e.path())
        .find(|p| p.extension().map(|x| x == "lvsdb").unwrap_or(false)));
    let Some(lvsdb) = lvsdb else { return LvsOutcome::ToolFailure(format!("no .lvsdb written (Outcome: {outcome})")) };
    let db = std::fs::read_to_string(&lvsdb).unwrap_or_default();
    let xref = lvsdb_xref_status(&db);
    let says_fail = outcome.contains("FAIL") || outcome.to_lowercase().contains("not match");
    if says_fail {
        let why: Vec<String> = db.lines().filter_map(|l| l.trim().strip_prefix("M(E B('").map(|s| s.trim_end_matches("'))").to_string())).take(6).collect();
        return LvsOutcome::Mismatch(if why.is_empty() { outcome } else { format!("{outcome}: {}", why.join("; ")) });
    }
    if !outcome.contains("PASS") { return LvsOutcome::ToolFailure(format!("unrecognised Outcome '{outcome}'")); }
    if errors != Some(0) { return LvsOutcome::ToolFailure(format!("Outcome PASS but Errors = {errors:?}")); }
    match xref {
        Err(e) => LvsOutcome::ToolFailure(format!("Outcome PASS but {}: {e}", lvsdb.display())),
        Ok(false) => LvsOutcome::Mismatch(format!("Outcome PASS but {} marks a circuit as not matching", lvsdb.display())),
        Ok(true) => LvsOutcome::Match,
    }
}

/// The cross-reference section (`Z(` at top level) of a KLayout lvsdb: every `X(layout ref status` entry must have
/// status `1` (match).  Ok(false) if any is X/mismatch; Err if the section is missing or empty.
pub fn lvsdb_xref_status(db: &str) -> Result<bool, String> {
    if !db.starts_with("#%lvsdb-klayout") { return Err("not a KLayout lvsdb".into()); }
    let Some(z) = db.lines().position(|l| l == "Z(") else { return Err("no cross-reference section".into()) };
    let mut n = 0;
    for l in db.lines().skip(z + 1) {
        let t = l.strip_prefix(" X(").map(|s| s.trim());
        if let Some(t) = t {
            n += 1;
            let f: Vec<&str> = t.split_whitespace().collect();
            if f.len() < 3 || f[2] != "1" { return Ok(false); }
        }
    }
    if n == 0 { return Err("cross-reference lists no circuit".into()); }
    Ok(true)
}

/// Kit devices that the LVS reader wants with a SPICE element letter instead of a subcircuit call.
fn cdl_prefix(model: &str) -> Option<char> {
    let m = model.to_lowercase();
    if m.starts_with("sg13_lv_") || m.starts_with("sg13_hv_") { return Some('M'); }
    if matches!(m.as_str(), "rppd" | "rsil" | "rhigh") { return Some('R'); }
    if m == "cap_cmim" || m == "cap_rfcmim" { return Some('C'); }
    if m.starts_with("npn13g2") || m.starts_with("pnpmpa") { return Some('Q'); }
    None
}

/// CDL from our SPICE subcircuits: kit-device calls `X<name> ... <model> k=v` become `M/R/C/Q<name> ...`, other lines
/// pass through; `includes` become quoted `.INCLUDE "path"` lines.
pub fn spice_to_cdl(spice: &str, includes: &[&Path]) -> String {
    let mut out = String::from("* CDL written by lobench\n");
    for i in includes { out.push_str(&format!(".INCLUDE \"{}\"\n", i.display())); }
    for line in spice.lines() {
        let t = line.trim_start();
        if t.starts_with(['X', 'x']) {
            let toks: Vec<&str> = t.split_whitespace().collect();
            if let Some(model) = toks.iter().rev().find(|s| !s.contains('=')) {
                if let Some(p) = cdl_prefix(model) {
                    out.push_str(&format!("{p}{}\n", &t[1..]));
                    continue;
                }
            }
        }
        out.push_str(line);
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn cdl_maps_device_calls_and_quotes_includes() {
        let c = spice_to_cdl(".subckt m a b vss\nXM1 a a vss vss sg13_lv_nmos w=4u l=1u ng=2\nXR1 a b vss rppd w=0.5u l=2u\nXsub a b other\n.ends\n", &[Path::new("/x y/s.cdl")]);
        assert!(c.contains(".INCLUDE \"/x y/s.cdl\""));
        assert!(c.contains("\nMM1 a a vss vss sg13_lv_nmos w=4u l=1u ng=2\n"));
        assert!(c.contains("\nRR1 a b vss rppd"));
        assert!(c.contains("\nXsub a b other\n"));
    }
    #[test]
    fn xref_status() {
        assert_eq!(lvsdb_xref_status("#%lvsdb-klayout\nJ(\n)\nZ(\n X(T1 T1 1\n  Z(\n  )\n )\n)\n"), Ok(true));
        assert_eq!(lvsdb_xref_status("#%lvsdb-klayout\nZ(\n X(T1 T1 X\n )\n)\n"), Ok(false));
        assert!(lvsdb_xref_status("#%lvsdb-klayout\nJ(\n)\n").is_err());
    }
}
