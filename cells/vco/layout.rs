//! Layout of the VCO core, generated from `Vco::core_subckt()` (the netlist the benches simulate),
//! so the drawn devices are the netlist's devices by construction.
//!
//! Floor plan (y up): every kit-device instance of the netlist (an `m=K` instance as K copies) is
//! one row, rows stacked upwards from y = 0, left-aligned.  Each terminal leaves as a horizontal
//! Metal2 line to the right, to a channel of vertical Metal3 trunks (one per net) where it drops a
//! Via2.  Above the rows sits the drawn spiral: a one-turn octagon on TopMetal2 whose ends come
//! down through TopVia2 onto TopMetal1 leads that land on the `tp` / `tm` trunks; its centre tap
//! leaves on TopMetal2 to the `vdd` trunk.  The kit's inductor recognition layer (IND 27/0, pins
//! 27/2, texts LA/LB/LC on 27/25, TEXT "inductor3") lets the kit LVS extract the spiral as its
//! 3-terminal `inductor3` device with w, s, d, nr_r measured from the drawing.  A closed ptap
//! guard ring (Activ + pSD + contacts + Metal1) surrounds rows and trunks and is tied to `vss`.
//!
//! This is a sign-off floor plan, not an RF-optimised one: the tank nets run through Metal3
//! trunks of a few hundred um (see docs/vco-notes.md "Layout" for the extracted shift).

use super::Vco;
use crate::layout::devices::{cmim, nmos, npn13g2, ptap, rppd, CmimParams, GateContact, MosParams, NpnParams, RppdParams};
use crate::layout::via::{self, cut_above};
use crate::layout::{layers as ly, um, Cell, Layer, Metal, Rect};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "vco_core";
/// Inductor recognition layers of the kit LVS deck (ind_derivations.lvs).
pub const IND: Layer = Layer { layer: 27, datatype: 0 };
pub const IND_PIN: Layer = Layer { layer: 27, datatype: 2 };
pub const IND_TEXT: Layer = Layer { layer: 27, datatype: 25 };

const ROW_GAP: i64 = 2500;
const LINE: i64 = 290; // Metal2 line / Via1 landing height
const TRUNK_W: i64 = 1500;
const SUPPLY_W: i64 = 3000;
const TRUNK_PITCH: i64 = 3000;
/// Spiral leads inside the IND marker: bottom (TopMetal1, to the ports LA/LB) and top (centre tap, LC).
const LEAD_B: i64 = 10_000;
const LEAD_T: i64 = 20_000;
/// Guard ring: ptap width and its clearance to everything inside.
const RING_W: i64 = 1500; // 4 contact rows at most (Cnt.b1)
const RING_CLEAR: i64 = 4000;
/// Centre-tap lead to the turn's outer edge.
const CT_CLEAR: i64 = 8000;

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

/// The core's ports, in subckt order.
pub fn ports(v: &Vco) -> Vec<String> {
    let s = v.core_subckt();
    let l = s.lines().find(|l| l.starts_with(".subckt vco_core ")).unwrap();
    l.split_whitespace().skip(2).map(String::from).collect()
}

/// The spiral as the kit LVS measures it (custom_extractor.lvs `calc_ind_params`): width and space from
/// width/space checks on the TopMetal2 (space = the gap between the two ends), turns = TopMetal2 pieces, and
/// d = (sum of the core's bounding-box edges that touch no port) - 2 (n-1) s - 2 n w.  Our ports sit on the
/// bottom edge (LA, LB, LC), so the measured edge is the top one: the turn plus the centre-tap lead beside it
/// (edges that share a corner with a port edge are dropped too, so ports on two edges would give d = 0).
/// Returns (w, s, d, nr) in metres.
pub fn spiral_lvs_params(v: &Vco) -> (f64, f64, f64, u32) {
    let sp = &v.spiral;
    let (w, s, outer) = (snap(um(sp.width * 1e6)), snap(um(sp.spacing * 1e6)), snap(um(sp.outer * 1e6)));
    // the marker's top edge runs from the turn's left flat to the right side of the centre-tap lead
    let top = outer + CT_CLEAR + w;
    let n = sp.turns.round() as i64;
    let d = top - 2 * (n - 1) * s - 2 * n * w;
    (w as f64 * 1e-9, s as f64 * 1e-9, d as f64 * 1e-9, n as u32)
}

