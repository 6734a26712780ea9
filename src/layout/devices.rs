//! Typed device generators.  Geometry follows the kit's own PCells (sg13g2_pycell_lib/ihp/*_code.py:
//! contact pitch, gate-to-contact distances, implant enclosures) so the kit's KLayout LVS extracts
//! each device with exactly the drawn sizes; taps and gate contacts are our additions.
//! All generators return flat cells at the origin; place them with `Cell::add(&dev.cell, dx, dy)` and
//! shift the terminal rects with the same offset (or use `shifted`).

use super::{layers as ly, um, via, Cell, Metal, Rect};
use anyhow::{bail, Result};

/// Where a MOS gate is contacted.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateContact {
    /// A GatPoly bar above the fingers (tie all fingers) with contacts and a Metal1 bar.
    Top,
    /// The same, below the fingers (the tap then goes on top).
    Bottom,
    /// Bare poly fingers (contact them yourself).
    None,
}

/// Parameters of `nmos`/`pmos` (sg13_lv_nmos / sg13_lv_pmos).
#[derive(Clone, Debug)]
pub struct MosParams {
    /// Total width [um] over all fingers (the netlist's `w`); w/ng must be on the 5 nm grid, >= 0.15.  Default 1.0.
    pub w: f64,
    /// Gate length [um], >= 0.13.  Default 0.13.
    pub l: f64,
    /// Number of gate fingers (the netlist's `ng`); sources are the even diffusion columns 0, 2, ...  Default 1.
    pub ng: u32,
    /// Gate contact bar position.  Default Top.
    pub gate: GateContact,
    /// Draw a substrate (nmos: ptap) or well (pmos: ntap) tie strip on the side away from the gate bar.  Default true.
    pub tap: bool,
    /// Connect every source column to the tap strip in Metal1 (bulk = source).  Default false.
    pub sources_to_tap: bool,
}

impl Default for MosParams {
    fn default() -> Self { MosParams { w: 1.0, l: 0.13, ng: 1, gate: GateContact::Top, tap: true, sources_to_tap: false } }
}

/// A generated transistor: its flat cell and terminal shapes (all Metal1 unless noted).
#[derive(Clone, Debug)]
pub struct Mos {
    pub cell: Cell,
    /// Source columns (Metal1 strips), left to right.
    pub s: Vec<Rect>,
    /// Drain columns (Metal1 strips).
    pub d: Vec<Rect>,
    /// Gate fingers (GatPoly).
    pub gates: Vec<Rect>,
    /// Metal1 over the gate contact bar (None with `GateContact::None`).
    pub gate_m1: Option<Rect>,
    /// Metal1 of the tap strip (None without tap).
    pub tap_m1: Option<Rect>,
    /// The channel Activ region.
    pub activ: Rect,
}

impl Mos {
    /// A copy moved by (dx, dy), cell included.
    pub fn shifted(&self, dx: i64, dy: i64) -> Mos {
        let mut c = Cell::new(&self.cell.name);
        c.add(&self.cell, dx, dy);
        let sh = |v: &Vec<Rect>| v.iter().map(|r| r.shift(dx, dy)).collect();
        Mos { cell: c, s: sh(&self.s), d: sh(&self.d), gates: sh(&self.gates), gate_m1: self.gate_m1.map(|r| r.shift(dx, dy)),
            tap_m1: self.tap_m1.map(|r| r.shift(dx, dy)), activ: self.activ.shift(dx, dy) }
    }
}

/// sg13_lv_nmos with optional gate bar and ptap strip.
pub fn nmos(p: &MosParams) -> Result<Mos> { mos(p, false) }
/// sg13_lv_pmos (pSD, NWell) with optional gate bar and ntap strip (inside the same NWell).
pub fn pmos(p: &MosParams) -> Result<Mos> { mos(p, true) }

fn snap5_floor(x: i64) -> i64 { x.div_euclid(5) * 5 }

