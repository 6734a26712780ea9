//! Layout of the VCO output buffer (`Vco::buffer_subckt()`), generated from the same netlist the
//! benches simulate, in the style of cells/vco/layout.rs (whose private row/trunk helpers are copied
//! here, not shared, so the two generators can change independently).
//!
//! Floor plan (y up): every kit-device instance (an `m=K` instance as K copies) is one row, rows
//! stacked from y = 0; each terminal leaves on a Metal2 line to the right to a channel of vertical
//! Metal3 trunks (one per net, Via2 at the crossing); a closed ptap guard ring (Activ + pSD +
//! contacts + Metal1) surrounds rows and trunks and is tied to `vss`.
//!
//! NOT drawn: the load spiral (`vco_buf_spiral`, two turns: it needs a TopMetal1 underpass and the
//! kit's inductor3 recognition with nr_r = 2). Its three nets (`cp`, `cm`, `vdd`) are pins on their
//! trunks, and the CDL leaves the spiral out; see docs/vco-notes.md "Output buffer layout".

use super::Vco;
use crate::layout::devices::{cmim, nmos, npn13g2, ptap, rppd, CmimParams, GateContact, MosParams, NpnParams, RppdParams};
use crate::layout::via;
use crate::layout::{layers as ly, Cell, Metal, Rect};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "vco_buf";

const ROW_GAP: i64 = 2500;
const LINE: i64 = 290; // Metal2 line / Via1 landing height
const TRUNK_W: i64 = 1000;
const SUPPLY_W: i64 = 3000;
const TRUNK_PITCH: i64 = 2000;
const RING_W: i64 = 1500;
const RING_CLEAR: i64 = 3000;
/// Space between two bus lines.
const BUS_SPACE: i64 = 1000;

/// One kit-device instance of the netlist.
#[derive(Clone, Debug)]
pub struct Inst { pub name: String, pub nets: Vec<String>, pub model: String, pub params: BTreeMap<String, f64> }

fn num(s: &str) -> Result<f64> {
    let s = s.trim();
    let (v, k) = match s.chars().last() {
        Some('u') => (&s[..s.len() - 1], 1e-6), Some('n') => (&s[..s.len() - 1], 1e-9), Some('p') => (&s[..s.len() - 1], 1e-12),
        Some('f') => (&s[..s.len() - 1], 1e-15), Some('m') => (&s[..s.len() - 1], 1e-3), _ => (s, 1.0),
    };
    Ok(v.parse::<f64>().with_context(|| format!("number '{s}'"))? * k)
}

/// The kit-device instances of `.subckt name` in `spice` (X lines whose model is not a subcircuit of ours).
pub fn instances(spice: &str, name: &str) -> Result<Vec<Inst>> {
    let mut inside = false;
    let mut out = vec![];
    for l in spice.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") { inside = t[1] == name; continue; }
        if t.first().map(|x| x.eq_ignore_ascii_case(".ends")).unwrap_or(false) { inside = false; continue; }
        if !inside || t.is_empty() || !t[0].starts_with(['X', 'x']) { continue; }
        let mi = t.iter().rposition(|x| !x.contains('=')).unwrap();
        let mut params = BTreeMap::new();
        for p in &t[mi + 1..] { let (k, v) = p.split_once('=').unwrap(); params.insert(k.to_lowercase(), num(v)?); }
        out.push(Inst { name: t[0][1..].to_string(), nets: t[1..mi].iter().map(|s| s.to_string()).collect(), model: t[mi].to_string(), params });
    }
    if out.is_empty() { bail!("no instances in .subckt {name}"); }
    Ok(out)
}

fn snap5(x: i64) -> i64 { x.div_euclid(5) * 5 }

struct Line { net: String, r: Rect }

/// Via1 landing + Metal2 line start on a Metal1 shape at (cx, cy).
fn m1_to_m2(c: &mut Cell, cx: i64, cy: i64) -> Result<Rect> {
    let r = Rect::new(snap5(cx) - LINE / 2, snap5(cy) - LINE / 2, snap5(cx) + LINE / 2, snap5(cy) + LINE / 2);
    via::via_stack(c, Metal::M1, Metal::M2, r)?;
    Ok(r)
}

