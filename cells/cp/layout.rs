//! Layout of the pump (the compact pump here; the self-cascode pump in `layout_sc.rs`), generated from `ChargePump::instances()` (the netlist's own list).
//!
//! Every transistor row (one instance of the netlist; big devices are already split into rows
//! of <= `ROW_FINGERS` fingers) is drawn by `layout::devices` with its gate bar on top and its
//! own tap strip below (ptap for nmos, ntap for pmos), rows stacked upwards.  Each row has four
//! Metal2 lines: tap, drain bar (Via1 on every drain strip at 30 % of the finger height), source
//! bar (every source strip, at 70 %) and gate; they run right to a channel of vertical Metal3
//! trunks, one per net, and drop a Via2 onto their own trunk.  Pins are on the trunks.

use super::ChargePump;
use crate::layout::devices::{nmos, ntap, pmos, GateContact, MosParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{layers as ly, via, Cell, Metal, Rect};
use anyhow::Result;

pub const CELL: &str = "cp";
pub const PORTS: [&str; 8] = ["vdd", "vss", "iref", "up", "upb", "dn", "dnb", "out"];

/// Gap between two device rows (bounding boxes): at an n/p change, and between rows of one type (the smallest; the
/// substrate-tie rule script holds each tie strip to it: cells/cp/ties.rs).
pub const ROW_GAP: i64 = 3000;
pub const ROW_GAP_SAME: i64 = 1500;
/// Horizontal gap between two devices packed into one row.
const COL_GAP: i64 = 3000;
const BAR: i64 = 1500; // Metal2 bar height on the big devices (carries the branch current along the row)
// Internal trunks carry the branch current between a mirror row and its cascode rows.
const TRUNK_W: i64 = 1500;
const TRUNK_SPACE: i64 = 1000;
const NARROW_W: i64 = 500;
const NARROW_SPACE: i64 = 600;
const SUPPLY_W: i64 = 4000;
/// Metal4 line height of the left device of a packed row.
const M4_LINE: i64 = 500;

pub struct PumpLayout { pub cell: Cell, pub pins: Vec<LefPinSpec> }

/// One horizontal connection: net, the rect from its start to the channel (x1 filled in when
/// the trunk column is known), and whether it runs on Metal4 (left device of a packed row).
struct Line { net: String, x0: i64, r: Rect, m4: bool }

pub fn layout(cp: &ChargePump) -> Result<PumpLayout> {
    if cp.regulated.is_none() { return super::layout_sc::layout(cp); }
    let mut c = Cell::new(CELL);
    let mut lines: Vec<Line> = vec![];
    // Row order: the nmos mirrors (sources on vss) at the bottom next to the vss pin, the pmos
    // mirrors at the top next to the vdd pin, everything else between (the supply trunks carry
    // the branch currents; a mirror whose source sits further along a trunk sees a shifted rail).
    let mut inst = cp.instances();
    let row_of = |n: &str| -> i32 { n.rsplit_once("_r").and_then(|(_, k)| k.parse().ok()).unwrap_or(0) };
    // Supply side: the matched mirror rows' source bars go to a star trunk of their own
    // (`vss_star` / `vdd_star`) that meets the supply trunk at one point on Metal4 in the middle
    // of the mirror group.  Branch order bias, reference, dn (the copies symmetric about the
    // reference) and p_reference, up.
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
    struct Dev<'a> { dev: crate::layout::devices::Mos, d: &'a str, g: &'a str, s: String, b: &'a str, p: bool, star: bool, tap2: Option<Rect> }
    let mut devs: Vec<Dev> = vec![];
    let mut right = 0;
    for (name, d, g, s, b, is_p, m) in &inst {
        let star = name.ends_with("_m") && (*s == "vss" || *s == "vdd");
        let s2 = if star { if *s == "vss" { "vss_star".to_string() } else { "vdd_star".to_string() } } else { s.to_string() };
        let mp = MosParams { w: m.w, l: m.l, ng: m.ng, gate: GateContact::Top, tap: true, sources_to_tap: false };
        let mut dev = if *is_p { pmos(&mp)? } else { nmos(&mp)? };
        // Fingers taller than ~15 um: a second well tie above the gate bar (LU.a: every part of
        // a P+ Activ in NWell within 20 um of an NWell tie; the 25 um fingers of the pmos
        // mirrors reach beyond that from the tie strip below).
        let mut tap2 = None;
        if *is_p && m.w / m.ng as f64 > 15.0 {
            let a = dev.activ;
            let gm = dev.gate_m1.unwrap();
            let r = Rect::new(a.x0, gm.y1 + 700, a.x1, gm.y1 + 700 + 360);
            let t = ntap(r)?;
            dev.cell.add(&t.cell, 0, 0);
            dev.cell.rect(ly::NWELL, Rect::new(a.x0 - 310, a.y1, a.x1 + 310, r.y1 + 240));
            tap2 = Some(t.m1);
        }
        right = right.max(dev.cell.bbox().unwrap().w());
        devs.push(Dev { dev, d, g, s: s2, b, p: *is_p, star, tap2 });
    }
    // Packing: two consecutive devices of one type (neither a star-connected mirror) share a row
    // when they fit in the widest row; the right one routes on Metal2 as a lone row does, the
    // left one on Metal4 over it.
    let mut rows: Vec<Vec<Dev>> = vec![];
    for d in devs {
        let w = d.dev.cell.bbox().unwrap().w();
        if let Some(last) = rows.last_mut() {
            if last.len() == 1 && !last[0].star && !d.star && last[0].p == d.p
                && last[0].dev.cell.bbox().unwrap().w() + COL_GAP + w <= right {
                last.push(d);
                continue;
            }
        }
        rows.push(vec![d]);
    }
    let mut y = 0;
    let mut prev_p: Option<bool> = None;
    for row in rows {
        // rows of one type sit closer (one NWell / one substrate); 3 um at an n/p change
        if let Some(pp) = prev_p { if pp == row[0].p { y -= ROW_GAP - ROW_GAP_SAME; } }
        prev_p = Some(row[0].p);
        let h = row.iter().map(|d| d.dev.cell.bbox().unwrap().h()).max().unwrap();
        let mut xr = right;
        // slot 0 (rightmost) is the row's first device
        for (slot, d) in row.into_iter().enumerate() {
            let bb = d.dev.cell.bbox().unwrap();
            let xr0 = xr - bb.w();
            let dev = d.dev.shifted(xr - bb.w() - bb.x0, y - bb.y0);
            xr = xr - bb.w() - COL_GAP;
            c.add(&dev.cell, 0, 0);
            let m4 = slot == 1;
            let a = dev.activ;
            let bar = ((a.h() / 4).clamp(500, BAR) / 10) * 10;
            let bar_at = |frac: f64| a.y0 + ((a.h() as f64 * frac) as i64 / 5) * 5;
            let dbb = dev.cell.bbox().unwrap();
            // left device: its Metal2 ends at a via stack up to Metal4 just right of the device
            let xe = ((dbb.x1 + 700) / 5) * 5;
            let mut push = |c: &mut Cell, net: &str, x0: i64, yc: i64, hh: i64| -> Result<()> {
                if m4 {
                    c.rect(Metal::M2.draw(), Rect::new(x0, yc - hh / 2, xe + 300, yc + hh / 2));
                    via::via_stack_at(c, Metal::M2, Metal::M4, xe, yc);
                    lines.push(Line { net: net.to_string(), x0: xe - 250, r: Rect::new(xe - 250, yc - M4_LINE / 2, xe, yc + M4_LINE / 2), m4: true });
                } else {
                    lines.push(Line { net: net.to_string(), x0, r: Rect::new(x0, yc - hh / 2, x0 + 10, yc + hh / 2), m4: false });
                }
                Ok(())
            };
            for (strips, net, frac) in [(&dev.d, d.d, 0.3), (&dev.s, d.s.as_str(), 0.7)] {
                let yc = bar_at(frac);
                for st in strips.iter() {
                    let cx = (st.cx() / 5) * 5;
                    via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(cx - 145, yc - bar / 2, cx + 145, yc + bar / 2))?;
                }
                push(&mut c, net, strips[0].cx() - 145, yc, bar)?;
            }
            // gate: Via1 at the right end of the gate bar
            let gm = dev.gate_m1.unwrap();
            let gy = (gm.cy() / 5) * 5;
            let gx = ((gm.x1 - 200) / 5) * 5;
            via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(gx - 145, gy - 145, gx + 145, gy + 145))?;
            push(&mut c, d.g, gx - 145, gy, 290)?;
            // tap
            let tm = dev.tap_m1.unwrap();
            let ty = (tm.cy() / 5) * 5;
            let tx = ((tm.x1 - 200) / 5) * 5;
            via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(tx - 145, ty - 145, tx + 145, ty + 145))?;
            push(&mut c, d.b, tx - 145, ty, 290)?;
            if let Some(t2) = d.tap2 {
                let t2 = t2.shift(xr0 - bb.x0, y - bb.y0);
                let ty = (t2.cy() / 5) * 5;
                let tx = ((t2.x1 - 200) / 5) * 5;
                via::via_stack(&mut c, Metal::M1, Metal::M2, Rect::new(tx - 145, ty - 145, tx + 145, ty + 145))?;
                push(&mut c, d.b, tx - 145, ty, 290)?;
            }
        }
        y += h + ROW_GAP;
    }
    // Trunks: vdd and vss (wide) first, then one column per net; nets whose vertical spans do
    // not overlap share a column (greedy interval packing), which keeps the channel narrow.
    let mut span: std::collections::BTreeMap<String, (i64, i64)> = Default::default();
    for l in &lines {
        let e = span.entry(l.net.clone()).or_insert((l.r.y0, l.r.y1));
        e.0 = e.0.min(l.r.y0);
        e.1 = e.1.max(l.r.y1);
    }
    let ext = |n: &str, (y0, y1): (i64, i64)| -> (i64, i64) { let _ = n; (y0 - 300, (y1 + 300).max(y0 + 2000)) };
    let x_t0 = right + 3000;
    let mut col: std::collections::BTreeMap<String, i64> = Default::default();
    col.insert("vdd".into(), x_t0 + SUPPLY_W / 2);
    col.insert("vss".into(), x_t0 + SUPPLY_W / 2 + SUPPLY_W + 1000);
    // Nets that carry branch current (mirror-cascode nodes, output, dump, references) get
    // TRUNK_W columns; the boosters' internal nets (uA) get NARROW_W columns.
    let narrow = |n: &str| n.starts_with("bp") || n.starts_with("bn") || n.starts_with("bb") || matches!(n, "gup" | "gdn" | "gbb" | "ptb" | "up" | "upb" | "dn" | "dnb");
    let width = |n: &str| if n == "vdd" || n == "vss" { SUPPLY_W } else if narrow(n) { NARROW_W } else { TRUNK_W };
    let mut x_next = x_t0 + 2 * (SUPPLY_W + 1000);
    for pass_narrow in [false, true] {
        let mut others: Vec<(String, (i64, i64))> = span.iter().filter(|(n, _)| *n != "vdd" && *n != "vss" && narrow(n) == pass_narrow)
            .map(|(n, s)| (n.clone(), ext(n, *s))).collect();
        others.sort_by_key(|x| (x.1).0);
        let w = if pass_narrow { NARROW_W } else { TRUNK_W };
        let sp = if pass_narrow { NARROW_SPACE } else { TRUNK_SPACE };
        let mut col_end: Vec<i64> = vec![];
        for (n, (y0, y1)) in &others {
            // a port's trunk has its column to itself, so the PLL's router can leave its pin
            // straight along the column (a shared column put another net's trunk in the way)
            if PORTS.contains(&n.as_str()) {
                col_end.push(i64::MAX);
                col.insert(n.clone(), x_next + w / 2 + (col_end.len() as i64 - 1) * (w + sp));
                continue;
            }
            let k = match col_end.iter().position(|&e| e.saturating_add(1000) <= *y0) { Some(k) => k, None => { col_end.push(i64::MIN); col_end.len() - 1 } };
            col_end[k] = *y1;
            col.insert(n.clone(), x_next + w / 2 + k as i64 * (w + sp));
        }
        x_next += col_end.len() as i64 * (w + sp);
    }
    let trunk_x = |n: &str| col[n];
    for l in &lines {
        let tx = trunk_x(&l.net);
        let yc = (l.r.cy() / 5) * 5;
        if l.m4 {
            c.rect(Metal::M4.draw(), Rect::new(l.x0, l.r.y0, tx + 250, l.r.y1));
            c.rect(ly::VIA3, Rect::centered(tx, yc, 190, 190));
        } else {
            c.rect(Metal::M2.draw(), Rect::new(l.x0, l.r.y0, tx + width(&l.net) / 2, l.r.y1));
            c.rect(ly::VIA2, Rect::centered(tx, yc, 190, 190));
        }
    }
    // star points: the star trunk meets its supply trunk on Metal4 at the middle of its span
    // (the supply trunk is extended over the star point if its own lines end short of it)
    for (star, rail) in [("vss_star", "vss"), ("vdd_star", "vdd")] {
        if let Some(&(y0, y1)) = span.get(star) {
            let ym = ((y0 + y1) / 2 / 5) * 5;
            if let Some(r) = span.get_mut(rail) { r.0 = r.0.min(ym - 1000); r.1 = r.1.max(ym + 1000); }
            let (xs, xr) = (trunk_x(star), trunk_x(rail));
            let (wr, ws) = (SUPPLY_W, TRUNK_W);
            via::via_stack(&mut c, Metal::M3, Metal::M4, Rect::new(xr - wr / 2, ym - 1000, xr + wr / 2, ym + 1000))?;
            via::via_stack(&mut c, Metal::M3, Metal::M4, Rect::new(xs - ws / 2, ym - 1000, xs + ws / 2, ym + 1000))?;
            c.rect(Metal::M4.draw(), Rect::new(xr.min(xs) - wr / 2, ym - 1000, xr.max(xs) + wr / 2, ym + 1000));
        }
    }
    let mut pins = vec![];
    // ports reach the cell's edge (vss the bottom, the others the top): pins on the edge
    let (ytop, ybot) = span.iter().map(|(n, s)| ext(n, *s)).fold((i64::MIN, i64::MAX), |a, (y0, y1)| (a.0.max(y1), a.1.min(y0)));
    for (n, s) in &span {
        let tx = trunk_x(n);
        let w = width(n);
        let (mut y0, mut y1) = ext(n, *s);
        if PORTS.contains(&n.as_str()) { if n == "vss" { y0 = ybot; } else { y1 = ytop; } }
        let tr = Rect::new(tx - w / 2, y0, tx + w / 2, y1);
        c.rect(Metal::M3.draw(), tr);
        // the booster loops' nets keep their names in the extraction, where the stability
        // check breaks them (cells/cp/stability.rs)
        if super::stability::LOOPS.iter().any(|l| l.1 == n) { c.net_label(Metal::M3, tr.cx(), (tr.cy() / 5) * 5, n); }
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
