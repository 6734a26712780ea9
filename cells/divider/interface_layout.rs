//! Layout of the CML-to-CMOS interface (`counter::Interface::subckt()`, the simulated netlist,
//! parsed): per phase a coupling cap_cmim, the rhigh self-bias resistor and the self-biased
//! inverter (sg13_lv nmos/pmos), drawn by our generators in one row; the kit sg13g2_inv_2 cells
//! of the same netlist in an abutted stdcell row to the right (`counter_layout::row_layout`,
//! ghost cells filled from the kit GDS at verification time).
//!
//! Routing: every Metal1 terminal gets a Via1, a short Metal2 pad to its stub x, a Via2 and a
//! vertical Metal3 stub up to its net's Metal4 track above the row (one track per net); the
//! cap's bottom plate (Metal5) rises on Metal5 to its track (Via4); the top plate (TopMetal1) has a
//! tab with TopVia1 onto a Metal5 pad that is the input pin.  Nets shared with the stdcell row
//! drop on Metal5 verticals onto the row's Metal3 pins; vdd/vss onto the row's rails, extended.
//!
//! rhigh has no generator in `layout::devices`: it is drawn as the kit PCell (dumped with KLayout
//! for w=0.5u l=7.35u): the rppd geometry plus nSD over the same region as pSD (the kit LVS
//! tells rhigh from rppd by nSD).

use super::counter::Interface;
use super::counter_layout;
use crate::layout::devices::{cmim, nmos, pmos, rppd, CmimParams, GateContact, MosParams, RppdParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{layers as ly, via, Cell, Metal, Rect};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "cml2cmos";

struct Dev { name: String, model: String, nodes: Vec<String>, params: BTreeMap<String, String> }
impl Dev {
    fn um(&self, k: &str) -> Result<f64> {
        let v = self.params.get(k).ok_or_else(|| anyhow!("{}: no {k}=", self.name))?;
        v.strip_suffix('u').ok_or_else(|| anyhow!("{}: {k}={v} not in um", self.name))?.parse::<f64>().with_context(|| format!("{}: {k}", self.name))
    }
}

/// (kit-device calls, stdcell call lines, ports) of the interface netlist.
fn parse(text: &str) -> Result<(Vec<Dev>, Vec<String>, Vec<String>)> {
    let (mut devs, mut cells, mut ports) = (vec![], vec![], vec![]);
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.is_empty() || t[0].starts_with('*') { continue; }
        if t[0].eq_ignore_ascii_case(".subckt") { ports = t[2..].iter().map(|s| s.to_string()).collect(); continue; }
        if t[0].starts_with('.') { continue; }
        if !t[0].starts_with(['X', 'x']) { bail!("interface layout: not a device call '{l}'"); }
        let k = t.iter().position(|s| s.contains('=')).unwrap_or(t.len());
        let model = t[k - 1];
        if model.starts_with("sg13g2_") { cells.push(l.to_string()); continue; }
        devs.push(Dev { name: t[0][1..].into(), model: model.into(), nodes: t[1..k - 1].iter().map(|s| s.to_string()).collect(),
            params: t[k..].iter().filter_map(|s| s.split_once('=')).map(|(a, b)| (a.into(), b.into())).collect() });
    }
    Ok((devs, cells, ports))
}

/// A drawn device: cell at the origin; Metal1 terminals as (net, via point, stub x); Metal5 plates;
/// TopMetal1 plates.
struct Part { cell: Cell, bbox: Rect, stubs: Vec<(String, (i64, i64), i64)>, m5: Vec<(String, Rect)>, tm1: Vec<(String, Rect)> }