/// Draw one instance at (x, y) (lower-left of its bbox); returns the Metal2 line starts and the row's bbox.
fn draw(c: &mut Cell, i: &Inst, x: i64, y: i64, plates: &mut Vec<(String, Rect)>) -> Result<(Vec<Line>, Rect)> {
    let p = |k: &str| i.params.get(k).copied().ok_or_else(|| anyhow::anyhow!("{}: no {k}", i.name));
    let mut lines = vec![];
    let mut dev = Cell::new(&i.name);
    let mut plate = None;
    match i.model.as_str() {
        "sg13_lv_nmos" => {
            let (d, g, s, b) = (&i.nets[0], &i.nets[1], &i.nets[2], &i.nets[3]);
            let to_tap = s == b;
            let m = nmos(&MosParams { w: p("w")? * 1e6, l: p("l")? * 1e6, ng: p("ng")? as u32, gate: GateContact::Top, tap: true, sources_to_tap: to_tap })?;
            dev.add(&m.cell, 0, 0);
            let a = m.activ;
            let at = |f: f64| a.y0 + snap5((a.h() as f64 * f) as i64);
            let mut bars: Vec<(Vec<Rect>, &String, i64)> = vec![];
            if d == s { let mut all = m.d.clone(); all.extend(m.s.iter().cloned()); all.sort(); bars.push((all, d, at(0.5))); }
            else if to_tap { bars.push((m.d.clone(), d, at(0.5))); }
            else {
                if a.h() < 2 * LINE + 400 { bail!("{}: finger {} nm too short for two bars", i.name, a.h()); }
                bars.push((m.d.clone(), d, at(0.3))); bars.push((m.s.clone(), s, at(0.7)));
            }
            for (strips, net, yc) in bars {
                let mut x0 = i64::MAX;
                for st in strips.iter() { let r = m1_to_m2(&mut dev, st.cx(), yc)?; x0 = x0.min(r.x0); }
                lines.push(Line { net: net.clone(), r: Rect::new(x0, yc - LINE / 2, 0, yc + LINE / 2) });
            }
            let gm = m.gate_m1.unwrap();
            let r = m1_to_m2(&mut dev, gm.x1 - 200, gm.cy())?;
            lines.push(Line { net: g.clone(), r });
            // tap: its Metal1 extended right past the device (clear of any source-to-tap strap), Via1 there
            let tm = m.tap_m1.unwrap();
            let tx = tm.x1 + 600 + LINE / 2;
            dev.rect(ly::M1, Rect::new(tm.x0, tm.y0, tx + LINE / 2, tm.y1));
            let r = m1_to_m2(&mut dev, tx, tm.cy())?;
            lines.push(Line { net: b.clone(), r });
        }
        "npn13G2" => {
            let (cn, bn, en, sn) = (&i.nets[0], &i.nets[1], &i.nets[2], &i.nets[3]);
            let q = npn13g2(&NpnParams { nx: p("nx")? as u32, tie_ring: true })?;
            dev.add(&q.cell, 0, 0);
            // collector: Via1 at the right end of its Metal1 bar
            let r = m1_to_m2(&mut dev, q.c.x1 - LINE / 2, q.c.cy())?;
            lines.push(Line { net: cn.clone(), r });
            // base: its Metal1 bar extended right past the emitter Metal2, Via1 there
            let bx = q.e.x1 + 300 + LINE / 2;
            dev.rect(ly::M1, Rect::new(q.b.x0, q.b.y0, bx + LINE / 2, q.b.y1));
            let r = m1_to_m2(&mut dev, bx, q.b.cy())?;
            lines.push(Line { net: bn.clone(), r });
            // emitter: Metal2 already; the line starts on it
            lines.push(Line { net: en.clone(), r: Rect::new(q.e.x1 - 500, -600, q.e.x1, 600) });
            let rm = q.ring_m1.unwrap();
            let r = m1_to_m2(&mut dev, rm.x1 - 400, rm.cy())?;
            lines.push(Line { net: sn.clone(), r });
        }
        "cap_cmim" => {
            let cp = cmim(&CmimParams { w: p("w")? * 1e6, l: p("l")? * 1e6 })?;
            dev.add(&cp.cell, 0, 0);
            let (a, b) = (cp.a, cp.b);
            // top plate: TopMetal1 tab right to a stack down to Metal2, beyond the Metal5 plate
            let st = 1700;
            let sx = b.x1 + 800;
            let tab_y0 = a.y1 - st;
            dev.rect(Metal::TM1.draw(), Rect::new(a.x0, tab_y0, sx + st, a.y1));
            let stack = Rect::new(sx, tab_y0, sx + st, a.y1);
            via::via_stack(&mut dev, Metal::M2, Metal::TM1, stack)?;
            lines.push(Line { net: i.nets[0].clone(), r: Rect::new(stack.x0, stack.cy() - LINE / 2, stack.x1, stack.cy() + LINE / 2) });
            // bottom plate: Metal5 tab right along the bottom, stack down to Metal2
            let bs = Rect::new(sx, b.y0, sx + 800, b.y0 + 800);
            dev.rect(Metal::M5.draw(), Rect::new(b.x0, b.y0, bs.x1, bs.y1));
            via::via_stack(&mut dev, Metal::M2, Metal::M5, bs)?;
            lines.push(Line { net: i.nets[1].clone(), r: Rect::new(bs.x0, bs.cy() - LINE / 2, bs.x1, bs.cy() + LINE / 2) });
            plate = Some(a);
        }
        "rppd" => {
            let r = rppd(&RppdParams { w: p("w")? * 1e6, l: p("l")? * 1e6 })?;
            dev.add(&r.cell, 0, 0);
            for (t, net) in [(r.a, &i.nets[0]), (r.b, &i.nets[1])] {
                let l = m1_to_m2(&mut dev, t.cx(), t.cy())?;
                dev.rect(ly::M1, l); // Via1 landing wider than the 0.46 head
                lines.push(Line { net: net.clone(), r: l });
            }
            // the body terminal (bulk) is the substrate: a tie beside the body
            let tap = ptap(Rect::new(r.body.x1 + 1500, 0, r.body.x1 + 2500, r.body.h().min(4000)))?;
            dev.add(&tap.cell, 0, 0);
            let l = m1_to_m2(&mut dev, tap.m1.cx(), tap.m1.y1 - LINE)?;
            lines.push(Line { net: i.nets[2].clone(), r: l });
        }
        m => bail!("vco layout: no generator for model {m} ({})", i.name),
    }
    let bb = dev.bbox().unwrap();
    let (dx, dy) = (x - bb.x0, y - bb.y0);
    c.add(&dev, dx, dy);
    for l in lines.iter_mut() { l.r = l.r.shift(dx, dy); }
    if let Some(a) = plate { plates.push((i.name.clone(), a.shift(dx, dy))); }
    Ok((lines, bb.shift(dx, dy)))
}


