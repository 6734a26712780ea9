//! Layout of the programmable counter: the kit's stdcells of `counter::counter_subckt()` (the
//! simulated netlist, parsed) as ghost instances in one abutted row (filled from the kit GDS into
//! a copy at verification time, never copied into the repo), routed as the PFD: every pin gets a
//! Via1 on its Metal1 pin shape (kit LEF), a vertical Metal2 stub up to its net's horizontal
//! Metal3 track above the row, and a Via2 there.  The stub x on each pin is chosen along the pin
//! shape so that all stubs keep 0.41 um apart.  Signal pins tied to vdd/vss reach their rail
//! through a track that drops onto the rail.

use crate::cells::pfd::layout::{kit_lef, read_lef_cell};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{ghost, layers as ly, Cell, Metal, Orient, Rect};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "div_counter";

const V1: i64 = 190;
const TRACK0: i64 = 1200;
const TRACK_PITCH: i64 = 800;
const M3W: i64 = 300;
const STUB_SPACE: i64 = 200 + 210;

/// Pin order of every kit cell (from the kit CDL).
fn kit_pin_orders() -> Result<BTreeMap<String, Vec<String>>> {
    let t = std::fs::read_to_string(crate::layout::kit_stdcell_cdl())?;
    Ok(t.lines().filter_map(|l| {
        let v: Vec<&str> = l.split_whitespace().collect();
        (v.len() > 2 && v[0].eq_ignore_ascii_case(".subckt")).then(|| (v[1].to_string(), v[2..].iter().map(|s| s.to_string()).collect()))
    }).collect())
}

/// (instance, kit cell, [(pin, net)]) of a subcircuit made of kit stdcells, with its name and ports.
pub fn instances(text: &str) -> Result<(String, Vec<String>, Vec<(String, String, Vec<(String, String)>)>)> {
    let orders = kit_pin_orders()?;
    let mut head = None;
    let mut v = vec![];
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.is_empty() || t[0].starts_with('*') { continue; }
        if t[0].eq_ignore_ascii_case(".subckt") { head = Some((t[1].to_string(), t[2..].iter().map(|s| s.to_string()).collect())); continue; }
        if t[0].starts_with('.') { continue; }
        if !t[0].starts_with(['X', 'x']) { bail!("counter layout: not a stdcell call: '{l}'"); }
        let cell = t[t.len() - 1];
        let pins = orders.get(cell).ok_or_else(|| anyhow!("{cell} is not a kit stdcell"))?;
        let nets = &t[1..t.len() - 1];
        if nets.len() != pins.len() { bail!("{}: {} nets for {} pins of {cell}", t[0], nets.len(), pins.len()); }
        v.push((t[0][1..].to_string(), cell.to_string(), pins.iter().cloned().zip(nets.iter().map(|s| s.to_string())).collect()));
    }
    let (n, p) = head.ok_or_else(|| anyhow!("no .subckt line"))?;
    Ok((n, p, v))
}

/// Via1 candidate centres on a pin: along every rect that holds a 0.19 um cut with 0.05/0.01
/// Metal1 enclosure, on a 5 nm grid, 25 nm apart and at both ends.
fn spots_on(rects: &[Rect]) -> Vec<(i64, i64)> {
    let mut v = vec![];
    for r in rects {
        if r.w() >= 300 && r.h() >= 220 || r.w() >= 220 && r.h() >= 300 {
            let (ex, ey) = if r.w() >= 300 { (145, 105) } else { (105, 145) };
            let cy = (r.cy() / 5) * 5;
            let mut x = ((r.x0 + ex + 4) / 5) * 5;
            let xe = ((r.x1 - ex) / 5) * 5;
            while x < xe { v.push((x, cy)); x += 25; }
            v.push((xe, cy));
            if r.h() > r.w() {
                // a vertical stripe: any y along it (the stub starts there and goes up)
                let cx = (r.cx() / 5) * 5;
                let mut y = ((r.y0 + ey + 4) / 5) * 5;
                while y <= r.y1 - ey { v.push((cx, y)); y += 100; }
            }
        }
    }
    v
}