/// sg13_lv_nmos like `nmos`, with the source/drain contacts split for low drain-source coupling (RF switches):
/// drain columns (odd) are contacted and covered by Metal1 only over the top `frac` of the finger, source columns
/// (even) only over the bottom `frac`, so the two nets' Metal1 strips face each other over (2 frac - 1) of the
/// finger instead of all of it (at the minimum 0.35 um spacing the Metal1 sidewall coupling dominates an off
/// switch's drain-source capacitance).  The device (Activ, GatPoly) is the same as `nmos`'s; the price is diffusion
/// resistance along the uncontacted part of each column.  0.5 <= frac <= 1 (1 = `nmos`).
pub fn nmos_split_contacts(p: &MosParams, frac: f64) -> Result<Mos> {
    if !(0.5..=1.0).contains(&frac) { bail!("nmos_split_contacts: frac {frac} outside 0.5..1"); }
    mos_with(p, false, Some(frac))
}

fn mos(p: &MosParams, is_p: bool) -> Result<Mos> { mos_with(p, is_p, None) }

fn mos_with(p: &MosParams, is_p: bool, split: Option<f64>) -> Result<Mos> {
    if p.ng == 0 { bail!("mos: ng must be >= 1"); }
    let w = um(p.w);
    let l = um(p.l);
    let ng = p.ng as i64;
    if w % ng != 0 || (w / ng) % 5 != 0 { bail!("mos: w/ng = {} nm is not on the 5 nm grid", w as f64 / ng as f64); }
    let wf = w / ng;
    if wf < 150 { bail!("mos: finger width {wf} nm < 150 nm"); }
    if l < 130 || l % 5 != 0 { bail!("mos: l = {l} nm (>= 130, on 5 nm grid)"); }
    let name = format!("{}_w{}_l{}_ng{}", if is_p { "pmos" } else { "nmos" }, w, l, ng);
    let mut c = Cell::new(&name);

    // kit PCell constants: Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07, Cnt.f 0.11, Gat.c 0.18, Gat.d 0.07
    let (cs, csp, cenc, gext) = (160, 180, 70, 180);
    let cont_act_min = 2 * cenc + cs; // 300
    let gcd = if wf < cont_act_min { cenc + 70 } else { 110 };
    let doff = if wf < cont_act_min { snap5_floor((cont_act_min - wf) / 2) } else { 0 };
    let ncont = ((wf - 2 * cenc + csp) / (cs + csp)).max(1);
    let coff = snap5_floor((wf - 2 * cenc - ncont * cs - (ncont - 1) * csp) / 2);
    let pitch = cs + 2 * gcd + l;
    let (mut s, mut d, mut gates) = (vec![], vec![], vec![]);
    let mut xlast = 0;
    for i in 0..=ng {
        let x0 = cenc + i * pitch;
        let yc0 = cenc + doff + coff;
        // contacts (and Metal1) over the whole finger, or with `split` over the top (drain) / bottom (source) part
        let (j0, j1) = match split {
            None => (0, ncont),
            Some(f) => {
                let k = ((ncont as f64 * f).round() as i64).clamp(1, ncont);
                if i % 2 == 1 { (ncont - k, ncont) } else { (0, k) }
            }
        };
        for j in j0..j1 { let y = yc0 + j * (cs + csp); c.rect(ly::CONT, Rect::new(x0, y, x0 + cs, y + cs)); }
        let yfirst = yc0 + j0 * (cs + csp);
        let ylast = yc0 + (j1 - 1) * (cs + csp) + cs;
        let (mlo, mhi) = if split.is_some() { (if j0 == 0 { (yfirst - 50).min(doff) } else { yfirst - 50 }, if j1 == ncont { (ylast + 50).max(wf + doff) } else { ylast + 50 }) }
                         else { ((yc0 - 50).min(doff), (ylast + 50).max(wf + doff)) };
        let mut m1 = Rect::new(x0, mlo, x0 + cs, mhi);
        c.rect(ly::M1, m1);
        if m1.area() < 90_000 {
            // M1.d (0.09 um2) on short strips: 0.28 wide (still 0.23 from the next column at minimum pitch)
            // and long enough, grown evenly; our addition to the kit geometry.
            let need = (90_000 + 279) / 280;
            let grow = ((need - m1.h()).max(0) + 9) / 10 * 5;
            m1 = Rect::new(m1.cx() - 140, m1.y0 - grow, m1.cx() + 140, m1.y1 + grow);
            c.rect(ly::M1, m1);
        }
        c.rect(ly::ACTIV, Rect::new(x0 - cenc, 0, x0 + cs + cenc, cont_act_min));
        if i % 2 == 0 { s.push(m1) } else { d.push(m1) }
        if i < ng {
            let gx = x0 + cs + gcd;
            let g = Rect::new(gx, doff - gext, gx + l, wf + doff + gext);
            c.rect(ly::GATPOLY, g);
            gates.push(g);
        }
        xlast = x0 + cs + cenc;
    }
    let activ = Rect::new(0, doff, xlast, wf + doff);
    c.rect(ly::ACTIV, activ);
    // device marker text (documentation layer, ignored by LVS)
    c.label(ly::TEXT, gates[0].cx(), activ.cy(), if is_p { "pmos" } else { "nmos" });

    // Gate contact bar: GatPoly bar touching every finger end, contact row, Metal1 over it.
    let diff_top = activ.y1.max(cont_act_min);
    let diff_bot = activ.y0.min(0);
    let mut gate_m1 = None;
    if p.gate != GateContact::None {
        let bar_h = cs + 2 * cenc;
        let (mut bx0, mut bx1) = (gates[0].x0, gates[gates.len() - 1].x1);
        if bx1 - bx0 < bar_h { let cx = (bx0 + bx1) / 2; bx0 = cx - bar_h / 2; bx1 = bx0 + bar_h; }
        let bar = if p.gate == GateContact::Top {
            Rect::new(bx0, diff_top + gext, bx1, diff_top + gext + bar_h)
        } else {
            Rect::new(bx0, diff_bot - gext - bar_h, bx1, diff_bot - gext)
        };
        // fingers reach the bar
        for g in &gates {
            let ext = if p.gate == GateContact::Top { Rect::new(g.x0, g.y1 - 5, g.x1, bar.y0 + 5) } else { Rect::new(g.x0, bar.y1 - 5, g.x1, g.y0 + 5) };
            if ext.h() > 10 { c.rect(ly::GATPOLY, ext); }
        }
        c.rect(ly::GATPOLY, bar);
        let mut m1 = via::contacts(&mut c, bar, cenc)?;
        // Metal1 minimum area 0.09 um2
        if m1.area() < 90_000 { let need = (90_000 + m1.h() - 1) / m1.h(); let grow = ((need - m1.w()) / 2 + 4) / 5 * 5; m1 = m1.grow_xy(grow, 0); c.rect(ly::M1, m1); }
        gate_m1 = Some(m1);
    }

    // Tap strip on the side opposite the gate bar, 0.42 um clear of the gate ends (pSD/nSD to gate spacing).
    let mut tap_m1 = None;
    let tap_h = TAP_H;
    let tap_gap = TAP_GAP;
    let tap_rect = if p.gate == GateContact::Bottom {
        Rect::new(0, diff_top + tap_gap, xlast.max(780), diff_top + tap_gap + tap_h)
    } else {
        Rect::new(0, diff_bot - tap_gap - tap_h, xlast.max(780), diff_bot - tap_gap)
    };
    if p.tap {
        let t = if is_p { ntap(tap_rect)? } else { ptap(tap_rect)? };
        c.add(&t.cell, 0, 0);
        tap_m1 = Some(t.m1);
        if p.sources_to_tap {
            for sr in &s {
                let r = if tap_rect.y1 <= sr.y0 { Rect::new(sr.x0, t.m1.y1 - 10, sr.x1, sr.y0 + 10) } else { Rect::new(sr.x0, sr.y1 - 10, sr.x1, t.m1.y0 + 10) };
                c.rect(ly::M1, r);
            }
        }
    }

    if is_p {
        // pSD over the Activ (0.18 side, 0.3 over the gate ends like the PCell), and over the gate bar.
        let mut psd = activ.union(&Rect::new(0, 0, xlast, cont_act_min)).grow_xy(180, 300);
        for g in c.shapes_on(ly::GATPOLY) { psd = psd.union(&g.grow(100)); }
        c.rect(ly::PSD, psd);
        // NWell: 0.31 over the pActiv; covers the ntap (0.24 over it).
        let mut nw = activ.union(&Rect::new(0, 0, xlast, cont_act_min)).grow(310);
        if p.tap { nw = nw.union(&tap_rect.grow(310)); }
        c.rect(ly::NWELL, nw);
    }
    Ok(Mos { cell: c, s, d, gates, gate_m1, tap_m1, activ })
}

