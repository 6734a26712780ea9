//! Layout of the self-cascode pump (the signed-off default; `layout.rs` draws the compact pump), generated from `ChargePump::instances()` (the netlist's own list).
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

use super::layout::{PumpLayout, CELL, PORTS};

pub const ROW_GAP: i64 = 3000;
const BAR: i64 = 1500; // Metal2 bar height: the bars carry the branch current along up to 0.7 mm (0.5 um: 4.4 % worst at ss 0.9 V extracted, 1.5 um: 1.96 %; 3 um: M2.b errors, no gain)
// Internal trunks carry the branch current between a mirror row and its cascode rows; the
// mirror runs in triode at Vds ~35 mV, so a few ohms there matter (0.6 um trunks: 4-5 mV drop
// per branch, 0.6 mV different between the up and the p_reference branch = ~1 % of Iup).
const TRUNK_W: i64 = 1500;
const TRUNK_PITCH: i64 = 2500;
const SUPPLY_W: i64 = 4000;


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
    //
    // The cascode rows of the matched branches are interleaved round-robin (row 0 of every
    // branch, then row 1, ...) in the same branch order as their mirror rows: then the distance
    // from each mirror row to the centroid of its cascode rows is the same for every branch, so
    // the internal trunk (nr / nb / nd2, pr / pu2) drops the same voltage in each.  In the
    // mirror's 35 mV triode Vds that drop matters: grouped by branch, nr and nd2 differed by
    // 0.22 mV and pr and pu2 by 0.2 mV, Iup +0.7 % over Idn extracted.
    let row_of = |n: &str| -> i32 { n.rsplit_once("_r").and_then(|(_, k)| k.parse().ok()).unwrap_or(0) };
    //
    // Supply side: the mirror rows' source bars do not drop onto the shared supply trunk (which
    // also carries the holder's and the other mirrors' currents, so each row saw a different
    // rail: dn_m's source sat 0.15 mV above nref_m's, Idn -0.3 %).  They go to a star trunk of
    // their own (`vss_star` / `vdd_star`) that meets the supply trunk at one point, on Metal4,
    // at the middle of the mirror group.  Branch order bias, reference, dn (the reference in
    // the middle): the two copies sit symmetric about the star point and carry the same
    // current, so both see the same source voltage; p side: p_reference, up, star point
    // between them.
    let rank = |base: &str| -> i32 {
        match base { "nbias_m" | "nbias_c" | "pref_m" | "pref_c" => 0, "nref_m" | "nref_c" | "up_m" | "up_c" => 1, _ => 2 }
    };
    let key = |n: &str, p: bool, src: &str| -> (i32, i32, i32) {
        let base = n.split("_r").next().unwrap_or(n);
        let cascode = base.ends_with("_c");
        match (p, src) {
            (false, "vss") if base.ends_with("_m") => (0, 0, rank(base)),
            (false, _) if cascode => (1, row_of(n), rank(base)),
            (false, _) => (2, 0, 0),
            (true, _) if cascode => (4, row_of(n), rank(base)),
            (true, "vdd") if base.ends_with("_m") => (5, 0, rank(base)),
            (true, _) => (3, 0, 0),
        }
    };
    inst.sort_by_key(|x| key(&x.0, x.5, x.3));
    let mut devs: Vec<(_, &str, &str, &str, &str)> = vec![];
    for (name, d, g, s, b, is_p, m) in inst {
        let star = name.ends_with("_m") && (s == "vss" || s == "vdd");
        let s: &str = if star { if s == "vss" { "vss_star" } else { "vdd_star" } } else { s };
        let p = MosParams { w: m.w, l: m.l, ng: m.ng, gate: GateContact::Top, tap: true, sources_to_tap: false };
        let dev = if is_p { pmos(&p)? } else { nmos(&p)? };
        right = right.max(dev.cell.bbox().unwrap().w());
        devs.push((dev, d, g, s, b));
    }
    // Rows right-aligned against the trunk channel: every Metal2 bar runs only over its own
    // row.  Left-aligned, the short rows (mirrors: 4 and 80 fingers of 2 um) reached the
    // channel through ~0.5 mm of bare 1.5 um Metal2 (~30 ohm), a drop that the mirrors'
    // 35 mV triode Vds turned into a layout-only current error.
    for (dev, d, g, s, b) in devs {
        let bb = dev.cell.bbox().unwrap();
        let dev = dev.shifted(right - bb.w() - bb.x0, y - bb.y0);
        c.add(&dev.cell, 0, 0);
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
    // star points: the star trunk meets its supply trunk on Metal4 at the middle of its span
    for (star, rail) in [("vss_star", "vss"), ("vdd_star", "vdd")] {
        if let Some(&(y0, y1)) = span.get(star) {
            let ym = ((y0 + y1) / 2 / 5) * 5;
            let (xs, xr) = (trunk_x(star), trunk_x(rail));
            let (wr, ws) = (SUPPLY_W, TRUNK_W);
            via::via_stack(&mut c, Metal::M3, Metal::M4, Rect::new(xr - wr / 2, ym - 1000, xr + wr / 2, ym + 1000))?;
            via::via_stack(&mut c, Metal::M3, Metal::M4, Rect::new(xs - ws / 2, ym - 1000, xs + ws / 2, ym + 1000))?;
            c.rect(Metal::M4.draw(), Rect::new(xr.min(xs) - wr / 2, ym - 1000, xr.max(xs) + wr / 2, ym + 1000));
        }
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

