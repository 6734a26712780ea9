//! The pump's substrate and well ties, checked by our rule script `cells/cp/substrate_ties.py` (rules ST.1-ST.3 there)
//! against what the generator intends: every transistor row drawn with its tie strip (`MosParams::tap`) on the side
//! away from its gate contact, `devices::TAP_GAP` from the diffusion and `devices::TAP_H` tall, the rows at least
//! `layout::ROW_GAP_SAME` apart (`layout_sc::ROW_GAP` for the self-cascode pump).  Part of the pump's layout sign-off
//! (`layout_signoff_in`); the planted fault (one tie strip removed from a copy) is a `lobench faults` group.

use super::{layout, ChargePump};
use crate::layout::devices::{nmos, ptap, GateContact, MosParams, TAP_GAP, TAP_H};
use crate::layout::{layers as ly, Cell, Rect};
use crate::sim;
use crate::verify::script::{self, Violation};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The rule script.
pub fn script_path() -> PathBuf { PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells/cp/substrate_ties.py") }

/// The side of the diffusion the generator draws the tie strip on, for the pump's devices (gate contact on top): asked
/// of the device generator itself.
pub fn tie_side() -> Result<&'static str> {
    let m = nmos(&MosParams { w: 2.0, l: 0.5, ng: 2, gate: GateContact::Top, tap: true, sources_to_tap: false })?;
    let t = m.tap_m1.context("nmos drawn without its tap")?;
    Ok(if t.y1 <= m.activ.y0 { "below" } else if t.y0 >= m.activ.y1 { "above" } else { bail!("the tap strip is neither below nor above the diffusion") })
}

/// The script's parameters for `cp`'s layout, all from the generator's constants [um].
pub fn params(cp: &ChargePump) -> Result<Vec<(&'static str, String)>> {
    let row_gap = if cp.regulated.is_some() { layout::ROW_GAP_SAME.min(layout::ROW_GAP) } else { super::layout_sc::ROW_GAP };
    let um = |x: i64| format!("{:.3}", x as f64 / 1e3);
    Ok(vec![("top", layout::CELL.to_string()), ("tie_gap_um", um(TAP_GAP)), ("tie_h_um", um(TAP_H)), ("row_gap_um", um(row_gap)),
        ("side", tie_side()?.to_string())])
}

/// Run the tie script on `gds` (a layout of `cp`) in `run_dir`; its violations.
pub fn check_ties(cp: &ChargePump, gds: &Path, run_dir: &Path) -> Result<Vec<Violation>> {
    let p = params(cp)?;
    let v: Vec<(&str, &str)> = p.iter().map(|(k, v)| (*k, v.as_str())).collect();
    script::run_layout_script(&script_path(), gds, &v, run_dir)
}

/// A copy of the pump's layout with one substrate tie strip removed: the p+ strip of the lowest row (the first nmos
/// mirror), i.e. exactly the shapes `devices::ptap` draws for it (Activ, pSD, contacts, their Metal1); the wiring to
/// it (its Via1 stack and Metal2 line) stays.  Returns the cell and the strip removed.
pub fn fault_tie_removed(cell: &Cell) -> Result<(Cell, Rect)> {
    let mut c = cell.flatten();
    let psd: Vec<Rect> = c.shapes_on(ly::PSD);
    let strip = c.shapes_on(ly::ACTIV).into_iter().filter(|a| psd.contains(&a.grow(30)) && a.h() == TAP_H)
        .min_by_key(|a| (a.y0, a.x0)).context("no p+ tie strip in the pump layout")?;
    let t = ptap(strip)?;
    for s in &t.cell.flatten().shapes {
        let k = c.shapes.iter().position(|x| x == s).with_context(|| format!("tie-strip shape {s:?} not in the layout"))?;
        c.shapes.remove(k);
    }
    Ok((c, strip))
}

/// `lobench faults` group: one substrate tie strip removed from a copy of the default pump's layout -> tie script
/// (ST.1).  The good layout is checked first (it must pass, or the fault's result means nothing).
pub fn tie_faults() -> Result<Vec<(String, String, bool)>> {
    let cp = ChargePump::default();
    let l = layout::layout(&cp)?;
    let dir = sim::build_root().join("cp_ties");
    let good = dir.join("good").join(format!("{}.gds", layout::CELL));
    l.cell.write_gds(&good)?;
    let g = check_ties(&cp, &good, &dir.join("good/ties"))?;
    println!("  cp faults: good layout -> tie script {} violations", g.len());
    if !g.is_empty() { bail!("the good pump layout fails the tie script: {g:?}"); }
    let (mut f, strip) = fault_tie_removed(&l.cell)?;
    f.name = layout::CELL.into();
    let bad = dir.join("tie_removed").join(format!("{}.gds", layout::CELL));
    f.write_gds(&bad)?;
    let r = check_ties(&cp, &bad, &dir.join("tie_removed/ties"))?;
    println!("  cp faults: tie strip at {:.2},{:.2} um removed -> {} violations {:?}", strip.x0 as f64 / 1e3, strip.y0 as f64 / 1e3, r.len(),
        r.iter().map(|v| format!("{} {}", v.rule, v.message)).collect::<Vec<_>>());
    Ok(vec![("pump substrate tie strip removed".into(), "tie script".into(), r.iter().any(|v| v.rule == "ST.1"))])
}

#[cfg(test)]
mod tests {
    use super::*;
    /// The good pump passes the tie script, one strip removed fails ST.1 (about 3 s of KLayout each).
    #[test]
    fn tie_strip_removed_fails_the_script_good_passes() {
        assert_eq!(tie_side().unwrap(), "below");
        let r = tie_faults().unwrap();
        assert!(r.len() == 1 && r[0].2, "{r:?}");
        let l = layout::layout(&ChargePump::default()).unwrap();
        let (f, strip) = fault_tie_removed(&l.cell).unwrap();
        assert!(f.shapes.len() < l.cell.flatten().shapes.len());
        assert!(!f.shapes.iter().any(|s| s.layer == ly::ACTIV && s.rect == strip));
    }
}