fn draw(d: &Dev, no_nsd: bool) -> Result<Part> {
    let mut stubs = vec![];
    let (mut m5, mut tm1) = (vec![], vec![]);
    let cell = match d.model.as_str() {
        "cap_cmim" => {
            let r = cmim(&CmimParams { w: d.um("w")?, l: d.um("l")? })?;
            tm1.push((d.nodes[0].clone(), r.a));
            m5.push((d.nodes[1].clone(), r.b));
            r.cell
        }
        "rhigh" => {
            if d.params.get("b").map(|b| b != "0").unwrap_or(false) || d.params.get("m").map(|m| m != "1").unwrap_or(false) { bail!("{}: only b=0 m=1", d.name); }
            let (w, l) = (d.um("w")?, d.um("l")?);
            let mut r = rppd(&RppdParams { w, l })?;
            let (wn, ln) = (crate::layout::um(w), crate::layout::um(l));
            if !no_nsd { r.cell.rect(ly::NSD, Rect::new(-180, -610, wn + 180, ln + 610)); }
            r.cell.name = format!("rhigh_w{wn}_l{ln}");
            // terminals extended sideways on Metal1 (a to the left, b to the right) for the vias
            let a = Rect::new(r.a.x0 - 800, r.a.y0, r.a.x1, r.a.y1);
            let b = Rect::new(r.b.x0, r.b.y0, r.b.x1 + 800, r.b.y1);
            r.cell.rect(ly::M1, a);
            r.cell.rect(ly::M1, b);
            stubs.push((d.nodes[0].clone(), (a.x0 + 250, a.cy()), a.x0 + 250));
            stubs.push((d.nodes[1].clone(), (b.x1 - 250, b.cy()), b.x1 - 250));
            r.cell
        }
        "sg13_lv_nmos" | "sg13_lv_pmos" => {
            let is_p = d.model.ends_with("pmos");
            if d.nodes[2] != d.nodes[3] { bail!("{}: source and bulk differ (drawn tied to the tap)", d.name); }
            let ng: u32 = d.params.get("ng").map(|s| s.parse()).transpose()?.unwrap_or(1);
            let p = MosParams { w: d.um("w")?, l: d.um("l")?, ng, gate: GateContact::Top, tap: true, sources_to_tap: true };
            let mut m = if is_p { pmos(&p)? } else { nmos(&p)? };
            let bb = m.cell.bbox().unwrap();
            for col in &m.d {
                let (cx, cy) = (col.cx(), crate::layout::Rect::cy(col) / 5 * 5);
                m.cell.rect(ly::M1, Rect::new(cx - 145, cy - 150, cx + 145, cy + 150));
                stubs.push((d.nodes[0].clone(), (cx, cy), cx));
            }
            let g = m.gate_m1.ok_or_else(|| anyhow!("no gate bar"))?;
            stubs.push((d.nodes[1].clone(), (g.cx(), g.cy() / 5 * 5), bb.x0 - 600));
            let t = m.tap_m1.ok_or_else(|| anyhow!("no tap"))?;
            stubs.push((d.nodes[2].clone(), ((t.x1 - 200) / 5 * 5, t.cy() / 5 * 5), bb.x1 + 600));
            m.cell
        }
        x => bail!("{}: no generator for {x}", d.name),
    };
    let bbox = cell.bbox().unwrap();
    Ok(Part { cell, bbox, stubs, m5, tm1 })
}

pub struct IfLayout { pub cell: Cell, pub pins: Vec<LefPinSpec>, pub width: i64, pub height: i64 }

/// The interface drawn from `ifc.subckt()`.
pub fn layout(ifc: &Interface) -> Result<IfLayout> { layout_with(ifc, false) }