/// The buffer's ports, in subckt order.
pub fn ports(v: &Vco) -> Vec<String> {
    let s = v.buffer_subckt();
    let l = s.lines().find(|l| l.starts_with(".subckt vco_buf ")).unwrap();
    l.split_whitespace().skip(2).map(String::from).collect()
}

/// Nets the (not drawn) load spiral connects: pins of the layout, so the spiral can be added on top.
pub const SPIRAL_NETS: [&str; 3] = ["cp", "cm", "vdd"];

/// CDL for LVS from the same netlist: the spiral's model call dropped (not drawn), `m=K` instances as
/// K devices (as drawn), npn13G2 with the drawn le/we.  The spiral's nets become ports.
pub fn cdl(v: &Vco) -> Result<String> {
    let sp = v.buffer_subckt();
    let mut out = String::new();
    let mut inside = false;
    for l in sp.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0] == ".subckt" {
            inside = t[1] == CELL;
            if inside {
                let mut p: Vec<String> = t[2..].iter().map(|s| s.to_string()).collect();
                for n in SPIRAL_NETS { if !p.iter().any(|x| x == n) { p.push(n.into()); } }
                out += &format!(".subckt {CELL} {}\n", p.join(" "));
                continue;
            }
        }
        if !inside { continue; }
        if t.first() == Some(&"Xld") { continue; }
        if t.first().map(|x| x.starts_with('X')).unwrap_or(false) {
            let m = t.iter().find_map(|x| x.strip_prefix("m=")).map(|x| x.parse::<u32>()).transpose()?.unwrap_or(1);
            let mut base: Vec<String> = t.iter().filter(|x| !x.starts_with("m=")).map(|x| x.to_string()).collect();
            if t.contains(&"npn13G2") { base.push("le=0.9u".into()); base.push("we=0.07u".into()); }
            for k in 0..m {
                let mut b = base.clone();
                if m > 1 { b[0] = format!("{}_{k}", b[0]); }
                out += &b.join(" ");
                out.push('\n');
            }
            continue;
        }
        out += l;
        out.push('\n');
        if t.first() == Some(&".ends") { inside = false; }
    }
    Ok(crate::verify::lvs::spice_to_cdl(&out, &[]))
}

