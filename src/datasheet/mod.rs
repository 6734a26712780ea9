//! Datasheet writer (docs/datasheet.md), in the manner of CACE: every row of the
//! table with its limit and the brief's figure beside it, min/typ/max over the
//! corners measured, the worst margin and pass/fail, per view (schematic,
//! extracted).  A row nobody measured says so; it is never left blank or passed.

use crate::pdk::corners::Corner;
use crate::spec::{self, Figure, View};
use anyhow::Result;
use std::fmt::Write;

/// Extra lines a bench wants in the datasheet (yield, lock run record, notes):
/// build/results/<name>.md, copied in under its own heading.
fn notes() -> Vec<(String, String)> {
    let mut v = vec![];
    if let Ok(rd) = std::fs::read_dir(spec::results_dir()) {
        let mut names: Vec<_> = rd.flatten().map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == "md")).collect();
        names.sort();
        for p in names {
            if let Ok(t) = std::fs::read_to_string(&p) {
                v.push((p.file_stem().unwrap().to_string_lossy().into_owned(), t));
            }
        }
    }
    v
}

pub fn all_figures() -> Vec<Figure> {
    let mut out = vec![];
    if let Ok(rd) = std::fs::read_dir(spec::results_dir()) {
        let mut names: Vec<_> = rd.flatten().map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == "toml")).collect();
        names.sort();
        for p in names {
            if let Ok(f) = spec::load_figures(&p.file_stem().unwrap().to_string_lossy()) { out.extend(f); }
        }
    }
    out
}

/// (results name, provenance) of every saved figure file, sorted by name.
fn provenances() -> Vec<(String, Option<spec::Provenance>)> {
    let mut v = vec![];
    if let Ok(rd) = std::fs::read_dir(spec::results_dir()) {
        let mut names: Vec<String> = rd.flatten().map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == "toml"))
            .map(|p| p.file_stem().unwrap().to_string_lossy().into_owned()).collect();
        names.sort();
        // only figure files (cp_mc.toml and the like are other records)
        for n in names { if spec::load_figures(&n).is_ok() { let p = spec::load_provenance(&n); v.push((n, p)); } }
    }
    v
}

