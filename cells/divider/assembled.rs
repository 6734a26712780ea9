//! The assembled divider: the CML chain (`layout::layout`), the CML-to-CMOS interface
//! (`interface_layout`) and the counter row (`counter_layout`) placed in one top cell `divider`
//! and routed.  The netlist (LVS reference) is the three simulated subcircuits and
//!
//! ```text
//! .subckt divider vdd vddl gnd cp cn ib1..ibk vcm rst_n odd p1..p10 out
//! Xcml vdd gnd cp cn ib1..ibk o<k>p o<k>n vcm divider_cml
//! Xif  o<k>p o<k>n vddl gnd cin cml2cmos
//! Xcnt cin rst_n odd p1..p10 out vddl gnd div_counter
//! ```
//!
//! (the 1.2 V domain's vss and the CML gnd are one net: the same substrate).  Floorplan: the
//! chain at the bottom, the counter row and the interface side by side above it.  Each
//! connection is a Metal5 vertical from one pin, a Metal4 jog and a Metal5 vertical into the other
//! pin (Via4 at the corners), each jog on its own y: in the gap between the chain and the row for
//! the chain's outputs and the chain's gnd, above the row for cin and the 1.2 V supplies.  The
//! counter's rails are extended left of the row for the supply landings.

use super::{counter, counter::Interface, counter_layout, interface_layout, layout, Divider};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{via, Cell, Metal, Rect};
use anyhow::{anyhow, bail, Result};

pub const CELL: &str = "divider";

/// Top-level ports.
pub fn ports(div: &Divider) -> Vec<String> {
    let mut v: Vec<String> = ["vdd", "vddl", "gnd", "cp", "cn"].iter().map(|s| s.to_string()).collect();
    for n in 1..=div.k { v.push(format!("ib{n}")); }
    v.push("vcm".into());
    v.extend(["rst_n", "odd"].iter().map(|s| s.to_string()));
    for i in 1..=10 { v.push(format!("p{i}")); }
    v.push("out".into());
    v
}

/// The combined netlist: chain (with its stage subcircuits), interface, counter and the top.
pub fn netlist(div: &Divider) -> String {
    let k = div.k;
    let ib: Vec<String> = (1..=k).map(|n| format!("ib{n}")).collect();
    let ps: Vec<String> = (1..=10).map(|i| format!("p{i}")).collect();
    let mut s = layout::chain_subckt(div);
    s += &Interface::default().subckt();
    s += &counter::counter_subckt();
    s += &format!(".subckt {CELL} {}\n", ports(div).join(" "));
    s += &format!("Xcml vdd gnd cp cn {} o{k}p o{k}n vcm {}\n", ib.join(" "), layout::CELL);
    s += &format!("Xif o{k}p o{k}n vddl gnd cin {}\n", interface_layout::CELL);
    s += &format!("Xcnt cin rst_n odd {} out vddl gnd {}\n", ps.join(" "), counter_layout::CELL);
    s += ".ends\n";
    s
}

/// Copy `src` into `dst` at (dx, dy) with its labels renamed by `ren`; its kit-cell (ghost)
/// instances are kept as instances.
fn place(dst: &mut Cell, src: &Cell, dx: i64, dy: i64, ren: &[(&str, &str)]) {
    let mut own = src.clone();
    own.insts.clear();
    let mut f = own.flatten();
    for l in f.labels.iter_mut() { if let Some((_, b)) = ren.iter().find(|(a, _)| *a == l.text) { l.text = b.to_string(); } }
    dst.add(&f, dx, dy);
    for i in &src.insts { dst.inst(&i.cell, i.dx + dx, i.dy + dy, i.orient); }
}

