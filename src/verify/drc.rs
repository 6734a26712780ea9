//! Full KLayout DRC deck of the kit (extra rules included, density off).

use super::{kit_tech, run_tool};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Violations per rule name (only rules with at least one item are listed).
#[derive(Clone, Debug)]
pub struct DrcReport { pub counts: BTreeMap<String, usize>, pub run_dir: PathBuf, pub seconds: f64 }

impl DrcReport {
    pub fn total(&self) -> usize { self.counts.values().sum() }
    pub fn clean(&self) -> bool { self.counts.is_empty() }
    pub fn count(&self, rule: &str) -> usize { self.counts.get(rule).copied().unwrap_or(0) }
    /// One line: `DRC clean (12.3 s)` or `DRC 3 errors: M1.b 2, V1.a 1 (12.3 s)`.
    pub fn summary(&self) -> String {
        if self.clean() { return format!("DRC clean ({:.1} s)", self.seconds); }
        let parts: Vec<String> = self.counts.iter().map(|(k, v)| format!("{k} {v}")).collect();
        format!("DRC {} errors: {} ({:.1} s)", self.total(), parts.join(", "), self.seconds)
    }
}

/// Run `run_drc.py --path=gds --run_dir=run_dir --no_density --mp=1 --density_thr=1` (one process, one
/// KLayout thread: the deck's `threads` switch comes from `--density_thr`, whose default is every core,
/// and the job gate counts one core per tool run; the run dir is emptied first, so a stale report is
/// never read).  Error on a tool failure: no or truncated `*_full.lyrdb`, an exit code other than 0/1, or an exit
/// code that disagrees with the report (1 with no items, 0 with items).
pub fn run_drc(gds: &Path, run_dir: &Path) -> Result<DrcReport> {
    let t0 = Instant::now();
    if run_dir.exists() { std::fs::remove_dir_all(run_dir).ok(); }
    std::fs::create_dir_all(run_dir)?;
    let run_dir = &std::fs::canonicalize(run_dir)?;
    let gds = std::fs::canonicalize(gds).with_context(|| format!("DRC input {}", gds.display()))?;
    let script = kit_tech().join("drc/run_drc.py");
    let out = run_tool("/opt/eda/bin/python", &[script.to_str().unwrap(), &format!("--path={}", gds.display()),
        &format!("--run_dir={}", run_dir.display()), "--no_density", "--mp=1", "--density_thr=1"], run_dir, "drc.out")?;
    let lyrdb = std::fs::read_dir(run_dir)?.filter_map(|e| e.ok()).map(|e| e.path())
        .find(|p| p.to_string_lossy().ends_with("_full.lyrdb"));
    let Some(lyrdb) = lyrdb else { bail!("DRC tool failure: no *_full.lyrdb in {} (exit {:?}); see {}/drc.out", run_dir.display(), out.code, run_dir.display()) };
    let text = std::fs::read_to_string(&lyrdb)?;
    let counts = parse_lyrdb(&text).with_context(|| format!("DRC report {}", lyrdb.display()))?;
    let n: usize = counts.values().sum();
    match out.code {
        Some(0) if n == 0 => {}
        Some(1) if n > 0 => {}
        c => bail!("DRC tool failure: exit {c:?} with {n} violations in the report; see {}/drc.out", run_dir.display()),
    }
    Ok(DrcReport { counts, run_dir: run_dir.to_path_buf(), seconds: t0.elapsed().as_secs_f64() })
}

/// Count `<item>`s per `<category>` in a KLayout report database.
pub fn parse_lyrdb(text: &str) -> Result<BTreeMap<String, usize>> {
    if !text.contains("</report-database>") { bail!("report database is truncated"); }
    let mut counts = BTreeMap::new();
    let Some(items_at) = text.find("<items>") else {
        if text.contains("<items />") || text.contains("<items/>") { return Ok(counts); }
        bail!("report database has no <items> section");
    };
    let items = &text[items_at..];
    for chunk in items.split("<item>").skip(1) {
        let cat = chunk.split("<category>").nth(1).and_then(|s| s.split("</category>").next())
            .ok_or_else(|| anyhow::anyhow!("an <item> without <category>"))?;
        let cat = cat.trim().trim_matches('\'').trim_matches('"').to_string();
        *counts.entry(cat).or_insert(0) += 1;
    }
    Ok(counts)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn counts_items_per_rule() {
        let t = "<report-database><categories><category><name>M1.b</name></category></categories><items>\n <item>\n <tags />\n <category>'M1.b'</category>\n</item><item><category>'M1.b'</category></item><item><category>'V1.a'</category></item></items></report-database>";
        let c = parse_lyrdb(t).unwrap();
        assert_eq!(c["M1.b"], 2);
        assert_eq!(c["V1.a"], 1);
        assert_eq!(c.len(), 2);
    }
    #[test]
    fn truncated_report_is_an_error() {
        assert!(parse_lyrdb("<report-database><items><item><category>'M1.b'</category>").is_err());
        assert!(parse_lyrdb("<report-database><items>\n</items></report-database>").unwrap().is_empty());
    }
}