pub fn render(t: &spec::Table, figs: &[Figure], commit: &str, prov: &[(String, Option<spec::Provenance>)]) -> String {
    let mut s = String::new();
    writeln!(s, "# lobench PLL datasheet\n").ok();
    writeln!(s, "Written by `make` (`lobench datasheet`) on commit `{commit}` from the saved figures of the last runs (sources below).").ok();
    writeln!(s, "Limits from `spec/pll.toml`; the brief's figure is printed beside each; revisions point into").ok();
    writeln!(s, "`docs/hand-analysis.md`.  min/typ/max are over the corners run (typ = {}).\n", Corner::TYP).ok();
    writeln!(s, "| row | quantity | limit | brief | view | min | typ | max | corners | worst margin | result |").ok();
    writeln!(s, "|---|---|---|---|---|---|---|---|---|---|---|").ok();
    let mut fails = 0;
    let mut unmeasured = 0;
    for r in &t.rows {
        let brief = match &r.beside { Some(b) => format!("{} ({b})", r.brief), None => r.brief.clone() };
        let mut any = false;
        for view in [View::Schematic, View::Extracted] {
            let v: Vec<&Figure> = figs.iter().filter(|f| f.row == r.key && f.view == view).collect();
            if v.is_empty() { continue; }
            any = true;
            let min = v.iter().map(|f| f.value).fold(f64::INFINITY, f64::min);
            let max = v.iter().map(|f| f.value).fold(f64::NEG_INFINITY, f64::max);
            let typ = v.iter().filter(|f| f.corner == Corner::TYP.name()).map(|f| f.value).next();
            let worst = v.iter().map(|f| r.margin(f.value)).fold(f64::INFINITY, f64::min);
            let mut corners: Vec<&str> = v.iter().map(|f| f.corner.as_str()).collect();
            corners.sort(); corners.dedup();
            let ok = worst >= 0.0;
            if !ok { fails += 1; }
            writeln!(s, "| {} | {} | {} | {} | {:?} | {:.4} | {} | {:.4} | {} | {:+.4} | {} |", r.key, r.title, r.limit_text(), brief, view,
                min, typ.map(|x| format!("{x:.4}")).unwrap_or("-".into()), max, corners.len(), worst, if ok { "pass" } else { "**FAIL**" }).ok();
        }
        if !any {
            unmeasured += 1;
            writeln!(s, "| {} | {} | {} | {} | - | - | - | - | 0 | - | not measured |", r.key, r.title, r.limit_text(), brief).ok();
        }
    }
    writeln!(s, "\n{} rows; {} failing; {} not measured yet.\n", t.rows.len(), fails, unmeasured).ok();
    if figs.iter().any(|f| f.row == "lock_time") {
        writeln!(s, "`lock_time`: a run that never meets the lock definition is recorded as its length + 1 us \
            (81 us for the 80 us run): not locked, not a lock time (cells/pll/lock.rs).\n").ok();
    }
    if !prov.is_empty() {
        writeln!(s, "Figures by source (build/results/<name>.toml: the commit the run was made on, `+dirty` if its work tree had changes):\n").ok();
        writeln!(s, "| results | commit | written |").ok();
        writeln!(s, "|---|---|---|").ok();
        for (name, p) in prov {
            match p {
                Some(p) => writeln!(s, "| {name} | `{}` | {} |", p.commit, p.written).ok(),
                None => writeln!(s, "| {name} | not recorded | - |").ok(),
            };
        }
        writeln!(s).ok();
    }
    let revised: Vec<_> = t.rows.iter().filter(|r| r.revision.is_some()).collect();
    if !revised.is_empty() {
        writeln!(s, "## Revised limits\n").ok();
        for r in revised {
            writeln!(s, "- `{}`: brief {} -> {} ({})", r.key, r.brief, r.limit_text(), r.revision.as_ref().unwrap().reason).ok();
        }
        writeln!(s).ok();
    }
    writeln!(s, "## Figures per corner\n").ok();
    writeln!(s, "| row | bench | corner | view | value | margin |").ok();
    writeln!(s, "|---|---|---|---|---|---|").ok();
    for f in figs {
        if let Some(r) = t.row(&f.row) {
            writeln!(s, "| {} | {} | {} | {:?} | {:.4} {} | {:+.4} |", f.row, f.bench, f.corner, f.view, f.value, r.unit, r.margin(f.value)).ok();
        }
    }
    // Monte Carlo yield of the pump: `make yield`'s run (cp_yield.toml, >= 500 samples) and the
    // CI sign-off's short run (cp_mc.toml), each as recorded.
    let mc: Vec<(&str, String)> = [("`make yield`", "cp_yield.toml"), ("the pump sign-off (`lobench signoff cp`: 40 samples in the short form, 200 in the long)", "cp_mc.toml")].iter()
        .filter_map(|(who, f)| std::fs::read_to_string(spec::results_dir().join(f)).ok().map(|t| (*who, t))).collect();
    if !mc.is_empty() {
        writeln!(s, "## Monte Carlo yield (pump mismatch)\n").ok();
        writeln!(s, "Yield = share of samples whose worst |Iup-Idn|/100 uA over 0.3-0.9 V passes `pump_mismatch` (<= 2 %); \
            interval: Wilson 95 %.\n").ok();
        for (who, t) in mc {
            let g = |k: &str| t.lines().find_map(|l| l.strip_prefix(&format!("{k} = "))).map(|v| v.trim_matches('"').to_string()).unwrap_or("-".into());
            writeln!(s, "- {who}: {} fixed-seed mismatch samples at {}: {} pass ({} simulation failures, counted as failures): \
                yield {}, 95 % interval {}..{}; mismatch at 0.6 V mean {} %, sigma {} %; worst over 0.3-0.9 V mean {} %, sigma {} %.",
                g("samples"), g("corner"), g("passes"), g("sim_failures"), g("yield"), g("yield_lo95"), g("yield_hi95"),
                g("mean_06_pct"), g("sigma_06_pct"), g("mean_worst_pct"), g("sigma_worst_pct")).ok();
        }
        writeln!(s).ok();
    }
    // the committed plots (small SVGs written by the benches)
    if let Ok(rd) = std::fs::read_dir("docs/plots") {
        let mut v: Vec<String> = rd.flatten().map(|e| e.file_name().to_string_lossy().into_owned()).filter(|n| n.ends_with(".svg")).collect();
        v.sort();
        if !v.is_empty() {
            writeln!(s, "## Plots\n").ok();
            for n in v { writeln!(s, "![{n}](plots/{n})").ok(); }
            writeln!(s).ok();
        }
    }
    for (name, text) in notes() {
        writeln!(s, "\n## {name}\n\n{}", text.trim_end()).ok();
    }
    s
}