/// `rhigh_as_rppd`: planted fault, the rhigh resistors drawn without their nSD (an rppd to the kit LVS).
pub fn layout_with(ifc: &Interface, rhigh_as_rppd: bool) -> Result<IfLayout> {
    let text = ifc.subckt();
    let (devs, cells, ports) = parse(&text)?;
    let mut c = Cell::new(CELL);
    // custom devices in a row; a cap gets room on its left for the top-plate tab
    let mut x = 0;
    let mut placed: Vec<(Part, i64)> = vec![];
    for d in &devs {
        let p = draw(d, rhigh_as_rppd)?;
        let gap = if p.tm1.is_empty() { 2000 } else { 6500 };
        let dx = x + gap - p.bbox.x0;
        x = dx + p.bbox.x1;
        placed.push((p, dx));
    }
    let top = placed.iter().map(|(p, _)| p.bbox.y1).max().unwrap();
    let custom_right = x;
    // stdcell row to the right
    let cnets: Vec<String> = devs.iter().flat_map(|d| d.nodes.clone()).collect();
    let mut row_ports: Vec<String> = vec![];
    for l in &cells {
        let t: Vec<&str> = l.split_whitespace().collect();
        for n in &t[1..t.len() - 1] {
            let n = n.to_string();
            if (cnets.contains(&n) || ports.contains(&n)) && !row_ports.contains(&n) && n != "vdd" && n != "vss" { row_ports.push(n); }
        }
    }
    let row_text = format!(".subckt {CELL}_cells {} vdd vss\n{}\n.ends\n", row_ports.join(" "), cells.join("\n"));
    let row = counter_layout::row_layout(&row_text)?;
    let (rx, ry) = (custom_right + 4000, 0);
    c.add(&row.cell, rx, ry);
    for i in &row.cell.insts { c.inst(&i.cell, i.dx + rx, i.dy + ry, i.orient); }
    let rh = row.pins.iter().find(|p| p.net == "vdd").map(|p| p.rect.cy()).ok_or_else(|| anyhow!("row has no vdd pin"))?;
    // rail extensions to the right of the row, with the vdd/vss landings
    let (xv, xs) = (rx + row.width + 1750, rx + row.width + 4250);
    for (ry_, xx) in [(rh, xv), (0, xs)] {
        c.rect(Metal::M1.draw(), Rect::new(rx + row.width - 500, ry_ - 220, xs + 1000, ry_ + 220));
        via::via_stack(&mut c, Metal::M1, Metal::M5, Rect::new(xx - 750, ry_ - 220, xx + 750, ry_ + 220))?;
    }
    // nets and their tracks (one row each)
    let mut nets: Vec<String> = vec![];
    for (p, _) in &placed { for (n, _, _) in &p.stubs { if !nets.contains(n) { nets.push(n.clone()); } } for (n, _) in &p.m5 { if !nets.contains(n) { nets.push(n.clone()); } } }
    let mut xs_of: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for (p, dx) in &placed {
        for (n, _, sx) in &p.stubs { xs_of.entry(n.clone()).or_default().push(sx + dx); }
        for (n, r) in &p.m5 { xs_of.entry(n.clone()).or_default().push(r.cx() + dx); }
    }
    let row_pin = |n: &str| row.pins.iter().find(|p| p.net == n).map(|p| p.rect.shift(rx, ry));
    for n in &nets {
        if n == "vdd" { xs_of.get_mut(n).unwrap().push(xv); }
        if n == "vss" { xs_of.get_mut(n).unwrap().push(xs); }
        if n != "vdd" && n != "vss" { if let Some(r) = row_pin(n) { xs_of.get_mut(n).unwrap().push(r.cx()); } }
    }
    let mut track: BTreeMap<String, Rect> = BTreeMap::new();
    let mut ty = top.max(row.height) + 1000;
    for n in &nets {
        let h = if n == "vdd" || n == "vss" { 1000 } else { 300 };
        let v = &xs_of[n];
        let tr = Rect::new(v.iter().min().unwrap() - 700, ty, v.iter().max().unwrap() + 700, ty + h);
        c.rect(Metal::M4.draw(), tr);
        if !ports.contains(n) { c.net_label(Metal::M4, tr.x0 + 200, tr.cy(), n); }
        track.insert(n.clone(), tr);
        ty += h + 700;
    }
    // devices and their connections
    let mut pins = vec![];
    for (p, dx) in &placed {
        c.add(&p.cell, *dx, 0);
        for (n, (vx, vy), sx) in &p.stubs {
            let (vx, sx) = (vx + dx, sx + dx);
            let tr = track[n];
            let (a, b) = (vx.min(sx) - 150, vx.max(sx) + 150);
            let (a, b) = if b - a < 500 { let m = (a + b) / 2; (m - 250, m + 250) } else { (a, b) };
            c.rect(Metal::M2.draw(), Rect::new(a, vy - 150, b, vy + 150));
            c.rect(ly::VIA1, Rect::centered(vx, *vy, 190, 190));
            c.rect(ly::VIA2, Rect::centered(sx, *vy, 190, 190));
            c.rect(Metal::M3.draw(), Rect::new(sx - 100, vy - 145, sx + 100, tr.y1));
            via::via_stack(&mut c, Metal::M3, Metal::M4, Rect::new(sx - 150, tr.y0, sx + 150, tr.y1))?;
        }
        for (n, r) in &p.m5 {
            let r = r.shift(*dx, 0);
            let tr = track[n];
            c.rect(Metal::M5.draw(), Rect::new(r.cx() - 500, r.y1 - 1000, r.cx() + 500, tr.y1));
            via::via_stack(&mut c, Metal::M4, Metal::M5, Rect::new(r.cx() - 500, tr.y0, r.cx() + 500, tr.y1))?;
        }
        for (n, a) in &p.tm1 {
            if !ports.contains(n) { bail!("cap top plate on {n}, not a port"); }
            let a = a.shift(*dx, 0);
            // TopMetal1 tab to the left and TopVia1 onto a Metal5 pad clear of the bottom plate (0.6 beyond the MIM)
            let pad = Rect::new(a.x0 - 5500, a.cy() - 1100, a.x0 - 1100, a.cy() + 1100);
            c.rect(Metal::TM1.draw(), Rect::new(pad.x0, pad.y0, a.x0 + 100, pad.y1));
            via::via_stack(&mut c, Metal::M5, Metal::TM1, pad)?;
            c.pin(Metal::M5, pad, n);
            pins.push(LefPinSpec { net: n.clone(), metal: Metal::M5, rect: pad, dir: Direction::Input });
        }
    }
    // nets shared with the stdcell row: Metal5 down onto its Metal3 pins; supplies onto the rails
    for n in &nets {
        let tr = track[n];
        let (x, land) = match n.as_str() {
            "vdd" => (xv, None),
            "vss" => (xs, None),
            _ => match row_pin(n) { Some(r) => (r.cx(), Some(r)), None => continue },
        };
        let w = if land.is_some() { 500 } else { 1500 };
        let y0 = match land { Some(r) => { via::via_stack(&mut c, Metal::M3, Metal::M5, r)?; r.y0 } None => if n == "vdd" { rh - 220 } else { -220 } };
        c.rect(Metal::M5.draw(), Rect::new(x - w / 2, y0, x + w / 2, tr.y1));
        via::via_stack(&mut c, Metal::M4, Metal::M5, Rect::new(x - w / 2, tr.y0, x + w / 2, tr.y1))?;
    }
    for n in ["vdd", "vss"] {
        let tr = track[n];
        let pr = Rect::new(tr.x0, tr.y0, tr.x0 + 1500, tr.y1);
        c.pin(Metal::M4, pr, n);
        pins.push(LefPinSpec { net: n.into(), metal: Metal::M4, rect: pr, dir: Direction::Inout });
    }
    for p in &row.pins {
        if ports.contains(&p.net) && p.net != "vdd" && p.net != "vss" {
            pins.push(LefPinSpec { net: p.net.clone(), metal: p.metal, rect: p.rect.shift(rx, ry), dir: Direction::Output });
        }
    }
    c.boundary();
    let bb = c.bbox().unwrap();
    Ok(IfLayout { cell: c, pins, width: bb.w(), height: bb.h() })
}

