//! The pump's currents as a small table for the behavioural loop's spur bench.
//!
//! File: `build/cp/pump_table_<view>.txt` (view = schematic | extracted), plain text:
//! - `# dc` block: `vout_V iup_uA idn_uA` at typ, UP alone and DN alone, 0.3..0.9 V.
//! - `# tran` block: `t_ps i_out_uA` (positive = into the held output) around one zero-error
//!   PFD event (both switches on for the reset pulse), from 0.2 ns before the edges to
//!   2.0 ns after, resampled every 5 ps; plus its net charge `q_fc`.
//! The behavioural loop reads the tran block as the per-cycle current pulse (its shape and
//! net charge set the reference spur) and the dc block for the output-voltage dependence.

use super::{run_mismatch, ChargePump};
use crate::cells::pfd::{self, Pfd};
use crate::pdk::corners::Corner;
use crate::sim;
use anyhow::{bail, Result};
use std::path::PathBuf;

pub fn path(view: &str) -> PathBuf { sim::build_root().join("cp").join(format!("pump_table_{view}.txt")) }

/// Write the table for the pump netlist `pump_net` (subckt `cp`) driven by our PFD.
pub fn write(pump_net: &str, inom_ua: f64, view: &str) -> Result<PathBuf> {
    let c = Corner::TYP;
    let dc = run_mismatch(pump_net, inom_ua, &[c], &format!("cp_table_{view}"))?;
    let p = Pfd::default();
    let mut d = pfd::deadzone_deck(&p.subckt("pfd"), pump_net, inom_ua, c, 0.0, &format!("cp_table_{view}"), "tran");
    let (t0, t1) = (pfd::T_MEAS_NS - 0.2, pfd::T_MEAS_NS + 2.0);
    d.text = d.text.replace(".endc", &format!("linearize iq\nwrdata iq.txt iq\n.endc"));
    let r = sim::run_all(&[d]);
    let r = &r[0];
    let q = match r.get("q_fc") { Some(q) => q * 1e15, None => bail!("cp table tran: {:?}", r.outcome) };
    let wave = std::fs::read_to_string(r.dir.join("iq.txt"))?;
    let pts: Vec<(f64, f64)> = wave.lines().filter_map(|l| {
        let v: Vec<f64> = l.split_whitespace().filter_map(|x| x.parse().ok()).collect();
        if v.len() >= 2 { Some((v[0] * 1e9, v[1] * 1e6)) } else { None }
    }).collect();
    let mut t = format!("# pump table, view {view}, corner {c}, Inom {inom_ua} uA (written by cells/cp/table.rs)\n# dc\n# vout_V iup_uA idn_uA\n");
    let s = &dc[0].sweep;
    for k in 0..s.vout.len() { t += &format!("{:.3} {:.4} {:.4}\n", s.vout[k], s.iup_ua[k], s.idn_ua[k]); }
    t += &format!("# tran: zero phase error event at {} ns, held output 0.6 V; q_fc = {:.4}\n# t_ps i_out_uA\n", pfd::T_MEAS_NS, q);
    let mut tt = t0;
    while tt <= t1 + 1e-9 {
        // linear interpolation on the linearized (2 ps) wave
        let i = match pts.iter().position(|p| p.0 >= tt) { Some(i) if i > 0 => {
            let (a, b) = (pts[i - 1], pts[i]);
            a.1 + (b.1 - a.1) * (tt - a.0) / (b.0 - a.0).max(1e-12)
        } _ => bail!("cp table: wave does not cover {tt} ns") };
        t += &format!("{:.1} {:.3}\n", (tt - pfd::T_MEAS_NS) * 1e3, i);
        tt += 0.005;
    }
    let out = path(view);
    sim::write_atomic(&out, &t)?;
    Ok(out)
}

/// The schematic pump's table.
pub fn write_schematic() -> Result<PathBuf> {
    let cp = ChargePump::default();
    write(&cp.subckt("cp"), cp.inom_ua, "schematic")
}