pub fn write() -> Result<()> {
    let t = spec::table()?;
    let commit = std::process::Command::new("git").args(["rev-parse", "--short", "HEAD"]).output()
        .ok().map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string()).unwrap_or_default();
    let mut text = render(&t, &all_figures(), &commit, &provenances());
    text += &render_unmet(&spec::unmet::load(&t)?, &t);
    crate::sim::write_atomic(std::path::Path::new("docs/datasheet.md"), &text)?;
    println!("wrote docs/datasheet.md");
    Ok(())
}

/// The list of figures not yet met (spec/unmet.toml), the same list CI prints.
pub fn render_unmet(list: &[spec::unmet::Unmet], t: &spec::Table) -> String {
    let mut s = format!("\n## Figures not yet met (spec/unmet.toml)\n\n{} row(s); `lobench release` refuses while any remains. \
        CI fails on a figure past its limit that is not listed here, and on a listed figure that passes.\n\n", list.len());
    if list.is_empty() { return s; }
    s += "| row | view | corner | value | limit | brief | why | measured on |\n|---|---|---|---|---|---|---|---|\n";
    for u in list {
        let unit = t.row(&u.row).map(|r| r.unit.as_str()).unwrap_or("");
        s += &format!("| {} | {:?} | {} | {} {} | {} | {} | {} | `{}` |\n", u.row, u.view, u.corner, u.value, unit, u.limit, u.brief, u.why, u.commit);
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn datasheet_shows_the_unmet_list() {
        let t = spec::table().unwrap();
        let list = spec::unmet::load(&t).unwrap();
        let s = render_unmet(&list, &t);
        assert!(s.contains("## Figures not yet met") && s.contains(&format!("{} row(s)", list.len())));
        for u in &list { assert!(s.contains(&format!("| {} | {:?} | {} |", u.row, u.view, u.corner)), "{}", u.row); }
    }
    #[test]
    fn unmeasured_rows_and_failures_show() {
        let t = spec::Table::load(std::path::Path::new("spec/pll.toml")).unwrap();
        let figs = vec![
            Figure { row: "pump_mismatch".into(), bench: "cp_mismatch".into(), corner: Corner::TYP.name(), view: View::Schematic, value: 0.5 },
            Figure { row: "pump_mismatch".into(), bench: "cp_mismatch".into(), corner: "ss_typ_typ_typ_85_lo".into(), view: View::Schematic, value: 2.5 },
        ];
        let s = render(&t, &figs, "abc", &[("cp".into(), Some(spec::Provenance { commit: "1234567".into(), written: "now".into() })), ("old".into(), None)]);
        assert!(s.contains("| cp | `1234567` |") && s.contains("| old | not recorded |"));
        assert!(s.contains("| pump_mismatch |") && s.contains("**FAIL**"));
        assert!(s.contains("| lock_time |") && s.contains("not measured"));
        assert!(s.contains("1 failing"));
    }
}
