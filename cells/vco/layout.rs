//! Layout of the VCO core, generated from `Vco::core_subckt()` (the netlist the benches simulate),
//! so the drawn devices are the netlist's devices by construction.
//!
//! RF floor plan (y up, mirror-symmetric about the spiral's axis x = 0; every position is computed from the
//! drawn devices' sizes, so a parameter change moves the plan instead of breaking it):
//!
//! * Spiral on top: one octagonal turn on TopMetal2; its ends come down through TopVia2 onto two TopMetal1
//!   leads (LA -> tp left, LB -> tm right) that drop into TopMetal1 *bars* (tp left, tm right) running out from
//!   the axis.  The centre tap leaves on TopMetal2 beside the turn to a stack and the `vdd` pin.  The kit's
//!   inductor recognition layers (IND 27/0, pins 27/2, texts LA/LB/LC on 27/25, TEXT "inductor3") let the kit
//!   LVS extract it as `inductor3` with w, s, d, nr_r measured from the drawing.
//! * Tail mirror row between the spiral and the bars (the leads pass over it), centred on the axis.
//! * Under the bars: the cross-coupled pair by the axis (collectors straight up to TopMetal1 tabs hanging
//!   from the bars; the bases cross on Metal4 / Metal5 to the other tab; emitters to the `tail` trunk on the
//!   axis), the varactors outboard of it with their gate bars stacked straight up into the bars.
//!   Cross varactor (`VarKind::NmosCross`, the default): per side after the device the coupling MIM (its
//!   TopMetal1 top plate straight up into the same side's bar), a Metal3 trunk for its bottom plate (Metal5
//!   strap), the feed rppd; each device's S/D node crosses the axis on Metal4 below the row to the other
//!   side's MIM trunk (x1p above x1m).
//! * Bank slices below, one per bit: the switch centred on the axis, the bit's MIM units per side in a grid
//!   under one TopMetal1 plate whose outer edge lies on the side's TopMetal1 *spine* (tp / tm trunk hanging
//!   from the bar's outer part), one Metal5 bottom plate (the bank node a_k / c_k) reaching in over the node's
//!   Metal3 trunk next to the switch; outboard of the spine the pull-down and the bit's rppd (one column per
//!   bit).  The switches have split drain/source contacts (`SW_CONTACT_FRAC`) for low drain-source coupling; the
//!   bank node's Metal5 covers only the units and reaches its trunk through a `STRAP_H` strap.
//! * Bias and control (vtune, b_k, iref, vss) leave every device as Metal2 lines to Metal3 trunks in the two
//!   outer channels (never on the tank metals); nets with trunks on both sides are joined on Metal4 below the
//!   bank, and their pins sit at the bottom.  A closed ptap guard ring (Activ + pSD + contacts + Metal1) tied to
//!   vss surrounds everything but the spiral.
//! * Buffer port: the tp / tm pins (TopMetal1) at the bars' outer ends are where the output buffer's
//!   coupling capacitors attach (a TopMetal1 lead out over the ring's side, drawn with the buffer).
//!
//! A router extends each device's Metal2 stubs to the nearest trunk of its net and checks every routed
//! shape against every other net's (spacing + 20 nm); shapes of one net closer than the spacing are merged.
//! See docs/vco-notes.md "Layout" for the extracted parasitics and the post-layout band shift.

use super::Vco;
use crate::layout::devices::{cmim, nmos, nmos_split_contacts, npn13g2, ptap, rppd, CmimParams, GateContact, MosParams, NpnParams, RppdParams};
use crate::layout::via::{self, cut_above};
use crate::layout::{layers as ly, um, Cell, Layer, Metal, Rect};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "vco_core";
/// Inductor recognition layers of the kit LVS deck (ind_derivations.lvs).
pub const IND: Layer = Layer { layer: 27, datatype: 0 };
pub const IND_PIN: Layer = Layer { layer: 27, datatype: 2 };
pub const IND_TEXT: Layer = Layer { layer: 27, datatype: 25 };

const LINE: i64 = 290; // Metal2 line / Via1 landing height
const SUPPLY_W: i64 = 3000;
/// Spiral leads inside the IND marker: bottom (TopMetal1, to the ports LA/LB) and top (centre tap, LC).
const LEAD_B: i64 = 10_000;
const LEAD_T: i64 = 20_000;
/// Guard ring: ptap width and its clearance to everything inside (RING_CLEAR is also the clearance the guard-ring
/// rule script holds the ring to, GR.4: cells/vco/signoff_layout.rs `check_ring` passes it).
pub const RING_W: i64 = 1500; // 4 contact rows at most (Cnt.b1)
pub const RING_CLEAR: i64 = 4000;
/// Centre-tap lead to the turn's outer edge.
const CT_CLEAR: i64 = 8000;

/// The guard ring between `outer` and `inner`: four sides of ptap (Activ + pSD), Metal1 over them, contact arrays.
pub fn draw_ring(c: &mut Cell, outer: Rect, inner: Rect) -> Result<()> {
    let (o, i) = (outer, inner);
    let sides = [Rect::new(o.x0, o.y0, o.x1, i.y0), Rect::new(o.x0, i.y1, o.x1, o.y1), Rect::new(o.x0, i.y0, i.x0, i.y1), Rect::new(i.x1, i.y0, o.x1, i.y1)];
    for s in sides { c.rect(ly::ACTIV, s); c.rect(ly::PSD, s.grow(30)); c.rect(ly::M1, s); }
    for (k, s) in sides.iter().enumerate() {
        let r = if k < 2 { *s } else { Rect::new(s.x0, s.y0 + 400, s.x1, s.y1 - 400) };
        via::contacts(c, r, 100)?;
    }
    Ok(())
}

/// One kit-device instance of the netlist.
#[derive(Clone, Debug)]
pub struct Inst { pub name: String, pub nets: Vec<String>, pub model: String, pub params: BTreeMap<String, f64> }

/// A SPICE number with an engineering suffix (u, n, p, f, m).
pub fn num_pub(s: &str) -> Result<f64> { num(s) }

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
/// Cross varactor: the coupling MIM's unit inner edge, GAP beyond the device row plus its Metal5 margin.
fn x0_var_gap(x: i64) -> i64 { snap5(x + GAP + 600) }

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