pub struct CounterLayout { pub cell: Cell, pub pins: Vec<LefPinSpec>, pub width: i64, pub height: i64 }

/// One abutted row of the stdcells of `text` (a `.subckt` of kit stdcell calls), routed.
pub fn row_layout(text: &str) -> Result<CounterLayout> {
    let (name, ports, inst) = instances(text)?;
    let lef = std::fs::read_to_string(kit_lef())?;
    let mut c = Cell::new(&name);
    let mut x = 0;
    let mut h = 0;
    // (net, x, y)
    let mut spots: Vec<(String, i64, i64)> = vec![];
    let mut fills = 0;
    for (_i, cell, conns) in &inst {
        let lc = read_lef_cell(&lef, cell)?;
        // stub positions for this cell at x; if a pin has none 0.41 um from the others, a
        // sg13g2_fill_1 (no devices) goes in first and the cell moves right
        let mut tries = 0;
        let mine = loop {
            let mut pins: Vec<(String, Vec<(i64, i64)>)> = vec![];
            for (pin, net) in conns {
                if pin == "VDD" || pin == "VSS" {
                    let want = if pin == "VDD" { "vdd" } else { "vss" };
                    if net != want { bail!("{cell}: {pin} on {net}, the row's rail is {want}"); }
                    continue;
                }
                let rects = lc.pins.get(pin).ok_or_else(|| anyhow!("{cell}: no pin {pin}"))?;
                let cand: Vec<(i64, i64)> = spots_on(rects).into_iter().map(|(px, py)| (x + px, py))
                    .filter(|(sx, _)| spots.iter().all(|s| (s.1 - sx).abs() >= STUB_SPACE)).collect();
                pins.push((net.clone(), cand));
            }
            // depth-first search for stub positions 0.41 um apart within the cell
            fn dfs(p: &[(String, Vec<(i64, i64)>)], k: usize, chosen: &mut Vec<(i64, i64)>) -> bool {
                if k == p.len() { return true; }
                for &(sx, sy) in &p[k].1 {
                    if chosen.iter().all(|c| (c.0 - sx).abs() >= STUB_SPACE) {
                        chosen.push((sx, sy));
                        if dfs(p, k + 1, chosen) { return true; }
                        chosen.pop();
                    }
                }
                false
            }
            let mut chosen = vec![];
            let ok = dfs(&pins, 0, &mut chosen);
            let mine: Vec<(String, i64, i64)> = pins.iter().zip(&chosen).map(|((n, _), (sx, sy))| (n.clone(), *sx, *sy)).collect();
            if ok { break mine; }
            tries += 1;
            if tries > 4 { bail!("{name} layout: no stub positions on {cell} keep {STUB_SPACE} nm apart"); }
            c.inst(&ghost("sg13g2_fill_1"), x, 0, Orient::R0);
            x += read_lef_cell(&lef, "sg13g2_fill_1")?.w;
            fills += 1;
        };
        spots.extend(mine);
        c.inst(&ghost(cell), x, 0, Orient::R0);
        x += lc.w;
        h = lc.h;
    }
    let _ = fills;
    let row_w = x;
    // signal pins tied to a supply: their track drops onto the rail at a free x
    for (rail, ry) in [("vdd", h), ("vss", 0)] {
        if spots.iter().any(|s| s.0 == rail) {
            let rx = (6..(row_w / 50 - 6)).map(|k| k * 50).find(|&xx| spots.iter().all(|s| (s.1 - xx).abs() >= 500))
                .ok_or_else(|| anyhow!("no free x for the {rail} rail via"))?;
            spots.push((rail.into(), rx, ry));
        }
    }
    let mut nets: Vec<String> = vec![];
    for (n, _, _) in &spots { if !nets.contains(n) { nets.push(n.clone()); } }
    for p in &ports { if p != "vdd" && p != "vss" && !nets.contains(p) { bail!("port {p} has no pin"); } }
    let track_y = |k: usize| h + TRACK0 + k as i64 * TRACK_PITCH;
    for (k, net) in nets.iter().enumerate() {
        let ty = track_y(k);
        let mine: Vec<&(String, i64, i64)> = spots.iter().filter(|s| &s.0 == net).collect();
        for (_, sx, sy) in &mine {
            c.rect(ly::VIA1, Rect::centered(*sx, *sy, V1, V1));
            c.rect(Metal::M2.draw(), Rect::new(sx - 100, sy - 150, sx + 100, ty + 150));
            c.rect(ly::VIA2, Rect::centered(*sx, ty, V1, V1));
        }
        let x0 = mine.iter().map(|s| s.1).min().unwrap() - 150;
        let x1 = mine.iter().map(|s| s.1).max().unwrap() + 150;
        c.rect(Metal::M3.draw(), Rect::new(x0, ty - M3W / 2, x1.max(x0 + 1000), ty + M3W / 2));
        // net names for LVS/extraction
        if !ports.contains(net) { c.net_label(Metal::M3, x0 + 100, ty, net); }
    }
    let mut pins = vec![];
    for (k, net) in nets.iter().enumerate() {
        if !ports.contains(net) || net == "vdd" || net == "vss" { continue; }
        let x0 = spots.iter().filter(|s| &s.0 == net).map(|s| s.1).min().unwrap() - 150;
        let r = Rect::new(x0, track_y(k) - M3W / 2, x0 + 600, track_y(k) + M3W / 2);
        c.pin(Metal::M3, r, net);
        let dir = if net == "out" { Direction::Output } else { Direction::Input };
        pins.push(LefPinSpec { net: net.clone(), metal: Metal::M3, rect: r, dir });
    }
    let vdd_r = Rect::new(0, h - 220, 600, h + 220);
    let vss_r = Rect::new(0, -220, 600, 220);
    c.pin(Metal::M1, vdd_r, "vdd");
    c.pin(Metal::M1, vss_r, "vss");
    pins.push(LefPinSpec { net: "vdd".into(), metal: Metal::M1, rect: vdd_r, dir: Direction::Inout });
    pins.push(LefPinSpec { net: "vss".into(), metal: Metal::M1, rect: vss_r, dir: Direction::Inout });
    c.boundary();
    let height = track_y(nets.len()) ;
    Ok(CounterLayout { cell: c, pins, width: row_w, height })
}