pub struct BufLayout {
    pub cell: Cell,
    pub ring_outer: Rect, pub ring_inner: Rect,
    pub pins: Vec<(String, Metal, Rect)>,
    /// The floor plan chosen (mirror chunks, columns), for the reports.
    pub note: String,
}

/// The kit-device rows of the buffer: every instance but the spiral.  An `m=K` nmos (the tail mirror)
/// is drawn as ceil(K / `fingers`) multi-finger devices of up to `fingers` gates each (shared
/// diffusion, each gate the unit's w x l): the kit LVS extracts one device per gate and its simplify
/// step combines parallel devices (W summed), as it does the CDL's K units.  Any other `m=K` instance
/// is K rows.
fn rows(v: &Vco, fingers: u32) -> Result<Vec<Inst>> {
    let mut out = vec![];
    for i in instances(&v.buffer_subckt(), CELL)? {
        if i.model == "vco_buf_spiral" { continue; }
        let m = i.params.get("m").copied().unwrap_or(1.0) as u32;
        if m > 1 && i.model == "sg13_lv_nmos" && fingers > 1 {
            let ng0 = i.params.get("ng").copied().unwrap_or(1.0);
            let w0 = i.params["w"];
            let mut left = m;
            let mut k = 0;
            while left > 0 {
                let n = left.min(fingers);
                let mut ii = i.clone();
                ii.name = format!("{}_{k}", i.name);
                ii.params.remove("m");
                ii.params.insert("ng".into(), ng0 * n as f64);
                ii.params.insert("w".into(), w0 * n as f64);
                out.push(ii);
                left -= n;
                k += 1;
            }
            continue;
        }
        for k in 0..m {
            let mut ii = i.clone();
            if m > 1 { ii.name = format!("{}_{k}", i.name); }
            ii.params.remove("m");
            out.push(ii);
        }
    }
    // reversed: the netlist lists the RF devices (coupling MIMs, pair, L-match) first and the mirror
    // last; drawn in reverse the RF devices fill the last column, next to the pin edge (short RF lines)
    out.reverse();
    Ok(out)
}

/// Split rows of heights `h` (in netlist order) into columns: a new column starts when the next row
/// would pass `target` (a row taller than `target` gets a column of its own).  Returns the first
/// row index of every column.
fn fold(h: &[i64], target: i64) -> Vec<usize> {
    let mut starts = vec![0];
    let mut cur = 0;
    for (k, hh) in h.iter().enumerate() {
        if cur > 0 && cur + hh > target { starts.push(k); cur = 0; }
        cur += hh + ROW_GAP;
    }
    starts
}

/// Floor plan: the rows (netlist order) folded into columns of about equal height, each column with
/// its own channel of Metal3 trunks (nets of that column); a bus of horizontal
/// Metal2 lines below the columns (one per net used in more than one column, and one per pin net)
/// joins the columns' trunks (Via2 at each trunk's own line) and runs to the right edge, where every
/// pin sits on a Metal3 pad (the edge the whole-PLL floor plan turns to face its channel).
pub fn layout(v: &Vco) -> Result<BufLayout> {
    let m = instances(&v.buffer_subckt(), CELL)?.iter().filter_map(|i| i.params.get("m").copied()).fold(1.0, f64::max) as u32;
    // chunk sizes: every 1..=m that gives a different number of devices; fold targets: the row
    // stack cut after every row (the fold only changes where the target crosses a row boundary)
    let mut best: Option<(i64, BufLayout)> = None;
    let mut seen = vec![];
    for f in 1..=m {
        let n = m.div_ceil(f);
        if seen.contains(&n) { continue; }
        seen.push(n);
        let insts = rows(v, f)?;
        let hs = heights(&insts)?;
        if hs.len() > 24 { continue; }
        let mut targets: Vec<i64> = vec![];
        let mut acc = 0;
        for h in &hs { acc += h; targets.push(acc.max(*hs.iter().max().unwrap())); acc += ROW_GAP; }
        targets.dedup();
        for t in targets {
            let l = layout_with(v, &insts, t)?;
            let b = l.cell.bbox().unwrap();
            if b.w().max(b.h()) > ASPECT_MAX * b.w().min(b.h()) { continue; }
            let a = b.area();
            if best.as_ref().map_or(true, |x| a < x.0) { best = Some((a, l)); }
        }
    }
    best.map(|b| b.1).context("no buffer floor plan within the aspect limit")
}

