//! Layout of the loop filter, generated from `LoopFilter` (the same struct as the netlist).
//!
//! Floor plan (y up): the resistor row in the middle (R3 segments left, mirrored so its cp end
//! sits next to R1's cp end; R1 right), C1 above (x1), C2 (cp) and C3 (tune) below. Resistor
//! chains are Metal1 straps between the heads; each net leaves through one Metal1-TopMetal1
//! via stack to the caps' TopMetal1 plates. All bottom plates (Metal5) are vss, joined by a
//! Metal5 strap beside the resistors that also lands on the ptap (the rppd substrate tie).

use super::LoopFilter;
use crate::layout::devices::{cmim, ptap, rppd, CmimParams, RppdParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{um, via, Cell, Metal, Rect};
use anyhow::{bail, Result};

pub const CELL: &str = "loop_filter";
pub const PORTS: [&str; 3] = ["cp", "tune", "vss"];

pub struct FilterLayout { pub cell: Cell, pub pins: Vec<LefPinSpec> }

const SEG_PITCH: i64 = 2500;
const STACK: i64 = 3000;
const CAP_GAP: i64 = 3000;
/// Largest MIM unit [um]: its Metal5 plate (unit + 2 x 0.6) must stay under 30 um (Slt.c.M5).
pub const MAX_UNIT_UM: f64 = 28.75; // between MIM units of one array
const ROUTE_GAP: i64 = 8000; // resistor heads to cap arrays

/// A cap array: `cols` x rows units of `w`, origin at lower left of the first MIM.
fn cap_array(c: &mut Cell, w: i64, units: u32, cols: u32, x0: i64, y0: i64) -> Result<(Rect, Rect)> {
    let unit = cmim(&CmimParams { w: w as f64 / 1000.0, l: w as f64 / 1000.0 })?;
    let p = w + CAP_GAP;
    let mut bb: Option<Rect> = None;
    for k in 0..units {
        let (i, j) = ((k % cols) as i64, (k / cols) as i64);
        c.add(&unit.cell, x0 + i * p, y0 + j * p);
        let r = Rect::new(x0 + i * p, y0 + j * p, x0 + i * p + w, y0 + j * p + w);
        bb = Some(bb.map_or(r, |b| b.union(&r)));
    }
    let bb = bb.unwrap();
    // One TopMetal1 plate over the array (the units' top plates joined; TopMetal1 has no
    // slit rule). The Metal5 bottom plates stay per unit (each under 30 um: Slt.c.M5) and
    // are joined by 5 um bridges across the gaps.
    let top = bb.grow(20);
    c.rect(Metal::TM1.draw(), top);
    let cols = cols as i64;
    let rows = ((units as i64) + cols - 1) / cols;
    let exists = |i: i64, j: i64| i >= 0 && i < cols && j >= 0 && j * cols + i < units as i64;
    for j in 0..rows { for i in 0..cols {
        if !exists(i, j) { continue; }
        let (ux, uy) = (x0 + i * p, y0 + j * p);
        let h = (w / 2) / 5 * 5; // mid-edge on the 5 nm grid
        if exists(i + 1, j) { c.rect(Metal::M5.draw(), Rect::new(ux + w, uy + h - BRIDGE / 2, ux + p, uy + h + BRIDGE / 2)); }
        if exists(i, j + 1) { c.rect(Metal::M5.draw(), Rect::new(ux + h - BRIDGE / 2, uy + w, ux + h + BRIDGE / 2, uy + p)); }
    } }
    Ok((top, bb.grow(600)))
}

const BRIDGE: i64 = 5000;

pub fn layout(f: &LoopFilter) -> Result<FilterLayout> {
    for u in [f.c1, f.c2, f.c3] { if u.w > MAX_UNIT_UM { bail!("filter layout: MIM unit {} um > {MAX_UNIT_UM} um", u.w); } }
    if f.r1.segments % 2 != 1 || f.r3.segments % 2 != 0 { bail!("filter layout: R1 needs an odd, R3 an even segment count"); }
    let mut c = Cell::new(CELL);
    // --- resistors: R3 segments at x = 0.., reversed (seg0 rightmost); R1 to the right.
    let r3 = rppd(&RppdParams { w: f.r3.w, l: f.r3.l })?;
    let r1 = rppd(&RppdParams { w: f.r1.w, l: f.r1.l })?;
    let n3 = f.r3.segments as i64;
    let n1 = f.r1.segments as i64;
    let x_r3 = |k: i64| (n3 - 1 - k) * SEG_PITCH;
    let x_r1 = |k: i64| n3 * SEG_PITCH + k * SEG_PITCH;
    // bottoms aligned at y = 0
    let mut r3a = vec![]; let mut r3b = vec![];
    for k in 0..n3 { c.add(&r3.cell, x_r3(k), 0); r3a.push(r3.a.shift(x_r3(k), 0)); r3b.push(r3.b.shift(x_r3(k), 0)); }
    let mut r1a = vec![]; let mut r1b = vec![];
    for k in 0..n1 { c.add(&r1.cell, x_r1(k), 0); r1a.push(r1.a.shift(x_r1(k), 0)); r1b.push(r1.b.shift(x_r1(k), 0)); }
    let strap = |c: &mut Cell, a: Rect, b: Rect| { c.rect(Metal::M1.draw(), a.union(&b)); };
    // R3 chain: seg0.a = cp; b-b, a-a alternating; last .a = tune.
    for k in 0..n3 - 1 { if k % 2 == 0 { strap(&mut c, r3b[k as usize], r3b[k as usize + 1]) } else { strap(&mut c, r3a[k as usize], r3a[k as usize + 1]) } }
    // R1 chain: seg0.a = cp; last .b = x1.
    for k in 0..n1 - 1 { if k % 2 == 0 { strap(&mut c, r1b[k as usize], r1b[k as usize + 1]) } else { strap(&mut c, r1a[k as usize], r1a[k as usize + 1]) } }
    // cp: join R3 seg0.a and R1 seg0.a.
    strap(&mut c, r3a[0], r1a[0]);

    let y_bot_heads = r1a[0].y0.min(r3a[0].y0);
    let y_top_heads = r1b[0].y1.max(r3b[0].y1);
    // --- via stacks M1 -> TM1 below (cp, tune) and above (x1) the heads.
    let sy0 = y_bot_heads - 2000 - STACK;
    let cp_x = r3a[0].x0; // under R3 seg0 .. R1 seg0
    let cp_stack = Rect::new(cp_x, sy0, cp_x + STACK, sy0 + STACK);
    let tn = r3a[(n3 - 1) as usize];
    let tune_stack = Rect::new(tn.x1 - STACK, sy0, tn.x1, sy0 + STACK);
    if tune_stack.x1 + 1640 > cp_stack.x0 { bail!("filter layout: cp and tune stacks collide"); }
    let x1e = r1b[(n1 - 1) as usize];
    let x1_stack = Rect::new(x1e.x0, y_top_heads + 2000, x1e.x0 + STACK, y_top_heads + 2000 + STACK);
    for s in [cp_stack, tune_stack, x1_stack] { via::via_stack(&mut c, Metal::M1, Metal::TM1, s)?; }
    // Metal1 risers from the heads to the stacks.
    c.rect(Metal::M1.draw(), Rect::new(r3a[0].x0, cp_stack.y1 - 10, r3a[0].x1, r3a[0].y0 + 10));
    c.rect(Metal::M1.draw(), Rect::new(tn.x0, tune_stack.y1 - 10, tn.x1, tn.y0 + 10));
    c.rect(Metal::M1.draw(), Rect::new(x1e.x0, x1e.y1 - 10, x1e.x1, x1_stack.y0 + 10));

    // --- substrate tie right of R1 and the vss Metal5 strap over it.
    let rx = x_r1(n1 - 1) + um(f.r1.w) + 5000;
    let tap = ptap(Rect::new(rx, 0, rx + 1000, um(f.r1.l)))?;
    c.add(&tap.cell, 0, 0);
    let ymid = um(f.r1.l) / 2;
    let vss_stack = Rect::new(rx, ymid - STACK / 2, rx + STACK, ymid + STACK / 2);
    via::via_stack(&mut c, Metal::M1, Metal::M5, vss_stack)?;

    // --- caps. C1 above: columns so the array is about square.
    let w1 = um(f.c1.w);
    let cols1 = (f.c1.units as f64).sqrt().ceil() as u32;
    let c1_y0 = x1_stack.y1 + ROUTE_GAP;
    let (c1_top, c1_bot) = cap_array(&mut c, w1, f.c1.units, cols1, 0, c1_y0)?;
    // x1 TopMetal1 riser into C1's plate.
    c.rect(Metal::TM1.draw(), Rect::new(x1_stack.x0, x1_stack.y0, x1_stack.x1, c1_top.y0 + 2000));
    // C2 (cp) below-right, C3 (tune) below-left.
    let w2 = um(f.c2.w);
    let w3 = um(f.c3.w);
    let cols2 = (f.c2.units as f64).sqrt().ceil() as u32;
    let rows2 = (f.c2.units + cols2 - 1) / cols2;
    let cols3 = (f.c3.units as f64).sqrt().ceil() as u32;
    let rows3 = (f.c3.units + cols3 - 1) / cols3;
    let low_top = cp_stack.y0 - ROUTE_GAP;
    let c2_x0 = cp_stack.x0;
    let c2_y0 = low_top - (rows2 as i64) * (w2 + CAP_GAP) + CAP_GAP;
    let (c2_top, c2_bot) = cap_array(&mut c, w2, f.c2.units, cols2, c2_x0, c2_y0)?;
    let c3_x1 = tune_stack.x1;
    let c3_w = (cols3 as i64) * (w3 + CAP_GAP) - CAP_GAP;
    let c3_y0 = low_top - (rows3 as i64) * (w3 + CAP_GAP) + CAP_GAP;
    let (c3_top, c3_bot) = cap_array(&mut c, w3, f.c3.units, cols3, c3_x1 - c3_w, c3_y0)?;
    if c3_top.x1 + 1640 > c2_top.x0 { bail!("filter layout: C2 and C3 plates too close"); }
    // cp and tune TopMetal1 drops into their plates.
    c.rect(Metal::TM1.draw(), Rect::new(cp_stack.x0, c2_top.y1 - 2000, cp_stack.x1, cp_stack.y1));
    c.rect(Metal::TM1.draw(), Rect::new(tune_stack.x0, c3_top.y1 - 2000, tune_stack.x1, tune_stack.y1));
    // Bottom plates joined: a Metal5 bridge from C3's bottom-right unit to C2's bottom-left unit, and a
    // Metal5 strap from C2 up to C1 through the vss stack.
    let yb = c2_bot.y0 + 600 + (w2 / 2) / 5 * 5; // bottom rows are full in both arrays
    c.rect(Metal::M5.draw(), Rect::new(c3_bot.x1 - 1000, yb - BRIDGE / 2, c2_bot.x0 + 1000, yb + BRIDGE / 2));
    let low = c2_bot;
    let strap_x = Rect::new(vss_stack.x0, low.y1 - 1000, vss_stack.x1, c1_bot.y0 + 1000);
    if strap_x.x1 > low.x1 || strap_x.x1 > c1_bot.x1 { bail!("filter layout: vss strap outside the plates"); }
    c.rect(Metal::M5.draw(), strap_x);

    // Pins.
    let cp_pin = Rect::new(cp_stack.x0, cp_stack.y0 - 2000, cp_stack.x1, cp_stack.y0);
    let tune_pin = Rect::new(tune_stack.x0, tune_stack.y0 - 2000, tune_stack.x1, tune_stack.y0);
    let vss_pin = Rect::new(strap_x.x0, ymid + STACK, strap_x.x1, ymid + STACK + 2000);
    c.pin(Metal::TM1, cp_pin, "cp");
    c.pin(Metal::TM1, tune_pin, "tune");
    c.pin(Metal::M5, vss_pin, "vss");
    c.boundary();
    let pins = vec![
        LefPinSpec { net: "cp".into(), metal: Metal::TM1, rect: cp_pin, dir: Direction::Inout },
        LefPinSpec { net: "tune".into(), metal: Metal::TM1, rect: tune_pin, dir: Direction::Output },
        LefPinSpec { net: "vss".into(), metal: Metal::M5, rect: vss_pin, dir: Direction::Inout },
    ];
    Ok(FilterLayout { cell: c, pins })
}