fn snap(x: i64) -> i64 { (x / 10) * 10 }
fn snap5(x: i64) -> i64 { x.div_euclid(5) * 5 }

/// CDL for LVS, from the same netlist: the spiral's model call becomes the kit's `inductor3` device (its sizes
/// from `spiral_lvs_params`), `m=K` instances become K devices (as drawn), npn13G2 gets the drawn le/we.
pub fn cdl(v: &Vco) -> Result<String> {
    let sp = v.core_subckt();
    let (w, s, d, n) = spiral_lvs_params(v);
    let mut out = String::new();
    let mut inside = false;
    for l in sp.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0] == ".subckt" { inside = t[1] == CELL; }
        if !inside { continue; }
        if t.first() == Some(&"Xind") {
            out += &format!("Lind {} {} {} {} inductor3 w={:.3}u s={:.3}u d={:.3}u nr_r={n}\n", t[1], t[2], t[3], t[4], w * 1e6, s * 1e6, d * 1e6);
            continue;
        }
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

pub struct VcoLayout {
    pub cell: Cell,
    /// Everything but the spiral, and the spiral cell (`cell` = `body` + an instance of `spiral` + boundary).
    /// Faults are planted in a flat copy of `body` and the spiral instance put back, so the LVS of a faulty copy
    /// runs on the same hierarchy as the good one.
    pub body: Cell, pub spiral: std::sync::Arc<Cell>,
    /// Guard ring outer and inner edge, core region (devices) it must enclose.
    pub ring_outer: Rect, pub ring_inner: Rect,
    /// TopMetal1 plates of the bank capacitors, per instance name (for the spacing fault).
    pub bank_plates: Vec<(String, Rect)>,
    /// Pins (net, metal, rect).
    pub pins: Vec<(String, Metal, Rect)>,
}

struct Line { net: String, r: Rect }

/// Via1 landing + Metal2 line start on a Metal1 shape at (cx, cy).
fn m1_to_m2(c: &mut Cell, cx: i64, cy: i64) -> Result<Rect> {
    let r = Rect::new(snap5(cx) - LINE / 2, snap5(cy) - LINE / 2, snap5(cx) + LINE / 2, snap5(cy) + LINE / 2);
    via::via_stack(c, Metal::M1, Metal::M2, r)?;
    Ok(r)
}

/// Draw one instance at (0, y) (lower-left of its bbox); returns the Metal2 line starts and the row's bbox.
fn draw(c: &mut Cell, i: &Inst, y: i64, plates: &mut Vec<(String, Rect)>) -> Result<(Vec<Line>, Rect)> {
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
    let (dx, dy) = (-bb.x0, y - bb.y0);
    c.add(&dev, dx, dy);
    for l in lines.iter_mut() { l.r = l.r.shift(dx, dy); }
    if let Some(a) = plate { plates.push((i.name.clone(), a.shift(dx, dy))); }
    Ok((lines, bb.shift(dx, dy)))
}

/// Octagon vertices (regular, apothem `a`, centre (cx, cy)), snapped so 45-degree edges stay at 45 degrees.
fn oct(a: i64) -> (i64, i64) { (a, snap5((a as f64 * (std::f64::consts::PI / 8.0).tan()) as i64)) }

pub fn layout(v: &Vco) -> Result<VcoLayout> { layout_with(v, true) }