/// Largest aspect ratio (long / short side) `layout` accepts.
const ASPECT_MAX: i64 = 2;

/// The drawn height of each row.
fn heights(insts: &[Inst]) -> Result<Vec<i64>> {
    let mut hs = vec![];
    for i in insts {
        let mut scratch = Cell::new("scratch");
        let (_, bb) = draw(&mut scratch, i, 0, 0, &mut vec![])?;
        hs.push(bb.h());
    }
    Ok(hs)
}

/// The buffer drawn from `insts` (see `rows`), folded into columns at `target` height (see `fold`).
pub fn layout_with(v: &Vco, insts: &[Inst], target: i64) -> Result<BufLayout> {
    let mut c = Cell::new(CELL);
    let mut plates = vec![];
    let hs = heights(insts)?;
    let mut starts = fold(&hs, target);
    starts.push(insts.len());

    let port_list = ports(v);
    let is_pin = |n: &str| port_list.iter().any(|p| p == n) || SPIRAL_NETS.contains(&n);
    let width_of = |n: &str| if n == "vss" || n == "vdd" { SUPPLY_W } else { TRUNK_W };
    // net order: ports, spiral nets, then first use
    let mut order: Vec<String> = vec![];
    for n in port_list.iter().map(|s| s.as_str()).chain(SPIRAL_NETS) { if !order.iter().any(|x| x == n) { order.push(n.to_string()); } }

    // --- columns
    struct Col { trunks: BTreeMap<String, (i64, i64, i64)> } // net -> (x, y0, y1)
    let mut cols: Vec<Col> = vec![];
    let mut x_col = 0;
    let mut devices_bb: Option<Rect> = None;
    let mut top_cols = 0;
    for w in starts.windows(2) {
        let mut y = 0;
        let mut right = x_col;
        let mut lines: Vec<Line> = vec![];
        for i in &insts[w[0]..w[1]] {
            let (ls, bb) = draw(&mut c, i, x_col, y, &mut plates)?;
            lines.extend(ls);
            right = right.max(bb.x1);
            devices_bb = Some(devices_bb.map_or(bb, |b| b.union(&bb)));
            y = bb.y1 + ROW_GAP;
        }
        top_cols = top_cols.max(y - ROW_GAP);
        for l in &lines { if !order.contains(&l.net) { order.push(l.net.clone()); } }
        let nets: Vec<&String> = order.iter().filter(|n| lines.iter().any(|l| &l.net == *n)).collect();
        let mut tx: BTreeMap<String, i64> = BTreeMap::new();
        let mut x = right + 4000 + TRUNK_W / 2;
        for n in nets { let ww = width_of(n); x += (ww - TRUNK_W) / 2; tx.insert(n.clone(), x); x += TRUNK_PITCH + (ww - TRUNK_W) / 2; }
        let mut trunks: BTreeMap<String, (i64, i64, i64)> = BTreeMap::new();
        for l in &lines {
            let t = tx[&l.net];
            c.rect(Metal::M2.draw(), Rect::new(l.r.x0, l.r.y0, t + width_of(&l.net) / 2, l.r.y1));
            c.rect(ly::VIA2, Rect::centered(t, snap5(l.r.cy()), 190, 190));
            let e = trunks.entry(l.net.clone()).or_insert((t, l.r.y0, l.r.y1));
            e.1 = e.1.min(l.r.y0); e.2 = e.2.max(l.r.y1);
        }
        cols.push(Col { trunks });
        x_col = x - TRUNK_PITCH + SUPPLY_W / 2 + 3000;
    }
    let dbb = devices_bb.context("no devices")?;

    // --- bus below the columns: nets in more than one column, and every pin net (ports first, so
    // tp/tm run nearest the first column's coupling caps)
    let mut bus: Vec<String> = vec![];
    for n in &order {
        let used = cols.iter().filter(|k| k.trunks.contains_key(n)).count();
        if used > 1 || is_pin(n) { bus.push(n.clone()); }
    }
    let mut bus_y: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut y = -2000;
    for n in &bus { let ww = width_of(n); bus_y.insert(n.clone(), (y - ww, y)); y -= ww + BUS_SPACE; }
    let y_bot = y + BUS_SPACE - 3000;
    // pins: Metal3 pads at the right ends of the bus lines, all on the right edge
    const PAD: i64 = 2500;
    let x_last = x_col + PAD;
    let _ = top_cols;

    // --- guard ring around everything
    let ring_inner = Rect::new(dbb.x0, y_bot, x_last, dbb.y1).grow(RING_CLEAR);
    let ring_outer = ring_inner.grow(RING_W);
    {
        let (o, i) = (ring_outer, ring_inner);
        let sides = [Rect::new(o.x0, o.y0, o.x1, i.y0), Rect::new(o.x0, i.y1, o.x1, o.y1), Rect::new(o.x0, i.y0, i.x0, i.y1), Rect::new(i.x1, i.y0, o.x1, i.y1)];
        for s in sides { c.rect(ly::ACTIV, s); c.rect(ly::PSD, s.grow(30)); c.rect(ly::M1, s); }
        for (k, s) in sides.iter().enumerate() {
            let r = if k < 2 { *s } else { Rect::new(s.x0, s.y0 + 400, s.x1, s.y1 - 400) };
            via::contacts(&mut c, r, 100)?;
        }
    }
    let ring_bot = Rect::new(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_inner.y0);

    // --- column trunks (vss ones tied to the ring's bottom side; bus nets down to their bus line)
    let mut bus_x: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut labelled: Vec<String> = vec![];
    for col in &cols {
        for (n, (t, y0, y1)) in &col.trunks {
            let ww = width_of(n);
            let (mut y0, y1) = (*y0 - 300, *y1 + 300);
            if let Some((b0, b1)) = bus_y.get(n) {
                y0 = *b0;
                c.rect(ly::VIA2, Rect::centered(*t, (b0 + b1) / 2, 190, 190));
                let e = bus_x.entry(n.clone()).or_insert((t - ww / 2, t + ww / 2));
                e.0 = e.0.min(t - ww / 2); e.1 = e.1.max(t + ww / 2);
            }
            if n == "vss" {
                let st = Rect::new(t - SUPPLY_W / 2, ring_bot.y0 + 300, t + SUPPLY_W / 2, ring_bot.y1 - 300);
                via::via_stack(&mut c, Metal::M1, Metal::M3, st)?;
                y0 = y0.min(st.y0);
            }
            let y1 = y1.max(y0 + 2000);
            let tr = Rect::new(t - ww / 2, y0, t + ww / 2, y1);
            c.rect(Metal::M3.draw(), tr);
            if !is_pin(n) && !labelled.contains(n) { c.net_label(Metal::M3, tr.cx(), tr.y1 - 500, n); labelled.push(n.clone()); }
        }
    }
    // --- bus lines and pins (every port and the spiral's nets, Metal3 pads on the right edge)
    let mut pins = vec![];
    for n in &bus {
        let (b0, b1) = bus_y[n];
        let (x0, x1) = bus_x.get(n).copied().unwrap_or((x_last - PAD, x_last - PAD));
        if !is_pin(n) {
            c.rect(Metal::M2.draw(), Rect::new(x0, b0, x1, b1));
            continue;
        }
        c.rect(Metal::M2.draw(), Rect::new(x0, b0, x_last, b1));
        let pr = Rect::new(x_last - PAD + 500, b0, x_last, b1);
        c.rect(Metal::M3.draw(), pr);
        c.rect(ly::VIA2, Rect::centered(pr.cx(), pr.cy(), 190, 190));
        c.pin(Metal::M3, pr, n);
        pins.push((n.clone(), Metal::M3, pr));
    }
    c.boundary();
    let chunks = insts.iter().filter(|i| i.params.get("ng").copied().unwrap_or(1.0) > 1.0).map(|i| format!("{}:ng{}", i.name, i.params["ng"])).collect::<Vec<_>>().join(" ");
    let note = format!("{} rows in {} columns; multi-finger devices: {}", insts.len(), cols.len(), if chunks.is_empty() { "none".into() } else { chunks });
    Ok(BufLayout { cell: c, ring_outer, ring_inner, pins, note })
}