/// The tie strip a transistor is drawn with (`MosParams::tap`): its height and its gap to the diffusion [nm] (the
/// pump's substrate-tie rule script holds the layout to both: cells/cp/ties.rs).
pub const TAP_H: i64 = 360;
pub const TAP_GAP: i64 = 600;

/// A tie strip: Activ `r` with a contact array and Metal1 over it.
#[derive(Clone, Debug)]
pub struct Tap { pub cell: Cell, pub m1: Rect }

/// Substrate tie (p+ Activ in pSD, 0.03 enclosure like ptap1); no Substrate marker, so LVS sees a plain
/// connection to the substrate net, not a `ptap1` device.
pub fn ptap(r: Rect) -> Result<Tap> {
    let mut c = Cell::new("ptap");
    c.rect(ly::ACTIV, r);
    c.rect(ly::PSD, r.grow(30));
    let m1 = tap_contacts(&mut c, r)?;
    Ok(Tap { cell: c, m1 })
}

/// N-well tie (n+ Activ in NWell, 0.24 enclosure like ntap1).
pub fn ntap(r: Rect) -> Result<Tap> {
    let mut c = Cell::new("ntap");
    c.rect(ly::ACTIV, r);
    c.rect(ly::NWELL, r.grow(240));
    let m1 = tap_contacts(&mut c, r)?;
    Ok(Tap { cell: c, m1 })
}