/// A device drawn at its local origin: its cell, Metal2 line stubs per terminal, bbox, Metal2 obstacles.
struct Dev { cell: Cell, lines: Vec<Line>, bb: Rect, obst: Vec<(Rect, String)> }

impl Dev {
    /// Place with the bbox's lower-left corner at (x0, y0); returns the shifted lines and bbox.
    fn place(&self, c: &mut Cell, x0: i64, y0: i64) -> (Vec<Line>, Rect, Vec<(Rect, String)>) {
        let (dx, dy) = (snap5(x0 - self.bb.x0), snap5(y0 - self.bb.y0));
        c.add(&self.cell, dx, dy);
        (self.lines.iter().map(|l| Line { net: l.net.clone(), r: l.r.shift(dx, dy) }).collect(), self.bb.shift(dx, dy),
            self.obst.iter().map(|(r, n)| (r.shift(dx, dy), n.clone())).collect())
    }
}

/// Draw one instance at its local origin (MOS, npn, rppd; cap_cmim units are drawn by the bank builder).
/// Each terminal leaves as a Metal2 stub (`Line`) spanning its pads; the router extends it to the net's trunk.
fn draw_dev(i: &Inst) -> Result<Dev> { draw_dev_split(i, None) }

/// Bank switches: drain (bank node a_k) contacted over the top `SW_CONTACT_FRAC` of each finger, source (c_k) over
/// the bottom part, and the two Metal2 bars inside those parts (see `devices::nmos_split_contacts`).
pub const SW_CONTACT_FRAC: f64 = 0.6;

fn draw_dev_split(i: &Inst, split: Option<f64>) -> Result<Dev> {
    let p = |k: &str| i.params.get(k).copied().ok_or_else(|| anyhow::anyhow!("{}: no {k}", i.name));
    let mut lines = vec![];
    let mut obst = vec![];
    let mut dev = Cell::new(&i.name);
    match i.model.as_str() {
        "sg13_lv_nmos" => {
            let (d, g, s, b) = (&i.nets[0], &i.nets[1], &i.nets[2], &i.nets[3]);
            let to_tap = s == b;
            let diode = d == g;
            let mp = MosParams { w: p("w")? * 1e6, l: p("l")? * 1e6, ng: p("ng")? as u32, gate: GateContact::Top, tap: true, sources_to_tap: to_tap };
            if split.is_some() && (to_tap || d == s || diode) { bail!("{}: split contacts only for a plain switch", i.name); }
            let m = match split { Some(f) => nmos_split_contacts(&mp, f)?, None => nmos(&mp)? };
            dev.add(&m.cell, 0, 0);
            let a = m.activ;
            let gm = m.gate_m1.unwrap();
            let at = |f: f64| a.y0 + snap5((a.h() as f64 * f) as i64);
            let mut bars: Vec<(Vec<Rect>, &String, i64)> = vec![];
            if diode && to_tap {
                // diode-connected (drain = gate): each drain strip goes up to the gate bar in Metal1, no drain line
                // (up to the bar's height, then sideways onto it)
                for st in &m.d {
                    dev.rect(ly::M1, Rect::new(st.x0, st.y1 - 10, st.x1, gm.y1));
                    dev.rect(ly::M1, Rect::new(st.x0.min(gm.x0), gm.y0, st.x1.max(gm.x1), gm.y1));
                }
            } else if d == s { let mut all = m.d.clone(); all.extend(m.s.iter().cloned()); all.sort(); bars.push((all, d, at(0.5))); }
            else if to_tap { bars.push((m.d.clone(), d, at(0.5))); }
            else {
                if a.h() < 2 * LINE + 400 { bail!("{}: finger {} nm too short for two bars", i.name, a.h()); }
                match split {
                    // each bar inside its own net's contacted part: the bars cross no Metal1 of the other net
                    Some(f) => { bars.push((m.d.clone(), d, at(1.0 - f / 2.0))); bars.push((m.s.clone(), s, at(f / 2.0))); }
                    None => { bars.push((m.d.clone(), d, at(0.3))); bars.push((m.s.clone(), s, at(0.7))); }
                }
            }
            for (strips, net, yc) in bars {
                let (mut x0, mut x1) = (i64::MAX, i64::MIN);
                for st in strips.iter() { let r = m1_to_m2(&mut dev, st.cx(), yc)?; x0 = x0.min(r.x0); x1 = x1.max(r.x1); }
                let r = Rect::new(x0, yc - LINE / 2, x1, yc + LINE / 2);
                dev.rect(Metal::M2.draw(), r);
                lines.push(Line { net: net.clone(), r });
            }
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
            let r = m1_to_m2(&mut dev, q.c.x1 - LINE / 2, q.c.cy())?;
            lines.push(Line { net: cn.clone(), r });
            // base: its Metal1 bar extended right, clear of the emitter Metal2 by enough for a stacked pad
            let bx = q.e.x1 + 800 + LINE / 2;
            dev.rect(ly::M1, Rect::new(q.b.x0, q.b.y0, bx + LINE / 2, q.b.y1));
            let r = m1_to_m2(&mut dev, bx, q.b.cy())?;
            lines.push(Line { net: bn.clone(), r });
            lines.push(Line { net: en.clone(), r: Rect::new(q.e.x0 + 200, -600, q.e.x1 - 200, 600) });
            obst.push((q.e, en.clone()));
            let rm = q.ring_m1.unwrap();
            let r = m1_to_m2(&mut dev, rm.x1 - 400, rm.cy())?;
            lines.push(Line { net: sn.clone(), r });
        }
        "rppd" => {
            let r = rppd(&RppdParams { w: p("w")? * 1e6, l: p("l")? * 1e6 })?;
            dev.add(&r.cell, 0, 0);
            // the first terminal (the bank node) on the top head; a resistor's terminals are interchangeable
            for (t, net) in [(r.b, &i.nets[0]), (r.a, &i.nets[1])] {
                let l = m1_to_m2(&mut dev, t.cx(), t.cy())?;
                dev.rect(ly::M1, l);
                lines.push(Line { net: net.clone(), r: l });
            }
            let tap = ptap(Rect::new(r.body.x1 + 1500, 0, r.body.x1 + 2500, r.body.h().min(4000)))?;
            dev.add(&tap.cell, 0, 0);
            let l = m1_to_m2(&mut dev, tap.m1.cx(), tap.m1.y0 + LINE)?;
            lines.push(Line { net: i.nets[2].clone(), r: l });
        }
        m => bail!("vco layout: no generator for model {m} ({})", i.name),
    }
    let bb = dev.bbox().unwrap();
    for l in &lines { obst.push((l.r, l.net.clone())); }
    Ok(Dev { cell: dev, lines, bb, obst })
}