/// Write GDS and CDL to `dir`; returns (gds, cdl).
pub fn write_views(v: &Vco, l: &BufLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let gds = dir.join(format!("{CELL}.gds"));
    let cdl_p = dir.join(format!("{CELL}.cdl"));
    l.cell.write_gds(&gds)?;
    std::fs::write(&cdl_p, cdl(v)?)?;
    Ok((gds, cdl_p))
}

/// DRC (full deck, no density) + LVS (deep) of the default buffer.  Prints; true if both pass.
pub fn run() -> Result<bool> {
    let v = Vco::default();
    let l = layout(&v)?;
    let dir = crate::sim::build_root().join("vco_buf");
    let (gds, cdl_p) = write_views(&v, &l, &dir.join("views"))?;
    let bb = l.cell.bbox().unwrap();
    println!("  vco buffer layout (spiral not drawn): {} x {} um", bb.w() / 1000, bb.h() / 1000);
    let (drc, lvsr) = std::thread::scope(|s| {
        let a = s.spawn(|| crate::verify::drc::run_drc(&gds, &dir.join("verify/drc")));
        let b = s.spawn(|| crate::verify::lvs::run_lvs_mode(&gds, &cdl_p, &dir.join("verify/lvs"), Some(CELL), true));
        (a.join().expect("drc"), b.join().expect("lvs"))
    });
    let (drc, lvsr) = (drc?, lvsr?);
    println!("  vco buffer layout: {}", drc.summary());
    println!("  vco buffer layout: LVS {:?} ({:.1} s)", lvsr.outcome, lvsr.seconds);
    Ok(drc.clean() && lvsr.outcome.is_match())
}