fn tap_contacts(c: &mut Cell, r: Rect) -> Result<Rect> {
    let m1 = via::contacts(c, r, 70)?;
    // Metal1 along the whole strip, so wires can land anywhere on it.
    let full = Rect::new(r.x0, m1.y0, r.x1, m1.y1);
    let full = if r.w() >= r.h() { full } else { Rect::new(m1.x0, r.y0, m1.x1, r.y1) };
    c.rect(ly::M1, full);
    Ok(full.union(&m1))
}

/// rppd (p+ poly resistor, salicide blocked).  `w`, `l` are the body (PolyRes) width and length [um].
#[derive(Clone, Debug)]
pub struct RppdParams {
    /// Body width [um], >= 0.5.  Default 0.5.
    pub w: f64,
    /// Body length [um] between the salicide-block edges, >= 0.5.  Default 2.0.
    pub l: f64,
}
impl Default for RppdParams { fn default() -> Self { RppdParams { w: 0.5, l: 2.0 } } }

/// A generated two-terminal device: `a`, `b` in netlist terminal order (Metal1; cmim: TopMetal1, Metal5).
#[derive(Clone, Debug)]
pub struct TwoTerm { pub cell: Cell, pub a: Rect, pub b: Rect, pub body: Rect }

/// rppd: body along +y from (0,0); terminal `a` below, `b` above, both Metal1.  Geometry as the kit PCell
/// with b=0: 0.43 poly heads, 0.2 contact offset, pSD 0.18/0.61, SalBlock 0.2 beyond the body, EXTBlock.
pub fn rppd(p: &RppdParams) -> Result<TwoTerm> {
    let (w, l) = (um(p.w), um(p.l));
    if w < 500 || l < 500 { bail!("rppd: w {w} nm, l {l} nm (both >= 500)"); }
    let mut c = Cell::new(&format!("rppd_w{w}_l{l}"));
    let body = Rect::new(0, 0, w, l);
    c.rect(ly::GATPOLY, Rect::new(0, -430, w, l + 430));
    c.rect(ly::POLYRES, body);
    c.rect(ly::SALBLOCK, Rect::new(-200, 0, w + 200, l));
    c.rect(ly::PSD, Rect::new(-180, -610, w + 180, l + 610));
    c.rect(ly::EXTBLOCK, Rect::new(-180, -610, w + 180, l + 610));
    let mut term = |y0: i64, y1: i64| -> Result<Rect> {
        // contact row in the head, 0.07 inside the poly sides
        let cuts = via::array_in(Rect::new(70, y0, w - 70, y1), 160, 180);
        if cuts.is_empty() { bail!("rppd: head too narrow"); }
        for v in &cuts { c.rect(ly::CONT, *v); }
        let m = Rect::new(20, y0 - 70, w - 20, y1 + 70);
        c.rect(ly::M1, m);
        Ok(m)
    };
    let a = term(-360, -200)?;
    let b = term(l + 200, l + 360)?;
    c.label(ly::TEXT, w / 2, l / 2, "rppd");
    Ok(TwoTerm { cell: c, a, b, body })
}

