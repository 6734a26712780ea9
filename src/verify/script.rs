//! Hook for layout-rule scripts of our own (e.g. the VCO guard-ring check): a KLayout Python script run with
//! `klayout -zz -rd gds=<file> [-rd key=value ...] -r script.py`.
//!
//! Protocol: the script reads `gds` (and other `-rd` variables) as Python globals, prints one line per violation
//! `VIOLATION <rule> <x_um> <y_um> <message...>` and, as its very last act, `LOBENCH_SCRIPT_DONE`.  A run without
//! the done line, or with a non-zero exit, is a tool failure (so a crashed script never reads as clean).

use super::run_tool;
use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Violation { pub rule: String, pub x: f64, pub y: f64, pub message: String }

/// Run `script` on `gds` in `run_dir`; returns the violations it printed.
pub fn run_layout_script(script: &Path, gds: &Path, vars: &[(&str, &str)], run_dir: &Path) -> Result<Vec<Violation>> {
    std::fs::create_dir_all(run_dir)?;
    let gds = std::fs::canonicalize(gds).with_context(|| format!("script input {}", gds.display()))?;
    let script = std::fs::canonicalize(script).with_context(|| format!("script {}", script.display()))?;
    let mut args: Vec<String> = vec!["-zz".into(), "-rd".into(), format!("gds={}", gds.display())];
    for (k, v) in vars { args.push("-rd".into()); args.push(format!("{k}={v}")); }
    args.push("-r".into());
    args.push(script.display().to_string());
    let a: Vec<&str> = args.iter().map(|s| s.as_str()).collect();
    let out = run_tool("klayout", &a, run_dir, "script.out")?;
    if out.code != Some(0) { bail!("layout script {} exited with {:?}; see {}/script.out", script.display(), out.code, run_dir.display()); }
    parse_violations(&out.text).with_context(|| format!("layout script {}", script.display()))
}

/// Parse the protocol above.
pub fn parse_violations(text: &str) -> Result<Vec<Violation>> {
    if !text.lines().any(|l| l.trim() == "LOBENCH_SCRIPT_DONE") { bail!("the script did not finish (no LOBENCH_SCRIPT_DONE line)"); }
    let mut v = vec![];
    for l in text.lines() {
        let Some(rest) = l.trim().strip_prefix("VIOLATION ") else { continue };
        let mut it = rest.splitn(4, ' ');
        let (Some(rule), Some(x), Some(y)) = (it.next(), it.next(), it.next()) else { bail!("bad violation line '{l}'") };
        v.push(Violation { rule: rule.into(), x: x.parse().with_context(|| format!("x in '{l}'"))?, y: y.parse().with_context(|| format!("y in '{l}'"))?,
            message: it.next().unwrap_or("").to_string() });
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn parses_and_requires_done() {
        let v = parse_violations("x\nVIOLATION GR.1 1.5 -2 ring open here\nLOBENCH_SCRIPT_DONE\n").unwrap();
        assert_eq!(v, vec![Violation { rule: "GR.1".into(), x: 1.5, y: -2.0, message: "ring open here".into() }]);
        assert!(parse_violations("VIOLATION GR.1 1 2 m\n").is_err());
        assert!(parse_violations("VIOLATION GR.1 a 2 m\nLOBENCH_SCRIPT_DONE\n").is_err());
        assert!(parse_violations("LOBENCH_SCRIPT_DONE\n").unwrap().is_empty());
    }
}
