//! Layout of the loop filter, generated from `LoopFilter` (the same struct as the netlist).
//!
//! Compact floor plan (y up), built around the plate area (drawn as below, then mirrored in x: the
//! side column and the pins end up at the left, next to the VCO in the top level):
//!
//! ```text
//!   +---------------------------+ +-------+---+
//!   |  C1 (x1): cols x rows     | |  C2   |C3 |   C2 (cp) and C3 (tune): long MIM units in a
//!   |  square MIM units up to   | |  (cp) |(t)|   side column, as tall as the space above the
//!   |  the kit's 5625 um2       | |       |   |   resistors allows
//!   |  (MIM.g), 1 um apart      | |       |   |
//!   |                           |=+x1     |   |   x1: TopMetal1 strap from R1's top end into C1
//!   |                           | |R1  R3 | v |   R1 (reversed) | R3, straight rppd segments;
//!   +---------------------------+ +cp-----+tn-+   v = vss strap on Metal5 + ptap
//!                                   pins on the bottom edge: cp, tune (TopMetal1), vss (Metal5)
//! ```
//!
//! Every bottom plate is vss: the units' Metal5 plates overlap within an array and one Metal5 bridge
//! joins C1's plate to the side column's; the Metal5 slit rule (Slt.c.M5) does not look at Metal5
//! under MIM (the deck's `Metal5.not(MIM)`), and the strips between units are narrow.  One TopMetal1
//! plate per net over its units (Slt.c.TM1 also skips TopMetal1 over MIM).  The cp and tune risers
//! (TopMetal1) run over their own resistors only: cp over R1/R3's cp ends, tune over R3's tune end;
//! R1's x1 end leaves at the top-left corner, away from both.
//!
//! `side_cap_len_um` gives the length the side column offers the C2/C3 units; the filter's `Default`
//! sizes those units from it, so the netlist and this layout use the same numbers.