/// cap_cmim (MIM between Metal5 and TopMetal1).  `w`, `l` are the MIM plate size [um].
#[derive(Clone, Debug)]
pub struct CmimParams {
    /// MIM width [um], >= 1.14.  Default 5.0.
    pub w: f64,
    /// MIM length [um], >= 1.14.  Default 5.0.
    pub l: f64,
}
impl Default for CmimParams { fn default() -> Self { CmimParams { w: 5.0, l: 5.0 } } }

/// cap_cmim: MIM at (0,0)-(w,l); Vmim 0.42 at 0.84 space, 0.4 inside the MIM; TopMetal1 top plate 0.02 beyond the
/// MIM (`a`, the first netlist terminal), Metal5 bottom plate 0.6 beyond (`b`, the second) as in the kit PCell.
/// Route the bottom plate out on Metal5 past the TopMetal1 edge.
pub fn cmim(p: &CmimParams) -> Result<TwoTerm> {
    let (w, l) = (um(p.w), um(p.l));
    if w < 1140 || l < 1140 { bail!("cmim: w {w} nm, l {l} nm (both >= 1140)"); }
    let mut c = Cell::new(&format!("cmim_w{w}_l{l}"));
    let body = Rect::new(0, 0, w, l);
    c.rect(ly::MIM, body);
    for v in via::array_in(Rect::new(400, 400, w - 400, l - 400), 420, 840) { c.rect(ly::VMIM, v); }
    // netlist order `cap_cmim <top> <bottom>` (the kit LVS pins the first terminal to TopMetal1)
    let a = Rect::new(-20, -20, w + 20, l + 20);
    let b = Rect::new(-600, -600, w + 600, l + 600);
    c.rect(Metal::TM1.draw(), a);
    c.rect(Metal::M5.draw(), b);
    Ok(TwoTerm { cell: c, a, b, body })
}

/// npn13G2 (SiGe HBT, 0.07 x 0.9 um emitters).
#[derive(Clone, Debug)]
pub struct NpnParams {
    /// Number of emitters (the netlist's `Nx`), 1..=10, at a 1.85 um pitch.  Default 1.
    pub nx: u32,
    /// Contacts and Metal1 on the bottom side of the substrate ring (the device's `bn` terminal), so the ring can be
    /// tied to the substrate net; left, right and top sides stay free for Metal1 to leave.  Default true.
    pub tie_ring: bool,
}
impl Default for NpnParams { fn default() -> Self { NpnParams { nx: 1, tie_ring: true } } }

/// A generated npn13G2: collector and base on Metal1, emitter on Metal2, ring tie on Metal1.
#[derive(Clone, Debug)]
pub struct Npn { pub cell: Cell, pub c: Rect, pub b: Rect, pub e: Rect, pub ring_m1: Option<Rect> }