/// The counter's layout.
pub fn layout() -> Result<CounterLayout> { row_layout(&super::counter::counter_subckt()) }

/// Our GDS (ghosts), the merged copy (kit cells filled in), CDL (kit stdcell CDL included) and LEF in `dir`;
/// returns (merged gds, cdl).
pub fn write_views(l: &CounterLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let ours = dir.join(format!("{CELL}_ghost.gds"));
    l.cell.write_gds(&ours)?;
    let merged = dir.join(format!("{CELL}.gds"));
    crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
    let cdl = dir.join(format!("{CELL}.cdl"));
    let kit = crate::layout::kit_stdcell_cdl();
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&super::counter::counter_subckt(), &[kit.as_path()]))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &dir.join(format!("{CELL}.lef")))?;
    Ok((merged, cdl))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn counter_instances_are_the_netlists() {
        let (n, ports, v) = instances(&crate::cells::divider::counter::counter_subckt()).unwrap();
        assert_eq!(n, CELL);
        assert!(ports.contains(&"p10".to_string()));
        let text = crate::cells::divider::counter::counter_subckt();
        assert_eq!(v.len(), text.lines().filter(|l| l.starts_with('X')).count());
        let b0 = v.iter().find(|x| x.0 == "b0").unwrap();
        assert_eq!(b0.1, "sg13g2_dfrbp_1");
        assert!(b0.2.contains(&("RESET_B".to_string(), "vdd".to_string())));
    }
}