/// Metal5 up/down from `a` (on metal `ma`) at x `xa` to `yj`, a Metal4 jog to `xb`, Metal5 to `b`
/// (metal `mb`) at `xb`.  `w`: wire width.
fn route(c: &mut Cell, a: Rect, ma: Metal, xa: i64, b: Rect, mb: Metal, xb: i64, yj: i64, w: i64) -> Result<()> {
    let land = |c: &mut Cell, r: Rect, m: Metal, x: i64| -> Result<Rect> {
        let s = Rect::new(x - w / 2, r.y0, x + w / 2, r.y1);
        if s.x0 < r.x0 || s.x1 > r.x1 { bail!("landing {s:?} outside the pin {r:?}"); }
        if m < Metal::M5 { via::via_stack(c, m, Metal::M5, s)?; } else { c.rect(Metal::M5.draw(), s); }
        Ok(s)
    };
    let sa = land(c, a, ma, xa)?;
    let sb = land(c, b, mb, xb)?;
    let jog = Rect::new(xa.min(xb) - w / 2, yj - w / 2, xa.max(xb) + w / 2, yj + w / 2);
    c.rect(Metal::M4.draw(), jog);
    for (s, x) in [(sa, xa), (sb, xb)] {
        let (y0, y1) = (s.cy().min(yj - w / 2), s.cy().max(yj + w / 2));
        c.rect(Metal::M5.draw(), Rect::new(x - w / 2, y0, x + w / 2, y1));
        via::via_stack(c, Metal::M4, Metal::M5, Rect::new(x - w / 2, yj - w / 2, x + w / 2, yj + w / 2))?;
    }
    Ok(())
}

pub struct Assembled { pub cell: Cell, pub pins: Vec<LefPinSpec> }

pub fn layout(div: &Divider) -> Result<Assembled> { layout_with(div, false) }

/// `open_cin`: planted fault, the interface output is not routed to the counter's clock input.
pub fn layout_with(div: &Divider, open_cin: bool) -> Result<Assembled> {
    let k = div.k;
    let chain = layout::layout(div)?;
    let ifc = interface_layout::layout(&Interface::default())?;
    let cnt = counter_layout::layout()?;
    let cb = chain.cell.bbox().unwrap();
    let ib = ifc.cell.bbox().unwrap();
    let kb = cnt.cell.bbox().unwrap();
    let mut c = Cell::new(CELL);
    place(&mut c, &chain.cell, 0, 0, &[]);
    // the row: counter at the chain's left edge, interface right of it; both 24 um above the chain
    let y_row = cb.y1 + 24_000;
    let (kx, ky) = (cb.x0 + 6_000 - kb.x0, y_row - kb.y0);
    let (ix, iy) = (kx + kb.x1 + 8_000 - ib.x0, y_row - ib.y0);
    place(&mut c, &ifc.cell, ix, iy, &[("ip", &format!("o{k}p")), ("in", &format!("o{k}n")), ("out", "cin"), ("vdd", "vddl"), ("vss", "gnd")]);
    place(&mut c, &cnt.cell, kx, ky, &[("vdd", "vddl"), ("vss", "gnd")]);
    let pin = |v: &[LefPinSpec], n: &str, dx: i64, dy: i64| -> Result<(Rect, Metal)> {
        v.iter().find(|p| p.net == n).map(|p| (p.rect.shift(dx, dy), p.metal)).ok_or_else(|| anyhow!("no pin {n}"))
    };
    // counter rails extended left of the row, landings for vddl and gnd
    let (kv, _) = pin(&cnt.pins, "vdd", kx, ky)?;
    let (ks, _) = pin(&cnt.pins, "vss", kx, ky)?;
    let ext_v = Rect::new(kv.x0 - 5_000, kv.y0, kv.x1, kv.y1);
    let ext_s = Rect::new(ks.x0 - 5_000, ks.y0, ks.x1, ks.y1);
    c.rect(Metal::M1.draw(), ext_v);
    c.rect(Metal::M1.draw(), ext_s);
    let top = (y_row + kb.h()).max(y_row + ib.h());
    // chain outputs -> interface inputs (jogs in the gap), chain gnd -> counter vss
    let (op, opm) = pin(&chain.pins, &format!("o{k}p"), 0, 0)?;
    let (on, onm) = pin(&chain.pins, &format!("o{k}n"), 0, 0)?;
    let (ip, ipm) = pin(&ifc.pins, "ip", ix, iy)?;
    let (inn, inm) = pin(&ifc.pins, "in", ix, iy)?;
    let (cg, cgm) = pin(&chain.pins, "gnd", 0, 0)?;
    let g0 = cb.y1 + 4_000;
    route(&mut c, op, opm, op.x1 - 250, ip, ipm, ip.cx(), g0, 500)?;
    route(&mut c, on, onm, on.x1 - 250, inn, inm, inn.cx() + 1_000, g0 + 3_000, 500)?;
    route(&mut c, cg, cgm, cg.x0 + 600, ext_s, Metal::M1, ext_s.x0 + 3_000, g0 + 6_000, 1_000)?;
    // above the row: interface out -> counter cin, interface vdd/vss -> counter rails
    let (io, iom) = pin(&ifc.pins, "out", ix, iy)?;
    let (kc, kcm) = pin(&cnt.pins, "cin", kx, ky)?;
    let (iv, ivm) = pin(&ifc.pins, "vdd", ix, iy)?;
    let (is, ism) = pin(&ifc.pins, "vss", ix, iy)?;
    let t0 = top + 4_000;
    if !open_cin { route(&mut c, io, iom, io.cx(), kc, kcm, kc.cx(), t0, 500)?; }
    route(&mut c, iv, ivm, iv.x0 + 300, ext_v, Metal::M1, ext_v.x0 + 3_500, t0 + 3_000, 500)?;
    route(&mut c, is, ism, is.x1 - 300, ext_s, Metal::M1, ext_s.x0 + 600, t0 + 6_000, 500)?;
    // top pins: the chain's (but its outputs), the counter's (but cin), vddl on the counter rail
    let mut pins = vec![];
    for p in &chain.pins { if p.net != format!("o{k}p") && p.net != format!("o{k}n") { pins.push(p.clone()); } }
    for p in &cnt.pins {
        if p.net == "cin" || p.net == "vss" { continue; }
        let mut q = p.clone();
        q.rect = q.rect.shift(kx, ky);
        if q.net == "vdd" { q.net = "vddl".into(); q.dir = Direction::Inout; }
        pins.push(q);
    }
    c.boundary();
    Ok(Assembled { cell: c, pins })
}