/// npn13G2 with geometry as the kit PCell (emitter windows at x = i * 1.85 um, collector above, base below,
/// emitters strapped on Metal2, p+ substrate ring 0.5 wide at 2.65 um from the first emitter).  The kit's LVS
/// extracts it as `npn13G2 we=0.07u le=0.9u Nx`: netlists must say `npn13G2 Nx=.. le=0.9u we=0.07u` (the ngspice
/// model's defaults are le=0.96u we=0.12u, and the LVS reader compares le/we).  Magic extraction needs
/// `verify::extract::fix_npn_*`.
pub fn npn13g2(p: &NpnParams) -> Result<Npn> {
    if p.nx == 0 || p.nx > 10 { bail!("npn13g2: Nx = {} (1..=10)", p.nx); }
    let nx = p.nx as i64;
    let xl = (nx - 1) * 1850;
    let mut c = Cell::new(&format!("npn13G2_nx{nx}"));
    let act_mask = ly::Layer { layer: 1, datatype: 20 };
    let emwind = ly::Layer { layer: 33, datatype: 0 };
    let trans = ly::Layer { layer: 26, datatype: 0 };
    for i in 0..nx {
        let dx = i * 1850;
        let sh = |pts: &[(i64, i64)]| pts.iter().map(|(x, y)| (x + dx, *y)).collect::<Vec<_>>();
        c.rect(ly::M1, Rect::new(-350, -785, 350, 770).shift(dx, 0));
        for x in [-300, 110] { for y in [-720, -310, 100, 510] { c.rect(ly::VIA1, Rect::new(x, y, x + 190, y + 190).shift(dx, 0)); } }
        c.rect(emwind, Rect::new(-35, -450, 35, 450).shift(dx, 0));
        c.rect(ly::HEATTRANS, Rect::new(-85, -500, 85, 500).shift(dx, 0));
        c.poly(act_mask, sh(&[(-235, -830), (-445, -620), (-925, -620), (-925, 980), (925, 980), (925, -620), (445, -620), (235, -830)]));
        c.poly(ly::NSD_BLOCK, sh(&[(-975, -2430), (-975, -900), (-555, -480), (-555, 690), (-305, 940), (305, 940), (555, 690), (555, -480), (975, -900), (975, -2430)]));
        c.rect(ly::ACTIV, Rect::new(-925, 980, 925, 1280).shift(dx, 0));
        c.rect(ly::CONT, Rect::new(-825, 1050, 825, 1210).shift(dx, 0));
        c.rect(ly::CONT, Rect::new(-760, -1220, 760, -1060).shift(dx, 0));
    }
    let cm = if nx == 1 { Rect::new(-925, 1010, 925, 1250) } else { Rect::new(-925, 1020, xl + 925, 1460) };
    let bm = Rect::new(-975, -1260, xl + 975, -1020);
    let em = Rect::new(-925, -785, xl + 925, 770);
    c.rect(ly::M1, cm);
    c.rect(ly::M1, bm);
    c.rect(ly::M2, em);
    // The DRC deck recognises the device by TRANS + TEXT "npn13G2" + the Metal2 emitter pin shape with TEXT "E",
    // so the pin shapes are part of the device, as in the PCell.
    c.rect(Metal::M1.pin(), cm);
    c.rect(Metal::M1.pin(), bm);
    c.rect(Metal::M2.pin(), Rect::new(-745, -785, xl + 745, 770));
    let tr = Rect::new(-2450, -2430, xl + 2450, 2880);
    c.rect(trans, tr);
    let ring = |c: &mut Cell, layer: ly::Layer, o: Rect, i: Rect| {
        c.rect(layer, Rect::new(o.x0, o.y0, o.x1, i.y0));
        c.rect(layer, Rect::new(o.x0, i.y1, o.x1, o.y1));
        c.rect(layer, Rect::new(o.x0, i.y0, i.x0, i.y1));
        c.rect(layer, Rect::new(i.x1, i.y0, o.x1, i.y1));
    };
    let ring_in = Rect::new(-2650, -2630, xl + 2650, 3080);
    let ring_out = Rect::new(-3150, -3130, xl + 3150, 3580);
    ring(&mut c, ly::ACTIV, ring_out, ring_in);
    ring(&mut c, ly::PSD, Rect::new(-3350, -3330, xl + 3350, 3780), tr);
    let mut ring_m1 = None;
    if p.tie_ring {
        let bot = Rect::new(ring_out.x0, ring_out.y0, ring_out.x1, ring_in.y0);
        let m = via::contacts(&mut c, bot, 100)?;
        let full = Rect::new(bot.x0, m.y0, bot.x1, m.y1);
        c.rect(ly::M1, full);
        ring_m1 = Some(full);
    }
    // device recognition texts of the DRC deck (TEXT 63/0): name in TRANS, "E" on the emitter pin
    c.label(ly::TEXT, 0, 2310, "npn13G2");
    c.label(ly::TEXT, 0, -7, "E");
    c.label(ly::TEXT, 0, 1130, "C");
    c.label(ly::TEXT, 0, -1140, "B");
    Ok(Npn { cell: c, c: cm, b: bm, e: em, ring_m1 })
}

