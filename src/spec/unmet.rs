//! The one list of figures not yet met (`spec/unmet.toml`): one entry per (row, view, corner)
//! with the value measured, the limit in force, the brief's figure, why, and the commit it was
//! measured on.  Every check (`spec::check_with`) consults it: a figure past its limit fails
//! unless the list holds it, and a listed figure that now passes fails too, so the list stays
//! true.  CI prints it at the end of every run (`lobench unmet`), the datasheet shows it, and
//! `lobench release` refuses while it holds a row.

use super::{Figure, Table, View};
use anyhow::{anyhow, bail, Result};
use serde::Deserialize;
use toml::Spanned;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawList { #[serde(default)] unmet: Vec<Spanned<RawEntry>> }

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawEntry { row: String, view: String, corner: String, value: f64, limit: String, brief: String, why: String, commit: String }

#[derive(Clone, Debug, PartialEq)]
pub struct Unmet {
    pub row: String,
    pub view: View,
    pub corner: String,
    /// The value measured [the row's unit].
    pub value: f64,
    /// The limit in force, as `lobench spec` prints it (checked against the table).
    pub limit: String,
    /// The brief's figure (checked against the table).
    pub brief: String,
    pub why: String,
    pub commit: String,
    pub line: usize,
}

fn line_of(src: &str, byte: usize) -> usize { src[..byte.min(src.len())].matches('\n').count() + 1 }

/// Parse the list and check every entry against the table: the row exists, the limit and the
/// brief's figure are the table's, the view is Schematic or Extracted, the corner parses, the
/// value does fail the limit, and no (row, view, corner) appears twice.  Errors name the line.
pub fn parse(src: &str, t: &Table) -> Result<Vec<Unmet>> {
    let raw: RawList = toml::from_str(src).map_err(|e| anyhow!("{}", e.to_string().trim_end()))?;
    let mut out: Vec<Unmet> = vec![];
    for e in raw.unmet {
        let line = line_of(src, e.span().start);
        let e = e.into_inner();
        let Some(r) = t.row(&e.row) else { bail!("line {line}: entry for `{}`, which is not a row of spec/pll.toml", e.row) };
        let view = match e.view.as_str() { "Schematic" => View::Schematic, "Extracted" => View::Extracted,
            v => bail!("line {line}: row `{}`: view '{v}' is not Schematic or Extracted", e.row) };
        crate::pdk::corners::Corner::parse(&e.corner).map_err(|x| anyhow!("line {line}: row `{}`: {x}", e.row))?;
        if e.limit != r.limit_text() { bail!("line {line}: row `{}`: limit '{}' is not the table's '{}'", e.row, e.limit, r.limit_text()); }
        if e.brief != r.brief { bail!("line {line}: row `{}`: brief '{}' is not the table's '{}'", e.row, e.brief, r.brief); }
        if r.passes(e.value) { bail!("line {line}: row `{}` {} {}: the value {} meets the limit {}: not an unmet figure", e.row, e.view, e.corner, e.value, r.limit_text()); }
        if e.why.trim().is_empty() || e.commit.trim().is_empty() { bail!("line {line}: row `{}`: `why` and `commit` must be given", e.row); }
        if out.iter().any(|u| u.row == e.row && u.view == view && u.corner == e.corner) {
            bail!("line {line}: row `{}` {} {} is listed twice", e.row, e.view, e.corner);
        }
        out.push(Unmet { row: e.row, view, corner: e.corner, value: e.value, limit: e.limit, brief: e.brief, why: e.why, commit: e.commit, line });
    }
    Ok(out)
}

pub fn path() -> std::path::PathBuf { super::spec_dir().join("unmet.toml") }

/// The committed list, checked against the committed table.
pub fn load(t: &Table) -> Result<Vec<Unmet>> {
    let p = path();
    let src = std::fs::read_to_string(&p).map_err(|e| anyhow!("{}: {e}", p.display()))?;
    parse(&src, t).map_err(|e| anyhow!("{}: {e}", p.display()))
}

/// The entry that holds a figure, if any.
pub fn find<'a>(list: &'a [Unmet], f: &Figure) -> Option<&'a Unmet> {
    list.iter().find(|u| u.row == f.row && u.view == f.view && u.corner == f.corner)
}

/// The list as CI prints it: row, view, corner, value, limit, brief, why, commit.
pub fn render(list: &[Unmet], t: &Table) -> String {
    let mut s = format!("figures not yet met (spec/unmet.toml): {} row{}\n", list.len(), if list.len() == 1 { "" } else { "s" });
    for u in list {
        let unit = t.row(&u.row).map(|r| r.unit.as_str()).unwrap_or("");
        s += &format!("  {:<14} {:<9?} {:<24} {:>10.4} {:<7} limit {:<14} brief {:<14} ({}) why: {}\n",
            u.row, u.view, u.corner, u.value, unit, u.limit, u.brief, u.commit, u.why);
    }
    s
}