/// Octagon vertices (regular, apothem `a`, centre (cx, cy)), snapped so 45-degree edges stay at 45 degrees.
fn oct(a: i64) -> (i64, i64) { (a, snap5((a as f64 * (std::f64::consts::PI / 8.0).tan()) as i64)) }

pub fn layout(v: &Vco) -> Result<VcoLayout> { layout_with(v, true) }

/// A vertical connection of one net: a Metal3 trunk, or (tank nets) the TopMetal1 spine.
#[derive(Clone, Debug)]
struct Trunk { net: String, x: i64, w: i64, spine: bool, y0: i64, y1: i64 }

/// Routing state: trunks, and every routed shape with its net (checked for shorts/spacing at the end).
#[derive(Default)]
struct Router { trunks: Vec<Trunk>, tagged: Vec<(Layer, Rect, String)>, vias: Vec<(usize, i64)> }

impl Router {
    fn trunk(&mut self, net: &str, x: i64, w: i64, spine: bool) { self.trunks.push(Trunk { net: net.into(), x, w, spine, y0: i64::MAX, y1: i64::MIN }); }
    fn tag(&mut self, layer: Layer, r: Rect, net: &str) { self.tagged.push((layer, r, net.to_string())); }
    fn stack(&mut self, c: &mut Cell, lo: Metal, hi: Metal, r: Rect, net: &str) -> Result<()> {
        via::via_stack(c, lo, hi, r)?;
        let mut m = lo;
        loop { self.tag(m.draw(), r, net); if m == hi { break; } m = m.up().unwrap(); }
        Ok(())
    }
    /// Extend `l` on `metal` (Metal2, or Metal4/5 for the pair's crossing base lines) to the nearest trunk of its net.
    fn route(&mut self, c: &mut Cell, l: &Line, metal: Metal, width: i64) -> Result<()> {
        let cy = snap5(l.r.cy());
        let k = self.trunks.iter().enumerate().filter(|(_, t)| t.net == l.net)
            .min_by_key(|(_, t)| (t.x - l.r.cx()).abs()).map(|(k, _)| k)
            .ok_or_else(|| anyhow::anyhow!("net {} has no trunk", l.net))?;
        let t = self.trunks[k].clone();
        let h = width / 2;
        if metal != Metal::M2 {
            let pad = Rect::centered(snap5(l.r.cx()), cy, 600, 600);
            self.stack(c, Metal::M2, metal, pad, &l.net)?;
        }
        let reach = if t.spine { 1000 } else { t.w / 2 };
        let r = Rect::new(l.r.x0.min(t.x - reach), cy - h, l.r.x1.max(t.x + reach), cy + h);
        c.rect(metal.draw(), r);
        self.tag(metal.draw(), r, &l.net);
        if t.spine {
            self.stack(c, metal, Metal::TM1, Rect::centered(t.x, cy, 2000, 2000), &l.net)?;
        } else {
            if metal != Metal::M2 { bail!("{}: only Metal2 lines land on Metal3 trunks", l.net); }
            // two lines of one net at nearly the same height share one via (the lines are merged by `fill_notches`)
            if !self.vias.iter().any(|(kk, yy)| *kk == k && (yy - cy).abs() < 500) {
                c.rect(ly::VIA2, Rect::centered(t.x, cy, 190, 190));
                self.vias.push((k, cy));
            }
        }
        let tt = &mut self.trunks[k];
        tt.y0 = tt.y0.min(cy - 1000); tt.y1 = tt.y1.max(cy + 1000);
        Ok(())
    }
    /// Shapes of one net closer than the metal's spacing but not touching: fill the gap (no notch).
    fn fill_notches(&mut self, c: &mut Cell) {
        let mut fills = vec![];
        for (i, (la, ra, na)) in self.tagged.iter().enumerate() {
            for (lb, rb, nb) in &self.tagged[i + 1..] {
                if la != lb || na != nb || ra.touches(rb) { continue; }
                let sp = Metal::from_gds(la.layer).map(|m| m.min_space()).unwrap_or(250);
                if !ra.grow(sp).intersects(rb) { continue; }
                let (x0, x1) = (ra.x0.max(rb.x0), ra.x1.min(rb.x1));
                let (y0, y1) = (ra.y0.max(rb.y0), ra.y1.min(rb.y1));
                let f = if x1 > x0 { Rect::new(x0, ra.y1.min(rb.y1), x1, ra.y0.max(rb.y0)) } else if y1 > y0 { Rect::new(ra.x1.min(rb.x1), y0, ra.x0.max(rb.x0), y1) } else { ra.union(rb) };
                if f.w() > 0 && f.h() > 0 { fills.push((*la, f, na.clone())); }
            }
        }
        for (l, r, n) in fills { c.rect(l, r); self.tagged.push((l, r, n)); }
    }
    /// Different nets closer than the metal's spacing on any routed layer.
    fn check(&self) -> Result<()> {
        let mut bad = vec![];
        for (i, (la, ra, na)) in self.tagged.iter().enumerate() {
            for (lb, rb, nb) in &self.tagged[i + 1..] {
                if la != lb || na == nb { continue; }
                let sp = Metal::from_gds(la.layer).map(|m| m.min_space()).unwrap_or(250) + 20;
                if ra.grow(sp).intersects(rb) { bad.push(format!("{la:?} {na} {ra:?} vs {nb} {rb:?}")); }
            }
        }
        if !bad.is_empty() { bail!("vco layout: {} routing conflicts, first: {}", bad.len(), bad[..bad.len().min(6)].join("; ")); }
        Ok(())
    }
}

/// Spine (tank trunk) width, top-bar height, space between devices, trunk width and pitch.
const SPINE_W: i64 = 4000;
const BAR_H: i64 = 4000;
const GAP: i64 = 1500;
const TW: i64 = 1000;
const CH_PITCH: i64 = 2500;
/// Height of the Metal5 strap from a bank node's plate to its trunk.
const STRAP_H: i64 = 3000;
/// Bank units per row (per bit, per side).
const NCOL: i64 = 4;
/// The pair's second device sits this much higher, so the two crossing base lines do not meet each other's pads.
const PAIR_DY: i64 = 6000;

