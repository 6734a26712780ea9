//! Planting faults in any cell and checking that the checkers catch them (for `lobench faults`).
//! The faulty copies are written under `dir/<fault>/`; sources are never touched.

use crate::layout::{faults, Cell, Metal};
use anyhow::Result;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Checker { Drc, Lvs }

/// One faulty copy and the checker that must catch it.
pub struct FaultCase { pub name: String, pub checker: Checker, pub cell: Cell }

#[derive(Clone, Debug)]
pub struct FaultResult { pub name: String, pub checker: Checker, pub caught: bool, pub detail: String }

/// The standard set for a cell with at least one transistor and two labelled nets `a`, `b`:
/// widen_device (first channel, +20 nm), short_nets(a, b), open_net(a), cut_spacing(Metal1, 150 nm).
/// Faults that do not apply (no channel, no label) are skipped with a note on stderr.
pub fn standard_faults(cell: &Cell, a: &str, b: &str) -> Vec<FaultCase> {
    let mut v = vec![];
    let mut push = |name: &str, checker, r: Result<Cell>| match r {
        Ok(cell) => v.push(FaultCase { name: name.into(), checker, cell }),
        Err(e) => eprintln!("  fault {name} skipped for {}: {e:#}", cell.name),
    };
    push("widen_device", Checker::Lvs, faults::widen_device(cell, 0, 20));
    push("short_nets", Checker::Lvs, faults::short_nets(cell, a, b));
    push("open_net", Checker::Lvs, faults::open_net(cell, a));
    push("cut_spacing", Checker::Drc, faults::cut_spacing(cell, Metal::M1, 150));
    v
}

/// Write one case to `dir/<name>/<top>.gds` and run its checker (LVS against `cdl`, or DRC).
/// LVS catches a fault when it reports `Mismatch`; a `ToolFailure` is not a catch.  DRC catches it with any error.
pub fn check_one(c: &FaultCase, cdl: &Path, top: &str, dir: &Path) -> Result<FaultResult> {
    let d = dir.join(&c.name);
    let gds = d.join(format!("{top}.gds"));
    let mut cell = c.cell.clone();
    cell.name = top.to_string();
    cell.write_gds(&gds)?;
    let (caught, detail) = match c.checker {
        Checker::Lvs => {
            let r = super::lvs::run_lvs(&gds, cdl, &d.join("lvs"), Some(top))?;
            if let super::lvs::LvsOutcome::ToolFailure(why) = &r.outcome { anyhow::bail!("LVS tool failure on fault {}: {why}", c.name); }
            (matches!(r.outcome, super::lvs::LvsOutcome::Mismatch(_)), format!("{:?}", r.outcome))
        }
        Checker::Drc => {
            let r = super::drc::run_drc(&gds, &d.join("drc"))?;
            (!r.clean(), r.summary())
        }
    };
    Ok(FaultResult { name: c.name.clone(), checker: c.checker, caught, detail })
}

/// `check_one` for every case, in parallel threads.
pub fn check_faults(cases: &[FaultCase], cdl: &Path, top: &str, dir: &Path) -> Result<Vec<FaultResult>> {
    std::thread::scope(|s| {
        let hs: Vec<_> = cases.iter().map(|c| s.spawn(move || check_one(c, cdl, top, dir))).collect();
        hs.into_iter().map(|h| h.join().expect("fault thread")).collect()
    })
}