use super::{Capacitor, LoopFilter, Resistor};
use crate::layout::devices::{cmim, ptap, rppd, CmimParams, RppdParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{um, via, Cell, Metal, Rect};
use anyhow::{bail, Result};

pub const CELL: &str = "loop_filter";
pub const PORTS: [&str; 3] = ["cp", "tune", "vss"];

pub struct FilterLayout { pub cell: Cell, pub pins: Vec<LefPinSpec> }

const SEG_PITCH: i64 = 2500;
const STACK: i64 = 3000;
/// MIM to MIM inside one net's array (MIM.b 0.6 um; the Metal5 plates, 0.6 um beyond, overlap).
pub const UNIT_GAP_UM: f64 = 1.0;
const UNIT_GAP: i64 = 1000;
/// Between two nets' arrays or TopMetal1 shapes: TM1.b 1.64 um, MIM.e 0.6 um.
const NET_GAP: i64 = 2500;
/// Resistor heads to the via stacks.
const HEAD_CLEAR: i64 = 2000;
/// The rppd cell's head Metal1 reaches 430 nm beyond the body.
const HEAD: i64 = 430;
/// Largest MIM unit area [um2] (MIM.g: 5625 um2 per device).
pub const MAX_UNIT_AREA_UM2: f64 = 5625.0;

fn snap(x: i64) -> i64 { x.div_euclid(5) * 5 }

/// C1 array: (columns, rows, height [nm]).
fn c1_grid(c1: &Capacitor) -> (i64, i64, i64) {
    let cols = (c1.units as f64).sqrt().ceil() as i64;
    let rows = (c1.units as i64 + cols - 1) / cols;
    (cols, rows, rows * um(c1.l) + (rows - 1) * UNIT_GAP)
}

/// y of the resistors' instance origin, of the x1 stack and of the side caps' bottom [nm].
fn rows_y(r1: &Resistor, r3: &Resistor) -> (i64, Rect, i64) {
    let ry = STACK + HEAD_CLEAR + HEAD;
    let top = ry + um(r1.l.max(r3.l)) + HEAD;
    let x1 = Rect::new(0, top + HEAD_CLEAR, STACK, top + HEAD_CLEAR + STACK);
    (ry, x1, x1.y1 + NET_GAP)
}

/// Length [um] the side column offers C2's and C3's units (their units stacked in y, `UNIT_GAP_UM`
/// apart): from above the resistors to the top of C1's array.
pub fn side_cap_len_um(r1: &Resistor, r3: &Resistor, c1: &Capacitor) -> f64 {
    let (_, _, h) = c1_grid(c1);
    let (_, _, yc) = rows_y(r1, r3);
    (h - yc) as f64 / 1000.0
}

/// A column of `units` MIM units (w x l) stacked in y from (x0, y0); returns their bounding box.
fn cap_column(c: &mut Cell, cap: &Capacitor, x0: i64, y0: i64) -> Result<Rect> {
    let unit = cmim(&CmimParams { w: cap.w, l: cap.l })?;
    let (w, l) = (um(cap.w), um(cap.l));
    for k in 0..cap.units as i64 { c.add(&unit.cell, x0, y0 + k * (l + UNIT_GAP)); }
    Ok(Rect::new(x0, y0, x0 + w, y0 + cap.units as i64 * (l + UNIT_GAP) - UNIT_GAP))
}

pub fn layout(f: &LoopFilter) -> Result<FilterLayout> {
    for u in [f.c1, f.c2, f.c3] {
        if u.w * u.l > MAX_UNIT_AREA_UM2 { bail!("filter layout: MIM unit {} x {} um over {MAX_UNIT_AREA_UM2} um2 (MIM.g)", u.w, u.l); }
    }
    if f.r1.segments % 2 != 1 || f.r3.segments % 2 != 0 { bail!("filter layout: R1 needs an odd, R3 an even segment count"); }
    let mut c = Cell::new(CELL);

    // --- C1: square-ish array at the origin, one TopMetal1 plate (x1), Metal5 plates overlapping.
    let (cols1, _rows1, h1) = c1_grid(&f.c1);
    let (w1, l1) = (um(f.c1.w), um(f.c1.l));
    let unit1 = cmim(&CmimParams { w: f.c1.w, l: f.c1.l })?;
    let mut c1_bb: Option<Rect> = None;
    for k in 0..f.c1.units as i64 {
        let (i, j) = (k % cols1, k / cols1);
        let (x, y) = (i * (w1 + UNIT_GAP), j * (l1 + UNIT_GAP));
        c.add(&unit1.cell, x, y);
        let r = Rect::new(x, y, x + w1, y + l1);
        c1_bb = Some(c1_bb.map_or(r, |b| b.union(&r)));
    }
    let c1_bb = c1_bb.unwrap();
    if c1_bb.h() != h1 { bail!("filter layout: C1 array height {} != {h1}", c1_bb.h()); }
    let c1_top = c1_bb.grow(20);
    c.rect(Metal::TM1.draw(), c1_top);
    c.rect(Metal::M5.draw(), c1_bb.grow(600));

    // --- side column at cx: resistors at the bottom, C2 | C3 above them.
    let cx = c1_bb.x1 + NET_GAP;
    let (ry, x1_rel, yc) = rows_y(&f.r1, &f.r3);
    let r1 = rppd(&RppdParams { w: f.r1.w, l: f.r1.l })?;
    let r3 = rppd(&RppdParams { w: f.r3.w, l: f.r3.l })?;
    let (n1, n3) = (f.r1.segments as i64, f.r3.segments as i64);
    // R1 reversed (seg0 rightmost, its last segment at the column's left edge), R3 to its right.
    let x_r1 = |k: i64| cx + (n1 - 1 - k) * SEG_PITCH;
    let x_r3 = |k: i64| cx + (n1 + k) * SEG_PITCH;
    let (mut r1a, mut r1b, mut r3a, mut r3b) = (vec![], vec![], vec![], vec![]);
    for k in 0..n1 { c.add(&r1.cell, x_r1(k), ry); r1a.push(r1.a.shift(x_r1(k), ry)); r1b.push(r1.b.shift(x_r1(k), ry)); }
    for k in 0..n3 { c.add(&r3.cell, x_r3(k), ry); r3a.push(r3.a.shift(x_r3(k), ry)); r3b.push(r3.b.shift(x_r3(k), ry)); }
    let strap = |c: &mut Cell, a: Rect, b: Rect| { c.rect(Metal::M1.draw(), a.union(&b)); };
    // chains: seg0.a = cp; b-b, a-a alternating; R1's last .b = x1 (odd count), R3's last .a = tune (even)
    for k in 0..(n1 - 1) as usize { if k % 2 == 0 { strap(&mut c, r1b[k], r1b[k + 1]) } else { strap(&mut c, r1a[k], r1a[k + 1]) } }
    for k in 0..(n3 - 1) as usize { if k % 2 == 0 { strap(&mut c, r3b[k], r3b[k + 1]) } else { strap(&mut c, r3a[k], r3a[k + 1]) } }
    strap(&mut c, r1a[0], r3a[0]);

    // side caps: C2 (cp) from cx, C3 (tune) right of it, both from yc up
    let side = (h1 - yc) as f64 / 1000.0;
    for (n, cap) in [("C2", &f.c2), ("C3", &f.c3)] {
        let need = cap.units as f64 * cap.l + (cap.units as f64 - 1.0) * UNIT_GAP_UM;
        if need > side + 1e-6 { bail!("filter layout: {n} column {need:.3} um taller than the side's {side:.3} um"); }
    }
    let c2_bb = cap_column(&mut c, &f.c2, cx, yc)?;
    let c3_x0 = c2_bb.x1 + NET_GAP;
    let c3_bb = cap_column(&mut c, &f.c3, c3_x0, yc)?;
    let (c2_top, c3_top) = (c2_bb.grow(20), c3_bb.grow(20));
    c.rect(Metal::TM1.draw(), c2_top);
    c.rect(Metal::TM1.draw(), c3_top);
    let side_m5 = c2_bb.union(&c3_bb).grow(600);
    c.rect(Metal::M5.draw(), side_m5);
    // Metal5 bridge C1 -> side column (both vss)
    c.rect(Metal::M5.draw(), Rect::new(c1_bb.x1, side_m5.y0, cx, side_m5.y1.min(c1_bb.y1)));

    // --- via stacks: cp (under R1 seg0 .. R3 seg0), tune (under C3's left edge), x1 (over R1's last)
    let cp_stack = Rect::new(r1a[0].x0 - 20, 0, r1a[0].x0 - 20 + STACK, STACK);
    let tune_stack = Rect::new(c3_x0, 0, c3_x0 + STACK, STACK);
    let x1e = r1b[(n1 - 1) as usize];
    let x1_stack = x1_rel.shift(x1e.x0 - 20, 0);
    if cp_stack.x1 > c2_top.x1 { bail!("filter layout: the cp riser ({}) does not land on C2 (to {})", cp_stack.x1, c2_top.x1); }
    if tune_stack.x0 < c2_top.x1 + 1640 || tune_stack.x0 < cp_stack.x1 + 1640 { bail!("filter layout: tune riser too close to cp"); }
    if tune_stack.x1 > c3_top.x1 { bail!("filter layout: C3 narrower ({} nm) than the tune riser", c3_top.w()); }
    if x1_stack.x1 + 1640 > cp_stack.x0 { bail!("filter layout: x1 stack too close to the cp riser"); }
    for s in [cp_stack, tune_stack, x1_stack] { via::via_stack(&mut c, Metal::M1, Metal::TM1, s)?; }
    let tn = r3a[(n3 - 1) as usize];
    // Metal1 from the heads to the stacks
    c.rect(Metal::M1.draw(), Rect::new(r1a[0].x0, cp_stack.y1 - 10, r1a[0].x1, r1a[0].y0 + 10));
    c.rect(Metal::M1.draw(), Rect::new(tn.x0, tune_stack.y1 - 10, tn.x1, tn.y0 + 10));
    c.rect(Metal::M1.draw(), Rect::new(tn.x0, tune_stack.y1 - 500, tune_stack.x1, tune_stack.y1));
    c.rect(Metal::M1.draw(), Rect::new(x1e.x0, x1e.y1 - 10, x1e.x1, x1_stack.y0 + 10));
    // TopMetal1 risers into the plates, the x1 strap left into C1's plate
    c.rect(Metal::TM1.draw(), Rect::new(cp_stack.x0, cp_stack.y0, cp_stack.x1, c2_top.y0 + 2000));
    c.rect(Metal::TM1.draw(), Rect::new(tune_stack.x0, tune_stack.y0, tune_stack.x1, c3_top.y0 + 2000));
    c.rect(Metal::TM1.draw(), Rect::new(c1_top.x1 - 2000, x1_stack.y0, x1_stack.x1, x1_stack.y1));

    // --- substrate tie and vss: a Metal5 strap right of the tune riser, from the bottom edge up into
    // the side column's bottom plate, on a Metal1-Metal5 stack over a ptap beside R3
    let vx = tune_stack.x1 + NET_GAP;
    let ymid = ry + um(f.r3.l) / 2;
    let tap = ptap(Rect::new(vx + 1000, ry, vx + 2000, ry + um(f.r3.l)))?;
    c.add(&tap.cell, 0, 0);
    let vss_stack = Rect::new(vx, snap(ymid - STACK / 2), vx + STACK, snap(ymid - STACK / 2) + STACK);
    via::via_stack(&mut c, Metal::M1, Metal::M5, vss_stack)?;
    let vss_strap = Rect::new(vx, 0, vx + STACK, side_m5.y0 + 1000);
    c.rect(Metal::M5.draw(), vss_strap);

    // Mirrored in x (about the bounding box's centre): the side column with the pins at the left,
    // C1 at the right, so that in the top level (blocks right of the VCO) tune leaves next to the VCO.
    let bb = c.bbox().unwrap();
    let ax = bb.x0 + bb.x1;
    let mut c = mirror_x(c, ax);
    let m = |r: Rect| Rect::new(ax - r.x1, r.y0, ax - r.x0, r.y1);
    // Pins on the bottom edge.
    let cp_pin = m(Rect::new(cp_stack.x0, 0, cp_stack.x1, 1000));
    let tune_pin = m(Rect::new(tune_stack.x0, 0, tune_stack.x1, 1000));
    let vss_pin = m(Rect::new(vss_strap.x0, 0, vss_strap.x1, 1000));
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

/// `c` mirrored about x = ax / 2 (x -> ax - x).  Instances keep R0 and move to the mirrored place of
/// their bounding box: every cell placed here (rppd, cmim, ptap) is symmetric in x as far as its
/// outline layers go.
fn mirror_x(c: Cell, ax: i64) -> Cell {
    let mut o = Cell::new(&c.name);
    let m = |r: Rect| Rect::new(ax - r.x1, r.y0, ax - r.x0, r.y1);
    for s in &c.shapes { o.rect(s.layer, m(s.rect)); }
    for p in &c.polys { o.polys.push(crate::layout::Poly { layer: p.layer, pts: p.pts.iter().rev().map(|(x, y)| (ax - x, *y)).collect() }); }
    for l in &c.labels { o.label(l.layer, ax - l.x, l.y, &l.text); }
    for i in &c.insts {
        assert!(i.orient == crate::layout::Orient::R0, "mirror_x: instance of {} not R0", i.cell.name);
        let b = i.cell.bbox().unwrap();
        o.insts.push(crate::layout::Inst { cell: i.cell.clone(), dx: ax - i.dx - (b.x0 + b.x1), dy: i.dy, orient: i.orient });
    }
    o
}

/// The slit rule is live (a `lobench faults` group): the merged Metal5 bottom plates pass Slt.c.M5
/// because the deck skips Metal5 under MIM; a 40 x 40 um Metal5 plate without MIM added beside the
/// filter, in a flattened copy, must be flagged by the same DRC deck (Slt.c.M5 and nothing else).
/// Returns (caught, the rules the DRC reported).
pub fn fault_plate_without_mim() -> anyhow::Result<(bool, String)> {
    let l = layout(&LoopFilter::default())?;
    let mut c = l.cell.flatten();
    let bb = c.bbox().ok_or_else(|| anyhow::anyhow!("empty filter layout"))?;
    c.rect(Metal::M5.draw(), Rect::new(bb.x0, bb.y0 - 60_000, bb.x0 + 40_000, bb.y0 - 20_000));
    let dir = crate::sim::build_root().join("filter/fault_slit");
    std::fs::create_dir_all(&dir)?;
    let gds = dir.join("loop_filter.gds");
    c.write_gds(&gds)?;
    let d = crate::verify::drc::run_drc(&gds, &dir.join("drc"))?;
    let rules: Vec<String> = d.counts.keys().cloned().collect();
    Ok((rules == ["Slt.c.M5"], d.summary()))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn compact_filter_is_near_its_plate_area() {
        let f = LoopFilter::default();
        let l = layout(&f).unwrap();
        let bb = l.cell.bbox().unwrap();
        let plate = [f.c1, f.c2, f.c3].iter().map(|c| c.units as f64 * c.w * c.l).sum::<f64>();
        let a = bb.area() as f64 * 1e-6;
        println!("filter bbox {:.1} x {:.1} um = {:.0} um2, plates {plate:.0} um2 ({:.0} %)", bb.w() as f64 / 1e3, bb.h() as f64 / 1e3, a, 100.0 * plate / a);
        // the plates fill at least 85 % of the bounding box (the 100-unit 28.7 um array filled 55 %)
        assert!(plate / a > 0.85, "{plate} / {a}");
        for u in [f.c1, f.c2, f.c3] { assert!(u.w * u.l <= MAX_UNIT_AREA_UM2); }
    }
    #[test]
    fn side_caps_that_do_not_fit_are_refused() {
        let mut f = LoopFilter::default();
        f.c2.l += 1.0;
        let e = layout(&f).err().expect("C2 one um too long must be refused").to_string();
        assert!(e.contains("taller than the side"), "{e}");
    }
}