#[cfg(test)]
mod tests {
    use super::*;
    /// The kit PCell nmos w=4u l=1u ng=2 (dumped with KLayout) has diffusion columns at x 70/1450/2830,
    /// gates 340-1340 and 1720-2720 from y -180 to 2180, six contacts per column, Activ 0..3060 x 0..2000.
    #[test]
    fn nmos_matches_kit_pcell_geometry() {
        let m = nmos(&MosParams { w: 4.0, l: 1.0, ng: 2, gate: GateContact::None, tap: false, ..Default::default() }).unwrap();
        assert_eq!(m.activ, Rect::new(0, 0, 3060, 2000));
        assert_eq!(m.gates, vec![Rect::new(340, -180, 1340, 2180), Rect::new(1720, -180, 2720, 2180)]);
        assert_eq!(m.s.iter().map(|r| r.x0).collect::<Vec<_>>(), vec![70, 2830]);
        assert_eq!(m.d.iter().map(|r| r.x0).collect::<Vec<_>>(), vec![1450]);
        assert_eq!(m.cell.shapes_on(ly::CONT).len(), 18);
        assert!(m.cell.shapes_on(ly::CONT).contains(&Rect::new(70, 1770, 230, 1930)));
    }
    /// Narrow finger: kit PCell w=0.15u l=0.13u ng=1 has Activ channel 0..870 x 75..225 and the gate 370..500.
    #[test]
    fn narrow_nmos_matches_kit_pcell_geometry() {
        let m = nmos(&MosParams { w: 0.15, l: 0.13, ng: 1, gate: GateContact::None, tap: false, ..Default::default() }).unwrap();
        assert_eq!(m.activ, Rect::new(0, 75, 870, 225));
        assert_eq!(m.gates, vec![Rect::new(370, -105, 500, 405)]);
    }
    #[test]
    fn off_grid_finger_is_refused() {
        assert!(nmos(&MosParams { w: 1.0, ng: 3, ..Default::default() }).is_err());
    }
    #[test]
    fn split_contacts_keep_the_device_and_cut_the_facing_length() {
        let p = MosParams { w: 24.0, ng: 2, ..Default::default() };
        let (a, b) = (nmos(&p).unwrap(), nmos_split_contacts(&p, 0.6).unwrap());
        // same device: Activ and gates unchanged
        assert_eq!(a.activ, b.activ);
        assert_eq!(a.gates, b.gates);
        // Metal1 of drain (top part) and source (bottom part) overlap in y over about 20 % of the finger
        let f = a.activ.h();
        for d in &b.d { assert!(d.y1 >= b.activ.y1 && d.y0 > b.activ.y0 + f / 3, "{d:?}"); }
        for s in &b.s { assert!(s.y0 <= b.activ.y0 && s.y1 < b.activ.y1 - f / 3, "{s:?}"); }
        let ov = b.s[0].y1 - b.d[0].y0;
        assert!(ov > 0 && ov < f * 3 / 10, "overlap {ov} of {f}");
        // fewer contacts than the plain device
        let n = |m: &Mos| m.cell.shapes_on(ly::CONT).len();
        assert!(n(&b) < n(&a));
        assert!(nmos_split_contacts(&p, 0.4).is_err());
    }
}
