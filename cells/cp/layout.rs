//! Layout of the pump, generated from `ChargePump::instances()` (the netlist's own list).
//!
//! Every transistor row (one instance of the netlist; big devices are already split into rows
//! of <= `ROW_FINGERS` fingers) is drawn by `layout::devices` with its gate bar on top and its
//! own tap strip below (ptap for nmos, ntap for pmos), rows stacked upwards.  Each row has four
//! Metal2 lines: tap, drain bar (Via1 on every drain strip at 30 % of the finger height), source
//! bar (every source strip, at 70 %) and gate; they run right to a channel of vertical Metal3
//! trunks, one per net, and drop a Via2 onto their own trunk.  Pins are on the trunks.

use super::{ChargePump, PINS};
use crate::layout::devices::{nmos, pmos, GateContact, MosParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{layers as ly, via, Cell, Metal, Rect};
use anyhow::Result;

pub const CELL: &str = "cp";
pub const PORTS: [&str; 8] = ["vdd", "vss", "iref", "up", "upb", "dn", "dnb", "out"];

const ROW_GAP: i64 = 3000;
const BAR: i64 = 1500; // Metal2 bar height: the bars carry the branch current along up to 0.7 mm (0.5 um: 4.4 % worst at ss 0.9 V extracted, 1.5 um: 1.96 %; 3 um: M2.b errors, no gain)
const TRUNK_W: i64 = 600;
const TRUNK_PITCH: i64 = 2000;
const SUPPLY_W: i64 = 4000;

pub struct PumpLayout { pub cell: Cell, pub pins: Vec<LefPinSpec> }

pub fn layout(cp: &ChargePump) -> Result<PumpLayout> {
    let mut c = Cell::new(CELL);
    // (net, y) of every Metal2 line, and its right end
    let mut lines: Vec<(String, Rect)> = vec![];
    let mut y = 0;
    let mut right = 0;
    let mut rows = vec![];
    // Row order: the nmos mirrors (sources on vss) at the bottom next to the vss pin, the pmos
    // mirrors at the top next to the vdd pin, everything else between: the supply trunks carry
    // the branch currents, and a mirror whose source sits further along a trunk sees a shifted
    // rail (the first layout, rows in netlist order, gave Idn +9 % extracted).
    let mut inst = cp.instances();
    let key = |n: &str, p: bool, src: &str| -> i32 {
        match (p, src) { (false, "vss") if n.ends_with("_m") => 0, (true, "vdd") if n.ends_with("_m") => 3, (false, _) => 1, (true, _) => 2 }
    };
    inst.sort_by_key(|x| key(&x.0, x.5, x.3));
    for (_name, d, g, s, b, is_p, m) in inst {
        let p = MosParams { w: m.w, l: m.l, ng: m.ng, gate: GateContact::Top, tap: true, sources_to_tap: false };
        let dev = if is_p { pmos(&p)? } else { nmos(&p)? };
        let bb = dev.cell.bbox().unwrap();
        let dev = dev.shifted(-bb.x0, y - bb.y0);
        c.add(&dev.cell, 0, 0);
        right = right.max(bb.w());
        rows.push((dev, d, g, s, b));
        y += bb.h() + ROW_GAP;
    }
    for (dev, d, g, s, b) in &rows {
        let a = dev.activ;
        let bar_at = |frac: f64| a.y0 + ((a.h() as f64 * frac) as i64 / 5) * 5;
        for (strips, net, frac) in [(&dev.d, *d, 0.3), (&dev.s, *s, 0.7)] {
            let yc = bar_at(frac);
            for st in strips.iter() {
                let cx = (st.cx() / 5) * 5;
                via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(cx - 145, yc - BAR / 2, cx + 145, yc + BAR / 2))?;
            }
            let x0 = strips[0].cx() - 145;
            lines.push((net.to_string(), Rect::new(x0, yc - BAR / 2, 0, yc + BAR / 2)));
        }
        // gate: Via1 at the right end of the gate bar
        let gm = dev.gate_m1.unwrap();
        let gy = (gm.cy() / 5) * 5;
        let gx = ((gm.x1 - 200) / 5) * 5;
        via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(gx - 145, gy - 145, gx + 145, gy + 145))?;
        lines.push((g.to_string(), Rect::new(gx - 145, gy - 145, 0, gy + 145)));
        // tap
        let tm = dev.tap_m1.unwrap();
        let ty = (tm.cy() / 5) * 5;
        let tx = ((tm.x1 - 200) / 5) * 5;
        via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(tx - 145, ty - 145, tx + 145, ty + 145))?;
        lines.push((b.to_string(), Rect::new(tx - 145, ty - 145, 0, ty + 145)));
    }
    // trunks: one per net, in PINS order first, then internal nets
    let mut nets: Vec<String> = PINS.split_whitespace().map(String::from).collect();
    for (n, _) in &lines { if !nets.contains(n) { nets.push(n.clone()); } }
    let x_t0 = right + 3000;
    // vdd and vss (wide) first, then the rest
    nets.sort_by_key(|n| if n == "vdd" { 0 } else if n == "vss" { 1 } else { 2 });
    let trunk_x = |n: &str| {
        let k = nets.iter().position(|x| x == n).unwrap() as i64;
        if k < 2 { x_t0 + SUPPLY_W / 2 + k * (SUPPLY_W + 1000) } else { x_t0 + 2 * (SUPPLY_W + 1000) + (k - 2) * TRUNK_PITCH }
    };
    let mut span: std::collections::BTreeMap<String, (i64, i64)> = Default::default();
    for (n, r) in &lines {
        let tx = trunk_x(n);
        c.rect(Metal::M2.draw(), Rect::new(r.x0, r.y0, tx + TRUNK_W / 2, r.y1));
        c.rect(ly::VIA2, Rect::centered(tx, (r.cy() / 5) * 5, 190, 190));
        let e = span.entry(n.clone()).or_insert((r.y0, r.y1));
        e.0 = e.0.min(r.y0);
        e.1 = e.1.max(r.y1);
    }
    let mut pins = vec![];
    for (n, (y0, y1)) in &span {
        let tx = trunk_x(n);
        // supply trunks wide (low IR along them), pins at the end next to their mirrors
        let w = if n == "vdd" || n == "vss" { SUPPLY_W } else { TRUNK_W };
        let tr = Rect::new(tx - w / 2, y0 - 300, tx + w / 2, (*y1 + 300).max(y0 + 2000));
        c.rect(Metal::M3.draw(), tr);
        if PORTS.contains(&n.as_str()) {
            let pr = if n == "vss" { Rect::new(tr.x0, tr.y0, tr.x1, tr.y0 + 1000) } else { Rect::new(tr.x0, tr.y1 - 1000, tr.x1, tr.y1) };
            c.pin(Metal::M3, pr, n);
            let dir = match n.as_str() { "vdd" | "vss" | "out" => Direction::Inout, _ => Direction::Input };
            pins.push(LefPinSpec { net: n.clone(), metal: Metal::M3, rect: pr, dir });
        }
    }
    c.boundary();
    Ok(PumpLayout { cell: c, pins })
}

/// Write GDS, CDL, LEF and SPICE to build/cp/views; returns (gds, cdl).
pub fn write_views(cp: &ChargePump) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    write_views_of(cp, &layout(cp)?, &crate::sim::build_root().join("cp/views"))
}

pub fn write_views_of(cp: &ChargePump, l: &PumpLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let gds = dir.join("cp.gds");
    let cdl = dir.join("cp.cdl");
    l.cell.write_gds(&gds)?;
    let sp = cp.subckt(CELL);
    std::fs::write(dir.join("cp.spice"), &sp)?;
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&sp, &[]))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &dir.join("cp.lef"))?;
    Ok((gds, cdl))
}