/// Planted fault: one tail-mirror unit drawn 10 % narrow (layout from a mis-sized copy of the struct,
/// CDL from the default): LVS must report a mismatch.  (fault, checker, caught).
pub fn layout_faults() -> Result<Vec<(String, String, bool)>> {
    let v = Vco::default();
    // control: the good layout against the same CDL must match, or a "caught" proves nothing
    let good = layout(&v)?;
    let cdir = crate::sim::build_root().join("vco_buf/faults/control");
    let (g, c) = write_views(&v, &good, &cdir)?;
    let ctl = crate::verify::lvs::run_lvs_mode(&g, &c, &cdir.join("lvs"), Some(CELL), true)?;
    println!("  vco buffer faults: control (good layout) -> LVS {:?}", ctl.outcome);
    if !ctl.outcome.is_match() { bail!("the good buffer layout does not pass LVS: the fault result would mean nothing"); }
    let bad = Vco { buf_unit_w: v.buf_unit_w * 0.9, ..v.clone() };
    let dir = crate::sim::build_root().join("vco_buf/faults/unit_narrow");
    let l = layout(&bad)?;
    std::fs::create_dir_all(&dir)?;
    let gds = dir.join(format!("{CELL}.gds"));
    l.cell.write_gds(&gds)?;
    let cdl_p = dir.join(format!("{CELL}.cdl"));
    std::fs::write(&cdl_p, cdl(&v)?)?;
    let r = crate::verify::lvs::run_lvs_mode(&gds, &cdl_p, &dir.join("lvs"), Some(CELL), true)?;
    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &r.outcome { bail!("LVS tool failure on the mis-sized buffer: {w}"); }
    println!("  vco buffer faults: mirror units 10 % narrow -> LVS {:?}", r.outcome);
    let mut out = vec![("VCO buffer tail-mirror units 10 % narrow".to_string(), "LVS".to_string(), matches!(r.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_)))];
    // one mirror unit (one gate finger of the multi-finger devices) left out: the combined width is
    // 1/80 short, which only the kit's exact size compare can see
    let bad = Vco { buf_ratio: v.buf_ratio - 1, ..v.clone() };
    let dir = crate::sim::build_root().join("vco_buf/faults/unit_missing");
    let l = layout(&bad)?;
    std::fs::create_dir_all(&dir)?;
    let gds = dir.join(format!("{CELL}.gds"));
    l.cell.write_gds(&gds)?;
    let cdl_p = dir.join(format!("{CELL}.cdl"));
    std::fs::write(&cdl_p, cdl(&v)?)?;
    let r = crate::verify::lvs::run_lvs_mode(&gds, &cdl_p, &dir.join("lvs"), Some(CELL), true)?;
    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &r.outcome { bail!("LVS tool failure on the buffer with a unit missing: {w}"); }
    println!("  vco buffer faults: one mirror unit missing -> LVS {:?}", r.outcome);
    out.push(("VCO buffer tail mirror one unit (gate finger) short".into(), "LVS".into(), matches!(r.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_))));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn cdl_expands_the_mirror_and_drops_the_spiral() {
        let v = Vco::default();
        let c = cdl(&v).unwrap();
        assert_eq!(c.lines().filter(|l| l.starts_with("Mmt_")).count(), v.buf_ratio as usize, "{c}");
        assert!(!c.contains("vco_buf_spiral"));
        assert!(c.contains("npn13G2 Nx=4 le=0.9u we=0.07u"));
    }
    #[test]
    fn layout_builds_with_every_pin() {
        let v = Vco::default();
        let l = layout(&v).unwrap();
        for n in ports(&v).iter().map(|s| s.as_str()).chain(SPIRAL_NETS) { assert!(l.pins.iter().any(|(p, ..)| p == n), "no pin {n}"); }
        assert!(l.ring_outer.contains(&l.ring_inner));
    }
    #[test]
    fn fold_starts_a_column_only_when_the_next_row_overflows() {
        // rows of 10 with ROW_GAP between: two rows fit under 10 + ROW_GAP + 10
        let h = [10, 10, 10, 10, 10];
        assert_eq!(fold(&h, 20 + ROW_GAP), vec![0, 2, 4]);
        assert_eq!(fold(&h, 5), vec![0, 1, 2, 3, 4]); // a row taller than the target still gets a column
        assert_eq!(fold(&h, i64::MAX), vec![0]);
    }
    #[test]
    fn folded_cell_is_near_square_with_pins_on_one_edge() {
        let v = Vco::default();
        let l = layout(&v).unwrap();
        let bb = l.cell.bbox().unwrap();
        let (a, b) = (bb.w().max(bb.h()) as f64, bb.w().min(bb.h()) as f64);
        assert!(a / b <= 4.0, "{} x {} nm", bb.w(), bb.h());
        let x1 = l.pins[0].2.x1;
        assert!(l.pins.iter().all(|(_, _, r)| r.x1 == x1), "pins not on one edge");
        assert!(l.pins.iter().all(|(_, _, r)| l.ring_inner.contains(r)));
    }
    #[test]
    fn mirror_chunks_keep_every_unit() {
        let v = Vco::default();
        for f in [1, 7, 27, 80] {
            let mt: Vec<Inst> = rows(&v, f).unwrap().into_iter().filter(|i| i.name.starts_with("mt")).collect();
            let gates: f64 = mt.iter().map(|i| i.params.get("ng").copied().unwrap_or(1.0)).sum();
            let w: f64 = mt.iter().map(|i| i.params["w"]).sum();
            assert_eq!(gates as u32, v.buf_ratio, "fingers {f}");
            assert!((w - v.buf_ratio as f64 * v.buf_unit_w).abs() < 1e-9, "fingers {f}: w {w}");
            assert!(mt.iter().all(|i| (i.params["w"] / i.params["ng"] - v.buf_unit_w).abs() < 1e-12 && i.params["ng"] <= f as f64));
        }
    }
    /// The compact buffer: at most 0.03 mm2 (the one-device-per-row fold was 228.9 x 285.8 um =
    /// 0.065 mm2), the RF rows (coupling MIMs first in the netlist) drawn last, i.e. in the column next to the pin edge.
    #[test]
    fn buffer_is_compact_and_draws_the_rf_rows_last() {
        let v = Vco::default();
        let l = layout(&v).unwrap();
        let bb = l.cell.bbox().unwrap();
        assert!(bb.area() <= 30_000_000_000, "{} x {} nm", bb.w(), bb.h());
        let insts = rows(&v, 1).unwrap();
        assert_eq!(insts.last().unwrap().name, "cc1", "RF rows not last");
    }
}
