//! Verification: the kit's KLayout DRC and LVS, Magic extraction, and our own layout-rule scripts.
//!
//! # API (stable)
//! - `drc::run_drc(gds: &Path, run_dir: &Path) -> Result<DrcReport>`: full deck (extra rules, no density).
//!   `DrcReport { counts: BTreeMap<rule, usize>, run_dir, seconds }`, `.total()`, `.clean()`, `.count(rule)`,
//!   `.summary()`.  `Err` on a tool failure (no/truncated report, exit code that disagrees with the report).
//! - `lvs::run_lvs(gds, cdl, run_dir, topcell: Option<&str>) -> Result<LvsResult>` with
//!   `LvsResult { outcome: LvsOutcome::{Match, Mismatch(String), ToolFailure(String)}, run_dir, seconds }`.
//!   `lvs::run_lvs_mode(.., deep: bool)` for `--run_mode=deep` (use with kit stdcells: in flat mode their own pin
//!   labels also name the nets).  `lvs::judge(run_dir, log, exit)` holds the false-pass guard (exit 0 + Outcome PASS + Errors 0 + lvsdb
//!   cross-reference all matched).  `lvs::spice_to_cdl(spice, includes) -> String` turns our subckt text
//!   (kit devices called as `X.. sg13_lv_nmos ...`) into CDL with quoted `.INCLUDE`s.
//! - `extract::extract(gds, top, ports: &[&str], dir) -> Result<(PathBuf, String)>`: Magic extraction, top wrapped
//!   with `ports`, npn le/we fixed.  Fix-ups usable alone: `wrap_ports`, `fix_npn_le_we`,
//!   `fix_npn_emitters(text, &|collector, base| Some(emitter_net))`, `fix_npn_nx(text, &|collector, base| Some(nx))`.
//! - `script::run_layout_script(script, gds, vars: &[(&str,&str)], run_dir) -> Result<Vec<Violation>>`: our own
//!   KLayout Python rule scripts (protocol in `script`).
//! - `faults::standard_faults(cell, net_a, net_b) -> Vec<FaultCase>` and
//!   `faults::check_faults(&cases, cdl, top, dir) -> Result<Vec<FaultResult>>`: plant and check faults in any cell.
//! - `signoff_layout(...)`: DRC + LVS + extraction of one cell in `build/<cell>/verify/`.

pub mod drc;
pub mod lvs;
pub mod extract;
pub mod script;
pub mod faults;

use anyhow::{Context, Result};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

/// `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech`.
pub fn kit_tech() -> PathBuf { crate::sim::pdk_root().join("ihp-sg13g2/libs.tech/klayout/tech") }

pub(crate) struct ToolOut { pub code: Option<i32>, pub text: String }

/// Run a tool in `dir` with stdout+stderr to `dir/log` (also returned).  No clock stops it: the
/// tools run a fixed deck on a fixed layout; the exit code and the log decide.
pub(crate) fn run_tool(prog: &str, args: &[&str], dir: &Path, log: &str) -> Result<ToolOut> {
    let logp = dir.join(log);
    let f = std::fs::File::create(&logp)?;
    let _slot = crate::sim::slot();
    let mut child = Command::new(prog).args(args).current_dir(dir)
        .env("KLAYOUT_PATH", crate::sim::pdk_root().join("ihp-sg13g2/libs.tech/klayout"))
        .env("PDK_ROOT", crate::sim::pdk_root()).env("PDK", "ihp-sg13g2")
        .stdin(Stdio::null()).stdout(f.try_clone()?).stderr(f)
        .spawn().with_context(|| format!("cannot start {prog}"))?;
    let code = child.wait()?.code();
    let text = String::from_utf8_lossy(&std::fs::read(&logp)?).to_string();
    Ok(ToolOut { code, text })
}

/// What a cell hands to `signoff_layout`.
pub struct LayoutJob<'a> {
    pub cell: &'a str,
    pub gds: &'a Path,
    pub cdl: &'a Path,
    pub ports: &'a [&'a str],
    /// Where run dirs go (`<dir>/drc`, `<dir>/lvs`, `<dir>/ext`).
    pub dir: &'a Path,
}

/// Results of DRC + LVS + extraction of one cell.
pub struct LayoutSignoff { pub drc: drc::DrcReport, pub lvs: lvs::LvsResult, pub extracted: Option<(PathBuf, String)>, pub extract_error: Option<String>, pub extract_seconds: f64 }

impl LayoutSignoff {
    pub fn pass(&self) -> bool { self.drc.clean() && self.lvs.outcome.is_match() && self.extracted.is_some() }
}

/// DRC, LVS and Magic extraction of one cell, DRC and LVS in parallel threads.
pub fn signoff_layout(job: &LayoutJob) -> Result<LayoutSignoff> {
    let (d, l) = (job.dir.join("drc"), job.dir.join("lvs"));
    let (drc, lvs) = std::thread::scope(|s| {
        let a = s.spawn(|| drc::run_drc(job.gds, &d));
        let b = s.spawn(|| lvs::run_lvs(job.gds, job.cdl, &l, Some(job.cell)));
        (a.join().expect("drc thread"), b.join().expect("lvs thread"))
    });
    let t0 = Instant::now();
    let ext = extract::extract(job.gds, job.cell, job.ports, &job.dir.join("ext"));
    let extract_seconds = t0.elapsed().as_secs_f64();
    let (extracted, extract_error) = match ext { Ok(x) => (Some(x), None), Err(e) => (None, Some(format!("{e:#}"))) };
    Ok(LayoutSignoff { drc: drc?, lvs: lvs?, extracted, extract_error, extract_seconds })
}