/// With `spiral` false the spiral (everything inside the IND marker) is left out: the copy for Magic, which
/// does not know the kit inductor and would short tp, tm and vdd through its metal; the spiral's own model
/// stands in for it in post-layout simulation.
pub fn layout_with(v: &Vco, spiral: bool) -> Result<VcoLayout> {
    let sp = v.core_subckt();
    let insts = instances(&sp, CELL)?;
    let mut c = Cell::new(CELL);
    let mut lines: Vec<Line> = vec![];
    let mut plates = vec![];
    let mut y = 0;
    let mut right = 0;
    let mut devices_bb: Option<Rect> = None;
    for i in &insts {
        if i.model == "vco_spiral" { continue; }
        let m = i.params.get("m").copied().unwrap_or(1.0) as u32;
        for k in 0..m {
            let mut ii = i.clone();
            if m > 1 { ii.name = format!("{}_{k}", i.name); }
            ii.params.remove("m");
            let (ls, bb) = draw(&mut c, &ii, y, &mut plates)?;
            lines.extend(ls);
            right = right.max(bb.x1);
            devices_bb = Some(devices_bb.map_or(bb, |b| b.union(&bb)));
            y = bb.y1 + ROW_GAP;
        }
    }
    let top_rows = y - ROW_GAP;
    let dbb = devices_bb.unwrap();

    // --- trunks: tp, tm first (under the spiral leads), the others, vdd last (beside the spiral)
    let w = snap(um(v.spiral.width * 1e6));
    let gap = snap(um(v.spiral.spacing * 1e6));
    let outer = snap(um(v.spiral.outer * 1e6));
    let port_list = ports(v);
    let mut nets: Vec<String> = vec![];
    for n in &port_list { if !nets.contains(n) { nets.push(n.clone()); } }
    for l in &lines { if !nets.contains(&l.net) { nets.push(l.net.clone()); } }
    nets.retain(|n| n != "tp" && n != "tm" && n != "vdd");
    let x_t0 = right + 4000;
    let lead_off = gap / 2 + w / 2; // lead centres from the spiral axis
    let x_tp = x_t0 + w / 2;
    let x_tm = x_tp + 2 * lead_off;
    let cx = x_tp + lead_off;
    let mut tx: BTreeMap<String, i64> = BTreeMap::new();
    tx.insert("tp".into(), x_tp);
    tx.insert("tm".into(), x_tm);
    let mut x = x_tm + w / 2 + 3000 + TRUNK_W / 2;
    for n in &nets { let ww = if n == "vss" { SUPPLY_W } else { TRUNK_W }; x += (ww - TRUNK_W) / 2; tx.insert(n.clone(), x); x += TRUNK_PITCH + (ww - TRUNK_W) / 2; }
    let x_vdd = cx + outer / 2 + CT_CLEAR + w / 2;
    if x + w / 2 > x_vdd { bail!("vco layout: {} trunks do not fit beside the spiral", nets.len()); }
    tx.insert("vdd".into(), x_vdd);
    let width_of = |n: &str| if n == "vss" || n == "vdd" { SUPPLY_W } else { TRUNK_W };

    // Metal2 lines to their trunk, Via2 on it
    let mut span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for l in &lines {
        let t = *tx.get(&l.net).ok_or_else(|| anyhow::anyhow!("net {} has no trunk", l.net))?;
        c.rect(Metal::M2.draw(), Rect::new(l.r.x0, l.r.y0, t + width_of(&l.net) / 2, l.r.y1));
        let vy = snap5(l.r.cy());
        c.rect(ly::VIA2, Rect::centered(t, vy, 190, 190));
        let e = span.entry(l.net.clone()).or_insert((l.r.y0, l.r.y1));
        e.0 = e.0.min(l.r.y0); e.1 = e.1.max(l.r.y1);
    }

    // --- guard ring around rows and trunks
    let inner_x1 = x_vdd + w / 2;
    let ring_inner = Rect::new(dbb.x0, dbb.y0 - 3000, inner_x1, top_rows).grow(RING_CLEAR);
    let ring_outer = ring_inner.grow(RING_W);
    {
        let (o, i) = (ring_outer, ring_inner);
        let sides = [Rect::new(o.x0, o.y0, o.x1, i.y0), Rect::new(o.x0, i.y1, o.x1, o.y1), Rect::new(o.x0, i.y0, i.x0, i.y1), Rect::new(i.x1, i.y0, o.x1, i.y1)];
        for s in sides { c.rect(ly::ACTIV, s); c.rect(ly::PSD, s.grow(30)); c.rect(ly::M1, s); }
        // contacts: horizontal sides full length, vertical sides inset (no contact crowding at the corners)
        for (k, s) in sides.iter().enumerate() {
            let r = if k < 2 { *s } else { Rect::new(s.x0, s.y0 + 400, s.x1, s.y1 - 400) };
            via::contacts(&mut c, r, 100)?;
        }
    }
    // vss trunk reaches down to the ring's bottom side (Metal1) through a stack
    let ring_bot = Rect::new(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_inner.y0);
    let xv = tx["vss"];
    let st = Rect::new(xv - SUPPLY_W / 2, ring_bot.y0 + 300, xv + SUPPLY_W / 2, ring_bot.y1 - 300);
    via::via_stack(&mut c, Metal::M1, Metal::M3, st)?;
    let e = span.get_mut("vss").unwrap(); e.0 = e.0.min(st.y0);

    // --- spiral above the ring (drawn into its own cell `sp`, added at the end unless `spiral` is false)
    let mut spc = Cell::new("vco_spiral");
    let r_out = outer / 2;
    let r_in = r_out - w;
    let ring_top = ring_outer.y1;
    let ind_y0 = ring_top + 6000;
    let cy = ind_y0 + LEAD_B + r_out;
    let (ao, to) = oct(r_out);
    let (ai, ti) = oct(r_in);
    let g2 = gap / 2;
    if ti <= g2 + 1000 { bail!("spiral too small for its gap"); }
    let pts = vec![(g2, -ao), (to, -ao), (ao, -to), (ao, to), (to, ao), (-to, ao), (-ao, to), (-ao, -to), (-to, -ao), (-g2, -ao),
        (-g2, -ai), (-ti, -ai), (-ai, -ti), (-ai, ti), (-ti, ai), (ti, ai), (ai, ti), (ai, -ti), (ti, -ai), (g2, -ai)];
    spc.poly(Metal::TM2.draw(), pts.iter().map(|(x, y)| (cx + x, cy + y)).collect());
    // Centre tap (TopMetal2): up from the top of the turn, right, and down beside the turn to the bottom edge of
    // the IND marker, so all three ports sit on one edge as the kit's extractor expects (it measures d from the
    // marker-extent edges that touch no port).  In differential operation the tap carries no RF current.
    let ind_y1 = cy + r_out + LEAD_T;
    let xc = x_vdd; // the tap's centre line, also the vdd trunk
    if xc - w / 2 < cx + r_out + CT_CLEAR { bail!("vco layout: centre-tap lead too close to the turn"); }
    spc.rect(Metal::TM2.draw(), Rect::new(cx - w / 2, cy + r_in, cx + w / 2, ind_y1));
    spc.rect(Metal::TM2.draw(), Rect::new(cx - w / 2, ind_y1 - w, xc + w / 2, ind_y1));
    spc.rect(Metal::TM2.draw(), Rect::new(xc - w / 2, ind_y0, xc + w / 2, ind_y1));
    // the pin stops 1 um short of the lead's outer side: a port touching the side edge of the marker extent
    // would drop that edge, and the top one with it, from the extractor's diameter measure
    let lc = Rect::new(xc - w / 2, ind_y0, xc + w / 2 - 1000, ind_y0 + 1000);
    spc.rect(IND_PIN, lc);
    spc.label(IND_TEXT, lc.cx(), lc.cy(), "LC");
    // outside the marker: on down to a stack onto the vdd trunk
    let vdd_stack = Rect::new(xc - w / 2, ring_top - 6000 - 6000, xc + w / 2, ring_top - 6000 - 2000);
    c.rect(Metal::TM2.draw(), Rect::new(xc - w / 2, vdd_stack.y0, xc + w / 2, ind_y0));
    via::via_stack(&mut c, Metal::M3, Metal::TM2, vdd_stack)?;
    let e = span.entry("vdd".into()).or_insert((vdd_stack.y0, vdd_stack.y1)); e.1 = e.1.max(vdd_stack.y1);
    // leads: TopVia2 from the turn's ends onto TopMetal1, down out of the IND marker to the tp / tm trunks
    let tv2 = cut_above(Metal::TM1).unwrap();
    for (sgn, net, lab) in [(-1i64, "tp", "LA"), (1, "tm", "LB")] {
        let (lx0, lx1) = if sgn < 0 { (cx - g2 - w, cx - g2) } else { (cx + g2, cx + g2 + w) };
        let end = Rect::new(lx0, cy - ao, lx1, cy - ai);
        for cut in via::cut_array(&tv2, end.grow(-tv2.encl_below)) { spc.rect(tv2.layer, cut); }
        spc.rect(Metal::TM1.draw(), Rect::new(lx0, ind_y0, lx1, cy - ai));
        let stack_y0 = ring_top - 6000 - 6000;
        c.rect(Metal::TM1.draw(), Rect::new(lx0, stack_y0, lx1, ind_y0));
        let st = Rect::new(lx0, stack_y0, lx1, stack_y0 + 4000);
        via::via_stack(&mut c, Metal::M3, Metal::TM1, st)?;
        let e = span.entry(net.into()).or_insert((st.y0, st.y1)); e.1 = e.1.max(st.y1);
        let pr = Rect::new(lx0, ind_y0, lx1, ind_y0 + 1000);
        spc.rect(IND_PIN, pr);
        spc.label(IND_TEXT, pr.cx(), pr.cy(), lab);
    }
    let ind = Rect::new(cx - r_out, ind_y0, xc + w / 2, ind_y1);
    spc.rect(IND, ind);
    spc.label(ly::TEXT, cx, cy, "inductor3");
    // kept as a child cell: the IND texts (LA, LB, LC) then name nets only inside it, and the deep-mode LVS keeps
    // the top-level port names (flat, the ports come out as 'LA,tp' and mismatch)
    let spc = std::sync::Arc::new(spc);

    // --- trunks, labels, pins
    let mut pins = vec![];
    for (n, (y0, y1)) in &span {
        let t = tx[n];
        let ww = if n == "tp" || n == "tm" || n == "vdd" { w.min(4000) } else { width_of(n) };
        let tr = Rect::new(t - ww / 2, y0 - 300, t + ww / 2, (*y1 + 300).max(y0 + 2000));
        c.rect(Metal::M3.draw(), tr);
        if port_list.contains(n) {
            let pr = Rect::new(tr.x0, tr.y0, tr.x1, tr.y0 + 1000);
            c.pin(Metal::M3, pr, n);
            pins.push((n.clone(), Metal::M3, pr));
        } else {
            c.net_label(Metal::M3, tr.cx(), tr.y0 + 500, n);
        }
    }
    let body = c.clone();
    if spiral { c.inst(&spc, 0, 0, crate::layout::Orient::R0); }
    c.boundary();
    Ok(VcoLayout { cell: c, body, spiral: spc, ring_outer, ring_inner, bank_plates: plates.into_iter().filter(|(n, _)| n.starts_with("c") && !n.starts_with("cf")).collect(), pins })
}

/// Write GDS and CDL to `dir`; returns (gds, cdl).
pub fn write_views(v: &Vco, l: &VcoLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let gds = dir.join(format!("{CELL}.gds"));
    let cdl_p = dir.join(format!("{CELL}.cdl"));
    l.cell.write_gds(&gds)?;
    std::fs::write(dir.join(format!("{CELL}.spice")), v.core_subckt())?;
    std::fs::write(&cdl_p, cdl(v)?)?;
    Ok((gds, cdl_p))
}