/// With `spiral` false the spiral (everything inside the IND marker) is left out: the copy for Magic, which
/// does not know the kit inductor and would short tp, tm and vdd through its metal; the spiral's own model
/// stands in for it in post-layout simulation.
pub fn layout_with(v: &Vco, spiral: bool) -> Result<VcoLayout> {
    if v.fixed_side > 0.0 { bail!("vco layout: the fixed tank MIM (fixed_side > 0) has no place in the floor plan yet"); }
    let insts = instances(&v.core_subckt(), CELL)?;
    let mut used: Vec<String> = vec!["ind".into()];
    let mut get = |n: &str| -> Result<Inst> {
        used.push(n.to_string());
        insts.iter().find(|i| i.name == n).cloned().ok_or_else(|| anyhow::anyhow!("vco layout: no instance X{n} in the core netlist"))
    };
    let expand = |i: &Inst| -> Vec<Inst> {
        let m = i.params.get("m").copied().unwrap_or(1.0) as u32;
        (0..m).map(|k| { let mut ii = i.clone(); if m > 1 { ii.name = format!("{}_{k}", i.name); } ii.params.remove("m"); ii }).collect()
    };
    let nb = v.bank_bits as usize;
    let (q1, q2) = (get("q1")?, get("q2")?);
    // varactor: either the main one (`var_w`, gate on the tank, S/D on vtune) or one group across the tank
    // (`VarKind::NmosCross`: device per side, coupling MIM to the other tank node, rppd feed from vtune)
    let cross = match (v.var_w > 0.0, v.var_groups.as_slice()) {
        (true, []) => false,
        (false, [g]) if g.kind == super::VarKind::NmosCross => true,
        _ => bail!("vco layout: varactor groups other than one NmosCross group (without the main varactor) have no place in the floor plan"),
    };
    let (vp, vm) = if cross { (get("v1p")?, get("v1m")?) } else { (get("vp")?, get("vm")?) };
    // cross: per side s the MIM and feed of the *other* device's node sit on this side (their top plate on this
    // side's tank node): left (tp) holds v1p, cx1m (tp, x1m), rx1m; right (tm) holds v1m, cx1p (tm, x1p), rx1p
    let xparts = if cross { Some([(get("cx1m")?, get("rx1m")?), (get("cx1p")?, get("rx1p")?)]) } else { None };
    let mr = get("mr")?;
    let mt = get("mt")?;
    let mut bits = vec![];
    for k in 0..nb {
        bits.push((get(&format!("c{k}p"))?, get(&format!("c{k}m"))?, get(&format!("s{k}"))?, get(&format!("d{k}p"))?, get(&format!("d{k}m"))?,
            get(&format!("r{k}p"))?, get(&format!("r{k}m"))?));
    }
    if let Some(i) = insts.iter().find(|i| !used.contains(&i.name)) { bail!("vco layout: instance X{} has no place in the floor plan", i.name); }

    let mut c = Cell::new(CELL);
    let mut rt = Router::default();
    let mut lines: Vec<(Line, Metal, i64)> = vec![];
    let mut dev_bb: Option<Rect> = None;
    let mut grow_bb = |b: Rect| { dev_bb = Some(dev_bb.map_or(b, |d| d.union(&b))); };
    let w = snap(um(v.spiral.width * 1e6));
    let gap = snap(um(v.spiral.spacing * 1e6));
    let g2 = gap / 2;

    // ---- devices (drawn first to size the columns)
    let d_var = [draw_dev(&vp)?, draw_dev(&vm)?];
    let d_sw: Vec<Dev> = bits.iter().map(|b| draw_dev_split(&b.2, Some(SW_CONTACT_FRAC))).collect::<Result<_>>()?;
    let d_pd: Vec<[Dev; 2]> = bits.iter().map(|b| Ok([draw_dev(&b.3)?, draw_dev(&b.4)?])).collect::<Result<_>>()?;
    let d_rp: Vec<[Dev; 2]> = bits.iter().map(|b| Ok([draw_dev(&b.5)?, draw_dev(&b.6)?])).collect::<Result<_>>()?;
    let side = snap5(um(v.bank_lsb_side * 1e6));
    let pitch = side + GAP;
    let max_units = 1i64 << (nb - 1);
    let ncol = NCOL.min(max_units);
    // x columns, as distances from the axis (left half; the right half mirrors them)
    let sw_half = d_sw.iter().map(|d| d.bb.w()).max().unwrap() / 2;
    let xa = sw_half + GAP + TW / 2; // bank-node trunk (a_k left, c_k right)
    // the bank node's pull-down and rppd sit between its trunk and the MIM units (short bank-node lines: their
    // capacitance adds to the bank's off-state capacitance); the rppds in two columns (even bits inner), so an
    // rppd may reach into the next slice
    let x_pd = xa + TW / 2 + 1200;
    let pd_w = d_pd.iter().flat_map(|d| d.iter().map(|x| x.bb.w())).max().unwrap();
    let x_rp = x_pd + pd_w + GAP;
    let rp_w = d_rp.iter().flat_map(|d| d.iter().map(|x| x.bb.w())).max().unwrap();
    let x_mi = x_rp + 2 * (rp_w + GAP) + 600; // MIM units' inner edge (the Metal5 plates reach 0.6 beyond)
    let x_mo = x_mi + ncol * pitch - GAP; // outer edge
    let xs = x_mo + SPINE_W / 2; // spine centre: its inner edge under the plates' outer edge
    // the pair sits next to the axis under the bars, the varactors outboard of it
    let dq = [draw_dev(&q1)?, draw_dev(&q2)?];
    let qw = dq[0].bb.w().max(dq[1].bb.w());
    let x_qi = g2 + 500;
    let x_vi = x_qi + qw + 2500; // varactor inner edge
    let x_var0 = x_vi + d_var[0].bb.w().max(d_var[1].bb.w());
    // cross: coupling MIM outboard of the device (unit inner edge x_ci), its node's Metal3 trunk (x_xt), the feed
    // rppd outboard of the trunk (inner edge x_ri)
    let (c_side, x_ci, x_xt, x_ri, d_xr) = if let Some(xp) = &xparts {
        let cs = snap5(um(xp[0].0.params["w"] * 1e6));
        let d_xr = [draw_dev(&xp[0].1)?, draw_dev(&xp[1].1)?];
        let x_ci = x0_var_gap(x_var0);
        let x_xt = x_ci + cs + 600 + 600 + TW / 2;
        (cs, x_ci, x_xt, x_xt + TW / 2 + GAP, Some(d_xr))
    } else { (0, 0, 0, 0, None) };
    let x_var = match &d_xr { Some(d) => x_ri + d[0].bb.w().max(d[1].bb.w()), None => x_var0 };
    let x_dev = (xs + SPINE_W / 2).max(x_var);
    let x_ch = x_dev + 2500; // first channel trunk
    let x_bar = (xs + SPINE_W / 2).max(x_var + 500);
    let pair_w = d_var.len() as i64; let _ = pair_w;

    // trunks: spines, bank-node trunks, the tail trunk on the axis, channel trunks both sides
    // the pair's tank lines land on TopMetal1 tabs hanging from the bars over the pair
    rt.trunk("tp", -(x_qi + qw / 2), qw, true);
    rt.trunk("tm", x_qi + qw / 2, qw, true);
    rt.trunk("tail", 0, TW, false);
    for (k, b) in bits.iter().enumerate() {
        let _ = k;
        rt.trunk(&b.2.nets[0], -xa, TW, false);
        rt.trunk(&b.2.nets[2], xa, TW, false);
    }
    let bnets: Vec<String> = bits.iter().map(|b| b.2.nets[1].clone()).collect();
    let vtune = match &xparts { Some(xp) => xp[0].1.nets[0].clone(), None => vp.nets[0].clone() };
    if let Some(xp) = &xparts {
        // the S/D node's trunk at each device's centre, the MIM node's trunk outboard of the MIM
        for (k, s) in [-1i64, 1].into_iter().enumerate() {
            rt.trunk(&[&vp, &vm][k].nets[0], s * (x_vi + d_var[k].bb.w() / 2), TW, false);
            rt.trunk(&xp[k].0.nets[1], s * x_xt, TW, false);
        }
    }
    let iref = mr.nets[1].clone();
    let vss = mr.nets[3].clone();
    let mut ch: Vec<(String, i64)> = bnets.iter().rev().map(|n| (n.clone(), TW)).collect();
    ch.push((vtune.clone(), TW));
    ch.push((iref.clone(), TW));
    ch.push((vss.clone(), SUPPLY_W));
    let mut x = x_ch;
    let mut ch_x = vec![];
    for (n, tw) in &ch {
        x += tw / 2;
        ch_x.push((n.clone(), x, *tw));
        rt.trunk(n, -x, *tw, false);
        if n != &iref { rt.trunk(n, x, *tw, false); }
        x += tw / 2 + CH_PITCH - TW;
    }
    let x_edge = x;

    // ---- top bars (TopMetal1, tp left / tm right, from the spiral leads out to the spines)
    let tm1 = Metal::TM1.draw();
    for s in [-1i64, 1] {
        let net = if s < 0 { "tp" } else { "tm" };
        let r = if s < 0 { Rect::new(-x_bar, -BAR_H, -g2, 0) } else { Rect::new(g2, -BAR_H, x_bar, 0) };
        c.rect(tm1, r);
        rt.tag(tm1, r, net);
    }

    // ---- the pair under the bars by the axis (q1 lower by PAIR_DY); the crossing base lines on Metal4 (q1 -> tm)
    // and Metal5 (q2 -> tp) to the other side's tab; the emitters to the tail trunk on the axis
    let yv = -BAR_H - 2500;
    let mut pair_bot = yv;
    let mut tab_lo = [0i64; 2];
    for (k, s) in [-1i64, 1].into_iter().enumerate() {
        let d = &dq[k];
        let x0 = if s < 0 { -x_qi - d.bb.w() } else { x_qi };
        let top = yv - if s < 0 { PAIR_DY } else { 0 };
        let (ls, bb, ob) = d.place(&mut c, x0, top - d.bb.h());
        grow_bb(bb); pair_bot = pair_bot.min(bb.y0);
        for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
        let base = if s < 0 { &q1.nets[1] } else { &q2.nets[1] };
        let coll = if s < 0 { &q1.nets[0] } else { &q2.nets[0] };
        for l in ls {
            if &l.net == base { let t = if s < 0 { 1 } else { 0 }; tab_lo[t] = tab_lo[t].min(l.r.cy()); lines.push((l, if s < 0 { Metal::M4 } else { Metal::M5 }, 600)); }
            else if &l.net == coll {
                // the collector goes straight up to the tab above it (a minimal stack, clear of the emitter Metal2)
                let t = if s < 0 { 0 } else { 1 };
                let (cx, cy) = (snap5(l.r.cx()), snap5(l.r.cy()));
                tab_lo[t] = tab_lo[t].min(cy);
                let top = via::via_stack_at(&mut c, Metal::M2, Metal::TM1, cx, cy);
                rt.tag(Metal::M2.draw(), Rect::centered(cx, cy, 380, 380), coll);
                rt.tag(tm1, top, coll);
            }
            else { lines.push((l, Metal::M2, LINE)); }
        }
    }
    for (k, s) in [-1i64, 1].into_iter().enumerate() {
        let net = if s < 0 { "tp" } else { "tm" };
        let (xa0, xa1) = (g2, x_qi + qw);
        let r = if s < 0 { Rect::new(-xa1, tab_lo[k] - 1500, -xa0, -BAR_H + 10) } else { Rect::new(xa0, tab_lo[k] - 1500, xa1, -BAR_H + 10) };
        c.rect(tm1, r);
        rt.tag(tm1, r, net);
    }

    // ---- varactor row, gates straight up to the bar through stacks
    for (k, s) in [-1i64, 1].into_iter().enumerate() {
        let d = &d_var[k];
        let net = if s < 0 { "tp" } else { "tm" };
        let x0 = if s < 0 { -x_vi - d.bb.w() } else { x_vi };
        let (ls, bb, ob) = d.place(&mut c, x0, yv - d.bb.h());
        grow_bb(bb);
        for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
        // gate bar = the top Metal1 of the device: straps up to stacks under the bar
        let gate = ls.iter().find(|l| l.net == net).unwrap().r;
        let gy = gate.cy();
        // a few stacks along the bar (each costs fringe capacitance), clear of the gate's own Via1 pad and of the
        // spine (a TopMetal1 notch under the bar)
        let n_c = 5;
        let cands: Vec<i64> = (0..n_c).map(|j| snap5(bb.x0 + 1000 + (bb.w() - 2000) * j / (n_c - 1))).collect();
        for cx in cands.into_iter().filter(|x| (x - gate.cx()).abs() > 2500 && !(x.abs() > x_mo - 3700 && x.abs() < xs + SPINE_W / 2 + 3700)) {
            let st = Rect::new(cx - 1000, yv + 500, cx + 1000, -BAR_H + 200);
            c.rect(ly::M1, Rect::new(cx - 300, gy - 100, cx + 300, st.y0 + 300));
            rt.stack(&mut c, Metal::M1, Metal::TM1, st, net)?;
        }
        // the gate's own Via1 pad: a short Metal2 stub along the bar (minimum area), not routed
        let stub = Rect::new(gate.x0 - 1000, gate.y0, gate.x1, gate.y1);
        c.rect(Metal::M2.draw(), stub);
        rt.tag(Metal::M2.draw(), stub, net);
        for l in ls { if l.net != net { lines.push((l, Metal::M2, LINE)); } }
    }
    let mut row_bot = (yv - d_var.iter().map(|d| d.bb.h()).max().unwrap()).min(pair_bot);

    // ---- cross varactor: per side the coupling MIM outboard of the device (top plate straight up into the bar),
    // its node's Metal3 trunk, the feed rppd; the two S/D nodes cross the axis on Metal4 below the row, each
    // from its device's trunk to the other side's MIM trunk (x1p higher, x1m lower)
    if let (Some(xp), Some(d_xr)) = (&xparts, &d_xr) {
        let mut xtr_lo: Vec<(String, i64, i64)> = vec![]; // (net, trunk x, top of the trunk)
        for (k, s) in [-1i64, 1].into_iter().enumerate() {
            let (ci, ri) = (&xp[k].0, &xp[k].1);
            let (top_net, bot_net) = (&ci.nets[0], &ci.nets[1]);
            let cp = cmim(&CmimParams { w: c_side as f64 / 1e3, l: c_side as f64 / 1e3 })?;
            let x0 = if s < 0 { -x_ci - c_side } else { x_ci };
            let y0 = yv - 600 - c_side;
            c.add(&cp.cell, x0, y0);
            let u = Rect::new(x0, y0, x0 + c_side, y0 + c_side);
            // top plate (TopMetal1) up into the bar
            let plate = Rect::new(u.x0 - 20, u.y0 - 20, u.x1 + 20, -BAR_H + 10);
            c.rect(tm1, plate);
            rt.tag(tm1, plate, top_net);
            // bottom plate (Metal5) and a strap to the node's trunk, a Metal3-Metal5 stack on it
            let m5 = u.grow(600);
            let cy = snap5(m5.cy());
            let strap = if s < 0 { Rect::new(-x_xt - TW / 2, cy - 500, m5.x0 + 10, cy + 500) } else { Rect::new(m5.x1 - 10, cy - 500, x_xt + TW / 2, cy + 500) };
            for r in [m5, strap] { c.rect(Metal::M5.draw(), r); rt.tag(Metal::M5.draw(), r, bot_net); }
            let st = Rect::centered(s * x_xt, cy, TW, 1000);
            rt.stack(&mut c, Metal::M3, Metal::M5, st, bot_net)?;
            grow_bb(m5);
            row_bot = row_bot.min(m5.y0);
            xtr_lo.push((bot_net.clone(), s * x_xt, st.y1));
            // feed rppd outboard of the trunk, its top level with the device row
            let d = &d_xr[k];
            let x0 = if s < 0 { -x_ri - d.bb.w() } else { x_ri };
            let (ls, bb, ob) = d.place(&mut c, x0, yv - d.bb.h());
            grow_bb(bb);
            row_bot = row_bot.min(bb.y0);
            for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
            for l in ls { lines.push((l, Metal::M2, LINE)); }
            let _ = ri;
        }
        // the crossings: from the device's S/D trunk to the other side's MIM trunk
        let ya = row_bot - 2500;
        let yb = ya - 2500;
        for (k, s) in [-1i64, 1].into_iter().enumerate() {
            let net = &[&vp, &vm][k].nets[0];
            let yl = if k == 0 { ya } else { yb };
            let xd = s * (x_vi + d_var[k].bb.w() / 2);
            let xm = xtr_lo.iter().find(|(n, ..)| n == net).unwrap().1;
            let r = Rect::new(xd.min(xm) - TW / 2, yl - 300, xd.max(xm) + TW / 2, yl + 300);
            c.rect(Metal::M4.draw(), r);
            rt.tag(Metal::M4.draw(), r, net);
            for x in [xd, xm] {
                rt.stack(&mut c, Metal::M3, Metal::M4, Rect::centered(x, yl, TW, 1000), net)?;
                if let Some(t) = rt.trunks.iter_mut().find(|t| &t.net == net && t.x == x) { t.y0 = t.y0.min(yl - 500); t.y1 = t.y1.max(yl + 500); }
            }
        }
        for (net, x, top) in &xtr_lo {
            if let Some(t) = rt.trunks.iter_mut().find(|t| &t.net == net && t.x == *x) { t.y1 = t.y1.max(*top); }
        }
        row_bot = yb - 500;
    }
    let mut y = row_bot - 3000;

    // ---- bank slices: switch on the axis, MIM units of each side, pull-down and rppd outboard
    let mut plates = vec![];
    let mut rp_bot = 0;
    for (k, b) in bits.iter().enumerate() {
        let units = 1i64 << k;
        let rows = (units + ncol - 1) / ncol;
        let yk = y;
        let mut bottom = yk;
        // switch, centred
        let d = &d_sw[k];
        let (ls, bb, ob) = d.place(&mut c, -d.bb.w() / 2, yk - d.bb.h());
        grow_bb(bb); bottom = bottom.min(bb.y0);
        for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
        for l in ls { lines.push((l, Metal::M2, LINE)); }
        for (si, s) in [-1i64, 1].into_iter().enumerate() {
            let inst = if s < 0 { &b.0 } else { &b.1 };
            let (top_net, bot_net) = (&inst.nets[0], &inst.nets[1]);
            let cp = cmim(&CmimParams { w: side as f64 / 1e3, l: side as f64 / 1e3 })?;
            let mut ub: Option<Rect> = None;
            for j in 0..units {
                let (col, row) = (j % ncol, j / ncol);
                // columns counted from the spine inwards, so every bit's plate reaches the spine
                let xin = x_mo - side - col * pitch;
                let x0 = if s < 0 { -xin - side } else { xin };
                let y0 = yk - 600 - row * pitch - side;
                c.add(&cp.cell, x0, y0);
                let u = Rect::new(x0, y0, x0 + side, y0 + side);
                ub = Some(ub.map_or(u, |a| a.union(&u)));
            }
            let ub = ub.unwrap();
            let _ = rows;
            // one TopMetal1 plate over the bit's units (the tank side), its outer edge on the spine
            let plate = ub.grow(20);
            c.rect(tm1, plate);
            rt.tag(tm1, plate, top_net);
            plates.push((format!("{}", inst.name), plate));
            // one Metal5 bottom plate (the bank node) reaching over the node's Metal3 trunk
            // (the plate covers the units only; a strap of at most STRAP_H reaches the trunk: the bank node's area
            // over the pull-down / rppd columns adds to its capacitance to vss, i.e. to the bank's off state)
            let m5 = ub.grow(600);
            let sh = m5.h().min(STRAP_H) / 2;
            let cy = snap5(m5.cy());
            let strap = if s < 0 { Rect::new(m5.x1 - 10, cy - sh, -(xa - TW / 2 - 300), cy + sh) } else { Rect::new(xa - TW / 2 - 300, cy - sh, m5.x0 + 10, cy + sh) };
            for r in [m5, strap] { c.rect(Metal::M5.draw(), r); rt.tag(Metal::M5.draw(), r, bot_net); }
            let st = Rect::centered(s * xa, cy, TW, 1000);
            rt.stack(&mut c, Metal::M3, Metal::M5, st, bot_net)?;
            if let Some(t) = rt.trunks.iter_mut().find(|t| &t.net == bot_net) { t.y0 = t.y0.min(st.y0); t.y1 = t.y1.max(st.y1); }
            grow_bb(m5); bottom = bottom.min(m5.y0);
            // pull-down and rppd
            let dp = &d_pd[k][si];
            let x0 = if s < 0 { -x_pd - dp.bb.w() } else { x_pd };
            let (ls, bb, ob) = dp.place(&mut c, x0, yk - dp.bb.h());
            grow_bb(bb); bottom = bottom.min(bb.y0);
            for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
            for l in ls { lines.push((l, Metal::M2, LINE)); }
            let dr = &d_rp[k][si];
            let xr = x_rp + (k as i64 % 2) * (rp_w + GAP);
            let x0 = if s < 0 { -xr - dr.bb.w() } else { xr };
            let (ls, bb, ob) = dr.place(&mut c, x0, yk + 1500 - dr.bb.h()); // its bank-node head just above the slice
            grow_bb(bb); rp_bot = rp_bot.min(bb.y0);
            for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
            for l in ls { lines.push((l, Metal::M2, LINE)); }
        }
        y = bottom - 3000;
    }
    y = y.min(rp_bot - 3000);

    let low = y + 3000 - 3000;
    // ---- tail mirror row above the bars (between them and the spiral; the leads pass over it): the diode device
    // first, then the tail devices, centred on the axis
    let mut tail_devs = vec![draw_dev(&mr)?];
    for i in expand(&mt) { tail_devs.push(draw_dev(&i)?); }
    let row_w: i64 = tail_devs.iter().map(|d| d.bb.w()).sum::<i64>() + (tail_devs.len() as i64 - 1) * 1000;
    let mut xt = -row_w / 2;
    for d in &tail_devs {
        let (ls, bb, ob) = d.place(&mut c, xt, 3000);
        grow_bb(bb);
        for (r, n) in ob { rt.tag(Metal::M2.draw(), r, &n); }
        for l in ls { lines.push((l, Metal::M2, LINE)); }
        xt = bb.x1 + 1000;
    }
    if row_w / 2 > x_edge { bail!("vco layout: tail row wider than the core"); }

    // ---- route every line to its trunk
    for (l, m, wdt) in &lines { rt.route(&mut c, l, *m, *wdt)?; }

    // ---- bottom: joins (Metal4) of the nets with trunks on both sides, pins on the left trunks
    let port_list = ports(v);
    let y_b = low - 2500;
    let mut yj = y_b;
    let joined: Vec<String> = ch.iter().map(|(n, _)| n.clone()).filter(|n| n != &iref && n != &vss).collect();
    for n in &joined {
        let xx = ch_x.iter().find(|(m, ..)| m == n).unwrap().1;
        let bar = Rect::new(-xx - TW / 2, yj - 500, xx + TW / 2, yj + 500);
        c.rect(Metal::M4.draw(), bar);
        rt.tag(Metal::M4.draw(), bar, n);
        for sx in [-xx, xx] {
            rt.stack(&mut c, Metal::M3, Metal::M4, Rect::centered(sx, yj, TW, 1000), n)?;
        }
        yj -= 2500;
    }
    let y_pin = yj;
    for t in rt.trunks.iter_mut() {
        if ch.iter().any(|(n, _)| n == &t.net) { t.y0 = y_pin - 500; if t.y1 < t.y0 { t.y1 = t.y0 + 2000; } }
    }
    let mut pins = vec![];
    let spines: Vec<Trunk> = rt.trunks.iter().filter(|t| t.spine).cloned().collect();
    for t in rt.trunks.clone() {
        if t.spine || t.y1 < t.y0 { continue; }
        let tr = Rect::new(t.x - t.w / 2, t.y0, t.x + t.w / 2, t.y1);
        c.rect(Metal::M3.draw(), tr);
        rt.tag(Metal::M3.draw(), tr, &t.net);
        let is_port = port_list.contains(&t.net);
        if is_port && t.x < 0 || (is_port && t.net != iref && !ch.iter().any(|(n, _)| n == &t.net)) {
            let pr = Rect::new(tr.x0, tr.y0, tr.x1, tr.y0 + 1000);
            c.pin(Metal::M3, pr, &t.net);
            pins.push((t.net.clone(), Metal::M3, pr));
        } else if !is_port {
            c.net_label(Metal::M3, tr.cx(), tr.y1 - 500, &t.net);
        }
    }
    // spines (TopMetal1) from the bars down past their last stack
    let _ = spines;
    let plate_lo = plates.iter().map(|(_, r)| r.y0).min().unwrap();
    for (s, net) in [(-1i64, "tp"), (1, "tm")] {
        let r = Rect::new(s * xs - SPINE_W / 2, plate_lo, s * xs + SPINE_W / 2, 0);
        c.rect(tm1, r);
        rt.tag(tm1, r, net);
    }

    // ---- guard ring around devices and trunks
    let inner = Rect::new(-x_edge, y_pin - 1000, x_edge, dev_bb.unwrap().y1.max(0)).grow(RING_CLEAR);
    let ring_inner = inner;
    let ring_outer = ring_inner.grow(RING_W);
    draw_ring(&mut c, ring_outer, ring_inner)?;
    let ring_bot = Rect::new(ring_outer.x0, ring_outer.y0, ring_outer.x1, ring_inner.y0);
    let xv = ch_x.iter().find(|(n, ..)| n == &vss).unwrap().1;
    for sx in [-xv, xv] {
        let st = Rect::new(sx - SUPPLY_W / 2, ring_bot.y0 + 300, sx + SUPPLY_W / 2, ring_bot.y1 - 300);
        via::via_stack(&mut c, Metal::M1, Metal::M3, st)?;
        c.rect(Metal::M3.draw(), Rect::new(sx - SUPPLY_W / 2, st.y0, sx + SUPPLY_W / 2, y_pin));
    }
    // buffer ports: tp / tm pins on TopMetal1 at the outer ends of the bars; the output buffer's coupling
    // capacitors attach here (a TopMetal1 lead out over the guard ring's side, drawn with the buffer)
    for s in [-1i64, 1] {
        let net = if s < 0 { "tp" } else { "tm" };
        let pr = if s < 0 { Rect::new(-x_bar, -BAR_H, -x_bar + 2000, 0) } else { Rect::new(x_bar - 2000, -BAR_H, x_bar, 0) };
        c.pin(Metal::TM1, pr, net);
        pins.push((net.to_string(), Metal::TM1, pr));
    }
    rt.fill_notches(&mut c);
    rt.check()?;

    // ---- spiral above the ring (its own cell, added at the end unless `spiral` is false)
    let outer = snap(um(v.spiral.outer * 1e6));
    let cx = 0;
    let mut spc = Cell::new("vco_spiral");
    let r_out = outer / 2;
    let r_in = r_out - w;
    let ring_top = ring_outer.y1;
    let ind_y0 = ring_top + 7000;
    let cy = ind_y0 + LEAD_B + r_out;
    let (ao, to) = oct(r_out);
    let (ai, ti) = oct(r_in);
    if ti <= g2 + 1000 { bail!("spiral too small for its gap"); }
    let pts = vec![(g2, -ao), (to, -ao), (ao, -to), (ao, to), (to, ao), (-to, ao), (-ao, to), (-ao, -to), (-to, -ao), (-g2, -ao),
        (-g2, -ai), (-ti, -ai), (-ai, -ti), (-ai, ti), (-ti, ai), (ti, ai), (ai, ti), (ai, -ti), (ti, -ai), (g2, -ai)];
    spc.poly(Metal::TM2.draw(), pts.iter().map(|(x, y)| (cx + x, cy + y)).collect());
    let ind_y1 = cy + r_out + LEAD_T;
    let xc = cx + r_out + CT_CLEAR + w / 2;
    spc.rect(Metal::TM2.draw(), Rect::new(cx - w / 2, cy + r_in, cx + w / 2, ind_y1));
    spc.rect(Metal::TM2.draw(), Rect::new(cx - w / 2, ind_y1 - w, xc + w / 2, ind_y1));
    spc.rect(Metal::TM2.draw(), Rect::new(xc - w / 2, ind_y0, xc + w / 2, ind_y1));
    let lc = Rect::new(xc - w / 2, ind_y0, xc + w / 2 - 1000, ind_y0 + 1000);
    spc.rect(IND_PIN, lc);
    spc.label(IND_TEXT, lc.cx(), lc.cy(), "LC");
    // vdd: the centre-tap lead continues below the marker to a stack down to a Metal3 pin between ring and marker
    let vdd_stack = Rect::new(xc - w / 2, ring_top + 1500, xc + w / 2, ring_top + 5000);
    c.rect(Metal::TM2.draw(), Rect::new(xc - w / 2, vdd_stack.y0, xc + w / 2, ind_y0));
    via::via_stack(&mut c, Metal::M3, Metal::TM2, vdd_stack)?;
    let vdd_net = q1.nets.len(); let _ = vdd_net;
    let pr = Rect::new(vdd_stack.x0, vdd_stack.y0, vdd_stack.x1, vdd_stack.y0 + 1000);
    c.pin(Metal::M3, pr, "vdd");
    pins.push(("vdd".into(), Metal::M3, pr));
    let tv2 = cut_above(Metal::TM1).unwrap();
    for (sgn, lab) in [(-1i64, "LA"), (1, "LB")] {
        let (lx0, lx1) = if sgn < 0 { (cx - g2 - w, cx - g2) } else { (cx + g2, cx + g2 + w) };
        let end = Rect::new(lx0, cy - ao, lx1, cy - ai);
        for cut in via::cut_array(&tv2, end.grow(-tv2.encl_below)) { spc.rect(tv2.layer, cut); }
        spc.rect(Metal::TM1.draw(), Rect::new(lx0, ind_y0, lx1, cy - ai));
        c.rect(Metal::TM1.draw(), Rect::new(lx0, -BAR_H, lx1, ind_y0));
        let pr = Rect::new(lx0, ind_y0, lx1, ind_y0 + 1000);
        spc.rect(IND_PIN, pr);
        spc.label(IND_TEXT, pr.cx(), pr.cy(), lab);
    }
    let ind = Rect::new(cx - r_out, ind_y0, xc + w / 2, ind_y1);
    spc.rect(IND, ind);
    spc.label(ly::TEXT, cx, cy, "inductor3");
    let spc = std::sync::Arc::new(spc);

    let body = c.clone();
    if spiral { c.inst(&spc, 0, 0, crate::layout::Orient::R0); }
    c.boundary();
    Ok(VcoLayout { cell: c, body, spiral: spc, ring_outer, ring_inner, bank_plates: plates, pins })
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