/// Views into `dir`: our GDS, the merged copy, the combined CDL; returns (merged gds, cdl).
pub fn write_views(div: &Divider, a: &Assembled, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let ours = dir.join(format!("{CELL}_ghost.gds"));
    a.cell.write_gds(&ours)?;
    let merged = dir.join(format!("{CELL}.gds"));
    crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
    let sp = netlist(div);
    std::fs::write(dir.join(format!("{CELL}.spice")), &sp)?;
    let cdl = dir.join(format!("{CELL}.cdl"));
    let kit = crate::layout::kit_stdcell_cdl();
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&sp, &[kit.as_path()]))?;
    crate::layout::lef::write_lef(&a.cell, &a.pins, &dir.join(format!("{CELL}.lef")))?;
    Ok((merged, cdl))
}

/// DRC (full deck, no density) and LVS (deep: the kit cells as subcircuits, ours flattened) of the assembled divider.
pub fn signoff(div: &Divider) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let a = layout(div)?;
    let dir = crate::sim::build_root().join("divider/assembled");
    let (gds, cdl) = write_views(div, &a, &dir.join("views"))?;
    let bb = a.cell.bbox().unwrap();
    println!("  divider assembled: {:.1} x {:.1} um = {:.4} mm2 (bounding box)", bb.w() as f64 / 1e3, bb.h() as f64 / 1e3, bb.area() as f64 * 1e-12);
    let (drc, lvs) = std::thread::scope(|s| {
        let x = s.spawn(|| crate::verify::drc::run_drc(&gds, &dir.join("drc")));
        let y = s.spawn(|| crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true));
        (x.join().expect("drc thread"), y.join().expect("lvs thread"))
    });
    let (drc, lvs) = (drc?, lvs?);
    println!("  divider assembled: {}", drc.summary());
    println!("  divider assembled: LVS {:?} ({:.1} s)", lvs.outcome, lvs.seconds);
    println!("  divider assembled: {:.1} s", t0.elapsed().as_secs_f64());
    Ok(drc.clean() && lvs.outcome.is_match())
}

/// Planted fault: the assembled divider without the interface-to-counter route (cin open); the
/// deep LVS against the combined CDL must report a mismatch.
pub fn fault_open_cin(div: &Divider) -> Result<crate::verify::faults::FaultResult> {
    let a = layout_with(div, true)?;
    let dir = crate::sim::build_root().join("divider/assembled_fault_open_cin");
    let (gds, cdl) = write_views(div, &a, &dir.join("views"))?;
    let r = crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true)?;
    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &r.outcome { bail!("LVS tool failure on the open-cin fault: {w}"); }
    Ok(crate::verify::faults::FaultResult { name: "assembled_open_cin".into(), checker: crate::verify::faults::Checker::Lvs,
        caught: matches!(r.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_)), detail: format!("{:?}", r.outcome) })
}