/// Our GDS (ghosts), the merged copy, CDL (kit stdcell CDL included) and LEF in `dir`; returns (merged gds, cdl).
pub fn write_views(l: &IfLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let ours = dir.join(format!("{CELL}_ghost.gds"));
    l.cell.write_gds(&ours)?;
    let merged = dir.join(format!("{CELL}.gds"));
    crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
    let cdl = dir.join(format!("{CELL}.cdl"));
    let kit = crate::layout::kit_stdcell_cdl();
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&Interface::default().subckt(), &[kit.as_path()]))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &dir.join(format!("{CELL}.lef")))?;
    Ok((merged, cdl))
}

/// DRC (full deck, no density) and LVS (deep, kit stdcell CDL) of the interface.
pub fn signoff() -> Result<bool> {
    let t0 = std::time::Instant::now();
    let l = layout(&Interface::default())?;
    let dir = crate::sim::build_root().join("divider/interface_layout");
    let (gds, cdl) = write_views(&l, &dir.join("views"))?;
    println!("  divider interface layout: {:.1} x {:.1} um", l.width as f64 / 1e3, l.height as f64 / 1e3);
    let (drc, lvs) = std::thread::scope(|s| {
        let a = s.spawn(|| crate::verify::drc::run_drc(&gds, &dir.join("drc")));
        let b = s.spawn(|| crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true));
        (a.join().expect("drc thread"), b.join().expect("lvs thread"))
    });
    let (drc, lvs) = (drc?, lvs?);
    println!("  divider interface layout: {}", drc.summary());
    println!("  divider interface layout: LVS {:?} ({:.1} s)", lvs.outcome, lvs.seconds);
    println!("  divider interface layout: {:.1} s", t0.elapsed().as_secs_f64());
    Ok(drc.clean() && lvs.outcome.is_match())
}

/// Planted fault: rhigh drawn as rppd (no nSD); the deep LVS must report a mismatch.
pub fn fault_rhigh_as_rppd() -> Result<crate::verify::faults::FaultResult> {
    let l = layout_with(&Interface::default(), true)?;
    let dir = crate::sim::build_root().join("divider/interface_fault_rhigh");
    let (gds, cdl) = write_views(&l, &dir.join("views"))?;
    let r = crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true)?;
    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &r.outcome { bail!("LVS tool failure on the rhigh fault: {w}"); }
    Ok(crate::verify::faults::FaultResult { name: "interface_rhigh_as_rppd".into(), checker: crate::verify::faults::Checker::Lvs,
        caught: matches!(r.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_)), detail: format!("{:?}", r.outcome) })
}

#[cfg(test)]
mod tests {
    #[test]
    fn interface_devices_are_the_netlists() {
        let ifc = super::Interface::default();
        let (devs, cells, ports) = super::parse(&ifc.subckt()).unwrap();
        assert_eq!(ports, vec!["ip", "in", "vdd", "vss", "out"]);
        assert_eq!(devs.len() + cells.len(), ifc.subckt().lines().filter(|l| l.starts_with('X')).count());
        assert!(super::layout(&ifc).is_ok());
    }
}
