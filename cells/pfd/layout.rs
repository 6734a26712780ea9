//! Layout of the PFD: the kit stdcells as ghost instances in one abutted row (filled from the
//! kit GDS into a copy at verification time, never copied into the repo), routed above the row:
//! every pin gets a Via1 on its Metal1 pin shape (from the kit LEF), a vertical Metal2 stub up
//! to its net's horizontal Metal3 track, and a Via2 there.  The cells use Metal1 only, so
//! Metal2/Metal3 are free.  Placement and connectivity come from `Pfd` (the same struct as the
//! netlist): `instances()` lists (name, cell, [(pin, net)]).

use super::Pfd;
use crate::layout::{ghost, layers as ly, Cell, Metal, Orient, Rect};
use crate::layout::lef::{Direction, LefPinSpec};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "pfd";
pub const PORTS: [&str; 8] = ["vdd", "vss", "ref", "div", "up", "upb", "dn", "dnb"];

/// (instance, kit cell, [(cell pin, net)]) in row order; matches `Pfd::subckt`.
pub fn instances(p: &Pfd) -> Vec<(String, String, Vec<(&'static str, String)>)> {
    let mut v = vec![
        ("ff_up".to_string(), p.flop.clone(), vec![("CLK", "ref".to_string()), ("D", "vdd".into()), ("RESET_B", "rstb".into()), ("Q", "qu".into()), ("Q_N", "qnu".into())]),
        ("ff_dn".to_string(), p.flop.clone(), vec![("CLK", "div".to_string()), ("D", "vdd".into()), ("RESET_B", "rstb".into()), ("Q", "qd".into()), ("Q_N", "qnd".into())]),
        ("rst".to_string(), p.reset_gate.clone(), vec![("A", "qu".to_string()), ("B", "qd".into()), ("Y", "r0".into())]),
    ];
    let n = p.reset_delay.len();
    for (k, b) in p.reset_delay.iter().enumerate() {
        let out = if k + 1 == n { "rstb".to_string() } else { format!("r{}", k + 1) };
        v.push((format!("dly{k}"), b.clone(), vec![("A", format!("r{k}")), ("X", out)]));
    }
    v.push(("drv_upb".into(), p.up_driver.clone(), vec![("A", "qu".into()), ("Y", "upb".into())]));
    v.push(("drv_up".into(), p.up_driver.clone(), vec![("A", "qnu".into()), ("Y", "up".into())]));
    v.push(("drv_dn".into(), p.dn_driver.clone(), vec![("A", "qnd".into()), ("Y", "dn".into())]));
    v.push(("drv_dnb".into(), p.dn_driver.clone(), vec![("A", "qd".into()), ("Y", "dnb".into())]));
    v
}

/// Size and Metal1 pin rectangles of a kit cell from the kit LEF [nm].
pub struct LefCell { pub w: i64, pub h: i64, pub pins: BTreeMap<String, Vec<Rect>> }

pub fn kit_lef() -> std::path::PathBuf { crate::sim::pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef") }

pub fn read_lef_cell(text: &str, name: &str) -> Result<LefCell> {
    let nm = |s: &str| -> Result<i64> { Ok((s.parse::<f64>()? * 1000.0).round() as i64) };
    let mut in_macro = false;
    let mut pin: Option<String> = None;
    let mut m1 = false;
    let mut c = LefCell { w: 0, h: 0, pins: BTreeMap::new() };
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if t.is_empty() { continue; }
        match t[0] {
            "MACRO" => { in_macro = t.get(1) == Some(&name); }
            "END" if in_macro && t.get(1) == Some(&name) => { return Ok(c); }
            "SIZE" if in_macro => { c.w = nm(t[1])?; c.h = nm(t[3])?; }
            "PIN" if in_macro => { pin = Some(t[1].to_string()); }
            "OBS" if in_macro => { pin = None; }
            "LAYER" if in_macro => { m1 = t.get(1) == Some(&"Metal1"); }
            "RECT" if in_macro && m1 => {
                if let Some(p) = &pin { c.pins.entry(p.clone()).or_default().push(Rect::new(nm(t[1])?, nm(t[2])?, nm(t[3])?, nm(t[4])?)); }
            }
            _ => {}
        }
    }
    bail!("macro {name} not in the kit LEF")
}

/// A Via1 spot on a pin: the centre of the first rect that holds a 0.19 um cut with 0.05/0.01
/// Metal1 enclosure, on the 5 nm grid; the largest such rect first.
fn via_spot(rects: &[Rect]) -> Option<(i64, i64)> {
    let mut ok: Vec<&Rect> = rects.iter().filter(|r| (r.w() >= 300 && r.h() >= 220) || (r.w() >= 220 && r.h() >= 300)).collect();
    ok.sort_by_key(|r| -(r.area()));
    ok.first().map(|r| ((r.cx() / 5) * 5, (r.cy() / 5) * 5))
}

pub struct PfdLayout { pub cell: Cell, pub pins: Vec<LefPinSpec> }

const V1: i64 = 190;
const TRACK0: i64 = 1200; // first Metal3 track above the row top
const TRACK_PITCH: i64 = 800;
const M3W: i64 = 300;

pub fn layout(p: &Pfd) -> Result<PfdLayout> {
    let lef = std::fs::read_to_string(kit_lef())?;
    let mut c = Cell::new(CELL);
    let mut x = 0;
    let mut h = 0;
    // (net, x, y) of every pin spot
    let mut spots: Vec<(String, i64, i64)> = vec![];
    for (_inst, cell, conns) in instances(p) {
        let lc = read_lef_cell(&lef, &cell)?;
        c.inst(&ghost(&cell), x, 0, Orient::R0);
        for (pin, net) in conns {
            let rects = lc.pins.get(pin).ok_or_else(|| anyhow!("{cell}: no pin {pin}"))?;
            let (px, py) = via_spot(rects).ok_or_else(|| anyhow!("{cell}.{pin}: no room for a Via1"))?;
            spots.push((net, x + px, py));
        }
        x += lc.w;
        h = lc.h;
    }
    let row_w = x;
    // vdd: the flops' D pins go to a vdd track, which drops to the VDD rail at the row's right end.
    // A free x for the rail via: 0.5 um from every pin stub.
    let rail_x = (6..(row_w / 50 - 6)).map(|k| k * 50)
        .find(|&xx| spots.iter().all(|s| (s.1 - xx).abs() >= 500))
        .ok_or_else(|| anyhow!("pfd layout: no free x for the VDD rail via"))?;
    let rail_spot = (rail_x, h);
    spots.push(("vdd".into(), rail_spot.0, rail_spot.1));
    // Nets in order of first appearance get tracks bottom-up.
    let mut nets: Vec<String> = vec![];
    for (n, _, _) in &spots { if !nets.contains(n) { nets.push(n.clone()); } }
    let track_y = |k: usize| h + TRACK0 + k as i64 * TRACK_PITCH;
    // Metal2 stubs must not come closer than 0.21 um.
    let mut xs: Vec<i64> = spots.iter().map(|s| s.1).collect();
    xs.sort();
    for w in xs.windows(2) { if w[1] - w[0] < 200 + 210 { bail!("pfd layout: two pin stubs {} nm apart", w[1] - w[0]); } }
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
    }
    // Pins: signal pins on their Metal3 track's left end; vdd/vss on the Metal1 rails.
    let mut pins = vec![];
    for (k, net) in nets.iter().enumerate() {
        if !PORTS.contains(&net.as_str()) || net == "vdd" { continue; }
        let x0 = spots.iter().filter(|s| &s.0 == net).map(|s| s.1).min().unwrap() - 150;
        let r = Rect::new(x0, track_y(k) - M3W / 2, x0 + 600, track_y(k) + M3W / 2);
        c.pin(Metal::M3, r, net);
        let dir = if net == "ref" || net == "div" { Direction::Input } else { Direction::Output };
        pins.push(LefPinSpec { net: net.clone(), metal: Metal::M3, rect: r, dir });
    }
    let vdd_r = Rect::new(0, h - 220, 600, h + 220);
    let vss_r = Rect::new(0, -220, 600, 220);
    c.pin(Metal::M1, vdd_r, "vdd");
    c.pin(Metal::M1, vss_r, "vss");
    pins.push(LefPinSpec { net: "vdd".into(), metal: Metal::M1, rect: vdd_r, dir: Direction::Inout });
    pins.push(LefPinSpec { net: "vss".into(), metal: Metal::M1, rect: vss_r, dir: Direction::Inout });
    c.boundary();
    Ok(PfdLayout { cell: c, pins })
}

/// Write our GDS (ghosts), the merged copy (kit cells filled in) and the CDL to build/pfd/views.
pub fn write_views(p: &Pfd) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    let dir = crate::sim::build_root().join("pfd/views");
    std::fs::create_dir_all(&dir)?;
    let l = layout(p)?;
    let ours = dir.join("pfd_ghost.gds");
    l.cell.write_gds(&ours)?;
    let merged = dir.join("pfd.gds");
    crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
    let cdl = dir.join("pfd.cdl");
    let kit = crate::layout::kit_stdcell_cdl();
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&p.subckt(CELL), &[kit.as_path()]))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &dir.join("pfd.lef"))?;
    Ok((merged, cdl))
}
