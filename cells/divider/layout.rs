//! Layout of the divider's CML chain, generated from the netlist that the simulation uses.
//! (The chain is now drawn by `compact::draw_rows`; the column router `draw` below is the first
//! version, kept for comparison: its extracted first stage had 27-34 fF on the latch outputs.)
//!
//! The devices come from `CmlStage::subckt()` of every stage of `Divider::stages()` (parsed, so
//! that the drawn sizes are the simulated ones by construction: the same text is the LVS
//! reference after `spice_to_cdl`).  Each stage's devices are flattened with their nets renamed
//! to the chain's (`s<n>_<net>` inside, the chain nets at the pins) and drawn by a small
//! column placer and channel router:
//!
//! - a stage is split into columns of about `COL_H` height; devices are stacked in netlist order
//!   (so each latch, its load and its tail sit together), left-aligned;
//! - every terminal gets a horizontal Metal2 line (Via1 onto its Metal1 contact; the npn13G2
//!   emitter is already Metal2) that runs right to the column's channel, where each net has one
//!   vertical Metal3 trunk and the line drops a Via2 onto it;
//! - nets that leave a column (the chain's pins, supplies, the stage-to-stage clock nets) carry
//!   their trunk up into a band of horizontal Metal4 tracks above all columns (Via3), one track
//!   per net, packed where their spans do not overlap;
//! - pins are Metal4 at the left end of the port tracks.

use super::{CmlStage, Divider};
use crate::layout::devices::{npn13g2, rppd, NpnParams, RppdParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{via, Cell, Metal, Rect};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

pub const CELL: &str = "divider_cml";

/// Column height target [nm].
const COL_H: i64 = 60_000;
/// Space between stacked devices (outer implant edges) [nm].
const DEV_GAP: i64 = 1000;
/// Metal2 terminal line height, Metal3 trunk and Metal4 track widths [nm].
const LINE_H: i64 = 300;
const TRUNK_W: i64 = 400;
const SUPPLY_W: i64 = 1200;
const SUPPLIES: [&str; 2] = ["vdd", "gnd"];

/// One kit device of a netlist: instance name, model, nodes in order, `k=v` parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Dev { pub name: String, pub model: String, pub nodes: Vec<String>, pub params: BTreeMap<String, String> }

impl Dev {
    /// A length parameter (`1.673u`) in um.
    pub fn um(&self, k: &str) -> Result<f64> {
        let v = self.params.get(k).ok_or_else(|| anyhow!("{}: no {k}=", self.name))?;
        let (num, mult) = match v.strip_suffix('u') { Some(n) => (n, 1.0), None => match v.strip_suffix('n') { Some(n) => (n, 1e-3), None => (v.as_str(), 1e6) } };
        Ok(num.parse::<f64>().with_context(|| format!("{}: {k}={v}", self.name))? * mult)
    }
    pub fn count(&self, k: &str) -> Result<u32> {
        self.params.get(k).ok_or_else(|| anyhow!("{}: no {k}=", self.name))?.parse().with_context(|| format!("{}: {k}", self.name))
    }
}

/// The `.subckt` pins and the kit-device lines of one subcircuit text.  Any other element is an error
/// (the layout draws kit devices only).
pub fn parse_subckt(text: &str) -> Result<(String, Vec<String>, Vec<Dev>)> {
    let mut head: Option<(String, Vec<String>)> = None;
    let mut devs = vec![];
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.is_empty() || t[0].starts_with('*') { continue; }
        if t[0].eq_ignore_ascii_case(".subckt") { head = Some((t[1].to_string(), t[2..].iter().map(|s| s.to_string()).collect())); continue; }
        if t[0].starts_with('.') { continue; }
        if !t[0].starts_with(['X', 'x']) { bail!("layout draws kit devices only, not '{l}'"); }
        let k = t.iter().position(|s| s.contains('=')).unwrap_or(t.len());
        let model = t[k - 1].to_string();
        if model != "npn13G2" && model != "rppd" { bail!("layout: unsupported device '{l}'"); }
        let params = t[k..].iter().filter_map(|s| s.split_once('=')).map(|(a, b)| (a.to_string(), b.to_string())).collect();
        devs.push(Dev { name: t[0][1..].to_string(), model, nodes: t[1..k - 1].iter().map(|s| s.to_string()).collect(), params });
    }
    let (name, pins) = head.ok_or_else(|| anyhow!("no .subckt line"))?;
    Ok((name, pins, devs))
}

/// Subcircuit name of stage n (1-based).
pub fn stage_name(n: usize) -> String { format!("cml_s{n}") }
fn vcm_net(n: usize) -> String { if n == 1 { "vcm".into() } else { format!("vcm{n}") } }

/// The chain's pins: `vdd gnd cp cn ib1..ibk o<k>p o<k>n` and the replica outputs (`vcm` of stage 1).
pub fn chain_ports(div: &Divider) -> Vec<String> {
    let st = div.stages();
    let k = st.len();
    let mut v: Vec<String> = ["vdd", "gnd", "cp", "cn"].iter().map(|s| s.to_string()).collect();
    for n in 1..=k { v.push(format!("ib{n}")); }
    v.push(format!("o{k}p"));
    v.push(format!("o{k}n"));
    for (i, s) in st.iter().enumerate() { if s.replica { v.push(vcm_net(i + 1)); } }
    v
}

/// Chain net of each stage pin.
fn stage_pin_map(s: &CmlStage, n: usize) -> Vec<(&'static str, String)> {
    let (ip, inn) = if n == 1 { ("cp".to_string(), "cn".to_string()) } else { (format!("o{}p", n - 1), format!("o{}n", n - 1)) };
    let mut v = vec![("vdd", "vdd".to_string()), ("gnd", "gnd".into()), ("ibias", format!("ib{n}")), ("cp", ip), ("cn", inn),
        ("op", format!("o{n}p")), ("on", format!("o{n}n"))];
    if s.replica { v.push(("vcm", vcm_net(n))); }
    v
}

/// The chain netlist: every stage's subcircuit (the simulation's generator) and `.subckt divider_cml`.
pub fn chain_subckt(div: &Divider) -> String {
    let mut s = String::new();
    let mut top = format!(".subckt {CELL} {}\n", chain_ports(div).join(" "));
    for (i, st) in div.stages().iter().enumerate() {
        let n = i + 1;
        s += &st.subckt(&stage_name(n));
        let nets: Vec<String> = stage_pin_map(st, n).into_iter().map(|(_, x)| x).collect();
        top += &format!("X{n} {} {}\n", nets.join(" "), stage_name(n));
    }
    s + &top + ".ends\n"
}

/// The chain's devices, flattened: `s<n>_<dev>`, nets renamed to the chain's.
pub fn chain_devices(div: &Divider) -> Result<Vec<Vec<Dev>>> {
    let mut out = vec![];
    for (i, st) in div.stages().iter().enumerate() {
        let n = i + 1;
        let (_, pins, devs) = parse_subckt(&st.subckt(&stage_name(n)))?;
        let map: BTreeMap<&str, String> = stage_pin_map(st, n).into_iter().collect();
        for p in &pins { if !map.contains_key(p.as_str()) { bail!("stage {n}: pin {p} has no chain net"); } }
        let ren = |x: &str| map.get(x).cloned().unwrap_or_else(|| format!("s{n}_{x}"));
        out.push(devs.into_iter().map(|d| Dev { name: format!("s{n}_{}", d.name), nodes: d.nodes.iter().map(|x| ren(x)).collect(), ..d }).collect());
    }
    Ok(out)
}

/// A drawn device: its flat cell at the origin and (net, terminal rect, metal) of each drawn terminal.
pub(super) struct Drawn { pub cell: Cell, pub terms: Vec<(String, Rect, Metal)>, pub bbox: Rect, pub keep_out: Option<Rect> }

pub(super) fn draw_dev(d: &Dev) -> Result<Drawn> {
    match d.model.as_str() {
        "npn13G2" => {
            if d.nodes.len() != 4 { bail!("{}: npn13G2 wants c b e bn", d.name); }
            for (k, v) in [("le", 0.9), ("we", 0.07)] {
                if let Ok(x) = d.um(k) { if (x - v).abs() > 1e-9 { bail!("{}: {k}={x} um, the drawn npn13G2 is 0.07 x 0.9 um", d.name); } }
            }
            let q = npn13g2(&NpnParams { nx: d.count("Nx")?, tie_ring: true })?;
            let ring = q.ring_m1.unwrap();
            let bbox = q.cell.bbox().unwrap();
            let terms = vec![(d.nodes[0].clone(), q.c, Metal::M1), (d.nodes[1].clone(), q.b, Metal::M1),
                (d.nodes[2].clone(), q.e, Metal::M2), (d.nodes[3].clone(), ring, Metal::M1)];
            Ok(Drawn { cell: q.cell, terms, bbox, keep_out: Some(q.e) })
        }
        "rppd" => {
            if d.nodes.len() != 3 { bail!("{}: rppd wants a b sub", d.name); }
            if d.params.get("m").map(|m| m != "1").unwrap_or(false) || d.params.get("b").map(|b| b != "0").unwrap_or(false) {
                bail!("{}: only m=1 b=0 rppd is drawn", d.name);
            }
            let r = rppd(&RppdParams { w: d.um("w")?, l: d.um("l")? })?;
            let bbox = r.cell.bbox().unwrap();
            Ok(Drawn { terms: vec![(d.nodes[0].clone(), r.a, Metal::M1), (d.nodes[1].clone(), r.b, Metal::M1)], cell: r.cell, bbox, keep_out: None })
        }
        m => bail!("{}: no generator for {m}", d.name),
    }
}

pub struct DivLayout {
    pub cell: Cell, pub pins: Vec<LefPinSpec>, pub columns: usize,
    /// (net, region) of every join of a net's vertical to its band track (compact rows: Via4 from a Metal5
    /// vertical; the old column router `draw`: Via3 from a Metal3 trunk); one cut each on signal nets.
    pub joins: Vec<(String, Rect)>,
}

fn is_supply(n: &str) -> bool { SUPPLIES.contains(&n) }
fn trunk_w(n: &str) -> i64 { if is_supply(n) { SUPPLY_W } else { TRUNK_W } }
fn g5(x: i64) -> i64 { x.div_euclid(5) * 5 }

/// Draw groups of devices (one group per stage; each split into columns) and route them; `ports`
/// get Metal4 pins.
pub fn draw(groups: &[Vec<Dev>], ports: &[String], name: &str) -> Result<DivLayout> {
    let mut c = Cell::new(name);
    // columns: (devices drawn, placed at their y)
    let mut cols: Vec<Vec<(Drawn, i64)>> = vec![];
    for g in groups {
        let drawn: Vec<Drawn> = g.iter().map(draw_dev).collect::<Result<_>>()?;
        let total: i64 = drawn.iter().map(|d| d.bbox.h() + DEV_GAP).sum();
        let ncol = ((total + COL_H - 1) / COL_H).max(1);
        let per = total / ncol;
        let mut col: Vec<(Drawn, i64)> = vec![];
        let mut y = 0;
        for d in drawn {
            if y > 0 && y + d.bbox.h() / 2 > per {
                cols.push(std::mem::take(&mut col));
                y = 0;
            }
            let h = d.bbox.h();
            col.push((d, y));
            y += h + DEV_GAP;
        }
        if !col.is_empty() { cols.push(col); }
    }
    // nets per column, and which nets leave their column
    let col_nets: Vec<Vec<String>> = cols.iter().map(|col| {
        let mut v: Vec<String> = vec![];
        for (d, _) in col { for (n, _, _) in &d.terms { if !v.contains(n) { v.push(n.clone()); } } }
        v.sort_by_key(|n| (!is_supply(n), n == "gnd"));
        v
    }).collect();
    let mut ncols_of: BTreeMap<&str, usize> = BTreeMap::new();
    for v in &col_nets { for n in v { *ncols_of.entry(n.as_str()).or_default() += 1; } }
    for p in ports { if !ncols_of.contains_key(p.as_str()) { bail!("port {p} has no device terminal"); } }
    let global = |n: &str| ncols_of[n] > 1 || ports.iter().any(|p| p == n);

    // place columns and draw lines; trunks: (net, x, y0, y1)
    let mut trunks: Vec<(String, i64, i64, i64)> = vec![];
    let mut x0 = 0;
    let mut top = 0;
    for (ci, col) in cols.iter().enumerate() {
        let maxw = col.iter().map(|(d, _)| d.bbox.w()).max().unwrap();
        let ch0 = x0 + maxw + 1500;
        let mut tx: BTreeMap<&str, i64> = BTreeMap::new();
        let mut x = ch0;
        for n in &col_nets[ci] {
            let w = trunk_w(n);
            tx.insert(n.as_str(), x + w / 2);
            x += w + 500;
        }
        let mut span: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
        for (d, y) in col {
            let (dx, dy) = (x0 - d.bbox.x0, y - d.bbox.y0);
            c.add(&d.cell, dx, dy);
            top = top.max(y + d.bbox.h());
            for (n, r, m) in &d.terms {
                let r = r.shift(dx, dy);
                let ko = d.keep_out.map(|k| k.shift(dx, dy));
                let t = tx[n.as_str()];
                let tw = trunk_w(n);
                let line = if *m == Metal::M2 {
                    // the emitter strap itself is Metal2: a line from its middle
                    Rect::new(r.x0, g5(r.cy()) - 250, t + tw / 2, g5(r.cy()) + 250)
                } else {
                    let mut ly0 = g5(r.cy()) - LINE_H / 2;
                    if let Some(k) = ko {
                        // keep 0.245 um from the 1.55 um wide emitter strap (M2.e: 0.24 beside a line wider than 0.39 um) (Metal2) above or below
                        if r.cy() > k.y1 { ly0 = ly0.max(k.y1 + 245); } else if r.cy() < k.y0 { ly0 = ly0.min(k.y0 - 245 - LINE_H); }
                    }
                    // the cut row centred in the overlap of the terminal and the line
                    let vy = g5((r.y0.max(ly0) + r.y1.min(ly0 + LINE_H)) / 2) - 95;
                    let cuts = via::array_in(Rect::new(r.x0 + 60, vy, r.x1 - 60, vy + 190), 190, 220);
                    if cuts.is_empty() { bail!("no Via1 fits on the {n} terminal {r:?}"); }
                    for v in cuts { c.rect(crate::layout::layers::VIA1, v); }
                    Rect::new(r.x0, ly0, t + tw / 2, ly0 + LINE_H)
                };
                c.rect(Metal::M2.draw(), line);
                via::via_stack(&mut c, Metal::M2, Metal::M3, Rect::new(t - tw / 2, line.y0, t + tw / 2, line.y1))?;
                let e = span.entry(n.as_str()).or_insert((line.y0, line.y1));
                e.0 = e.0.min(line.y0);
                e.1 = e.1.max(line.y1);
            }
        }
        for (n, (a, b)) in span { trunks.push((n.to_string(), tx[n], a - 200, b + 200)); }
        x0 = x + 2500;
    }
    // band of Metal4 tracks above the columns
    let band0 = top + 3000;
    let x_left = -4000;
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for (n, x, _, _) in &trunks {
        if !global(n) { continue; }
        let w = trunk_w(n);
        let e = spans.entry(n.clone()).or_insert((x - w / 2, x + w / 2));
        e.0 = e.0.min(x - w / 2);
        e.1 = e.1.max(x + w / 2);
        if ports.contains(n) { e.0 = x_left; }
    }
    // greedy packing: rows of (end x, height); supplies first, then ports in port order, then the rest by x
    let mut order: Vec<(String, (i64, i64))> = spans.into_iter().collect();
    let rank = |n: &str| if is_supply(n) { 0 } else if ports.iter().any(|p| p == n) { 1 } else { 2 };
    order.sort_by_key(|(n, (a, _))| (rank(n), ports.iter().position(|p| p == n).unwrap_or(0), *a));
    let mut rows: Vec<(i64, i64, Vec<i64>)> = vec![]; // (y0, height, [x1 of occupants])
    let mut track_of: BTreeMap<String, Rect> = BTreeMap::new();
    let mut y = band0;
    for (n, (a, b)) in order {
        let h = trunk_w(&n);
        let slot = rows.iter_mut().find(|r| r.1 == h && r.2.iter().all(|&e| e + 1500 < a));
        let y0 = match slot { Some(r) => { r.2.push(b); r.0 } None => { rows.push((y, h, vec![b])); let y0 = y; y += h + 600; y0 } };
        let tr = Rect::new(a, y0, b, y0 + h);
        c.rect(Metal::M4.draw(), tr);
        track_of.insert(n, tr);
    }
    let mut joins = vec![];
    for (n, x, y0, y1) in &trunks {
        let w = trunk_w(n);
        let y1 = match track_of.get(n) {
            Some(tr) => {
                let j = Rect::new(x - w / 2, tr.y0, x + w / 2, tr.y1);
                via::via_stack(&mut c, Metal::M3, Metal::M4, j)?;
                joins.push((n.clone(), j));
                tr.y1
            }
            None => *y1,
        };
        c.rect(Metal::M3.draw(), Rect::new(x - w / 2, *y0, x + w / 2, y1));
        // every net named (LVS and Magic keep the schematic's names; the extraction fixes need them)
        if !ports.contains(n) { c.net_label(Metal::M3, *x, g5((*y0 + 200 + y1) / 2).min(*y0 + 400), n); }
    }
    let mut pins = vec![];
    for p in ports {
        let tr = track_of[p];
        let pr = Rect::new(tr.x0, tr.y0, tr.x0 + 1500, tr.y1);
        c.pin(Metal::M4, pr, p);
        let dir = if is_supply(p) { Direction::Inout } else if p.starts_with('o') || p.starts_with("vcm") { Direction::Output } else { Direction::Input };
        pins.push(LefPinSpec { net: p.clone(), metal: Metal::M4, rect: pr, dir });
    }
    c.boundary();
    Ok(DivLayout { cell: c, pins, columns: cols.len(), joins })
}

/// The CML chain of `div`.
pub fn layout(div: &Divider) -> Result<DivLayout> {
    super::compact::layout(div)
}

/// Planted fault (issue 5 item 4): the layout with the single Via4 that joins stage 1's output `o1p`
/// vertical in stage 2 (the one that reaches stage 2's clock pairs) to its Metal4 band track removed: stage 2's clock input
/// opens from stage 1.  Returns the faulty flat cell and the number of cuts removed (1).
pub fn via_opened(l: &DivLayout) -> Result<(Cell, usize)> {
    let joins: Vec<&Rect> = l.joins.iter().filter(|(n, _)| n == "o1p").map(|(_, r)| r).collect();
    // the last column that joins o1p holds stage 2's devices (columns run in stage order)
    let j = **joins.iter().max_by_key(|r| r.x0).ok_or_else(|| anyhow!("no o1p join"))?;
    let f = l.cell.flatten();
    let n = f.shapes.iter().filter(|s| s.layer == crate::layout::layers::VIA4 && s.rect.intersects(&j)).count();
    Ok((crate::layout::faults::remove_via(&f, crate::layout::layers::VIA4, j)?, n))
}

/// Planted fault: the chain drawn from a copy of its devices with stage 1's master load resistor 5 %
/// longer (the CDL stays the good one): LVS must report the size.
pub fn missized(div: &Divider) -> Result<DivLayout> {
    let mut g = chain_devices(div)?;
    let d = g[0].iter_mut().find(|d| d.name == "s1_mrlp").ok_or_else(|| anyhow!("no s1_mrlp"))?;
    let l = d.um("l")?;
    d.params.insert("l".into(), format!("{:.3}u", ((l * 1.05) * 200.0).round() / 200.0));
    super::compact::draw_groups(&g, &chain_ports(div), CELL)
}

/// Write GDS, CDL (from `chain_subckt`), LEF and SPICE into `dir`; returns (gds, cdl).
pub fn write_views(div: &Divider, l: &DivLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let gds = dir.join(format!("{CELL}.gds"));
    let cdl = dir.join(format!("{CELL}.cdl"));
    l.cell.write_gds(&gds)?;
    let sp = chain_subckt(div);
    std::fs::write(dir.join(format!("{CELL}.spice")), &sp)?;
    std::fs::write(&cdl, crate::verify::lvs::spice_to_cdl(&sp, &[]))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &dir.join(format!("{CELL}.lef")))?;
    Ok((gds, cdl))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn devices_follow_the_stages() {
        let d = Divider::default();
        let g = chain_devices(&d).unwrap();
        assert_eq!(g.len(), d.k);
        for (st, devs) in d.stages().iter().zip(&g) {
            let text = st.subckt("x");
            assert_eq!(devs.len(), text.lines().filter(|l| l.starts_with('X')).count());
        }
        // the first stage's load resistor is the simulated one
        let r = g[0].iter().find(|x| x.name == "s1_mrlp").unwrap();
        let l = (((d.first.load_ohm() - 70.0) / 257.0).max(0.5) * 200.0).round() / 200.0;
        assert!((r.um("l").unwrap() - l).abs() < 1e-3, "{r:?}");
        assert_eq!(r.nodes, vec!["vdd", "s1_mp", "gnd"]);
        // stage 2 is clocked by stage 1's outputs
        assert!(g[1].iter().any(|x| x.nodes.contains(&"o1p".to_string())));
    }
}

/// Magic's netlist of the chain with the npn13G2 fixes of `verify::extract`: each npn is identified by
/// its (collector, base) nets, which Magic gets right, and given the emitter net and Nx of the
/// schematic device with those nets.  Returns (text, emitters fixed, Nx set).
pub fn fix_extracted(div: &Divider, text: &str) -> Result<(String, usize, usize)> {
    let devs: Vec<Dev> = chain_devices(div)?.into_iter().flatten().filter(|d| d.model == "npn13G2").collect();
    let find = |c: &str, b: &str| -> Vec<&Dev> { devs.iter().filter(|d| d.nodes[0] == c && d.nodes[1] == b).collect() };
    // an emitter is known only if every schematic npn with these (c, b) has the same emitter net
    let e_of = |c: &str, b: &str| -> Option<String> {
        let v = find(c, b);
        let e = &v.first()?.nodes[2];
        v.iter().all(|d| &d.nodes[2] == e).then(|| e.clone())
    };
    let (t, ne) = crate::verify::extract::fix_npn_emitters(text, &e_of)?;
    let nx_of = |c: &str, b: &str| -> Option<u32> {
        let v = find(c, b);
        let n = v.first()?.count("Nx").ok()?;
        v.iter().all(|d| d.count("Nx").ok() == Some(n)).then_some(n)
    };
    let (t, nn) = crate::verify::extract::fix_npn_nx(&t, &nx_of);
    Ok((tie_floating(&t, "gnd"), ne, nn))
}

/// Magic marks nodes that only have capacitance `$ **FLOATING`: here the side pieces of the npn13G2
/// substrate rings (p+ Activ without contacts, physically one with the contacted bottom side on
/// `gnd`).  They would leave the simulator's matrix singular: they join `net`; capacitors that
/// then short on themselves, or are 0 F, are dropped.
pub fn tie_floating(text: &str, net: &str) -> String {
    let floating: std::collections::BTreeSet<String> = text.lines().filter(|l| l.starts_with('C') && l.contains("**FLOATING"))
        .filter_map(|l| { let t: Vec<&str> = l.split_whitespace().collect(); if t.len() >= 4 { Some(if t[1] == net { t[2] } else { t[1] }.to_string()) } else { None } })
        .collect();
    let mut out = String::new();
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if l.starts_with('C') && t.len() >= 4 {
            let a = if floating.contains(t[1]) { net } else { t[1] };
            let b = if floating.contains(t[2]) { net } else { t[2] };
            if a == b || t[3] == "0" { continue; }
            out += &format!("{} {a} {b} {}\n", t[0], t[3..].join(" "));
            continue;
        }
        if floating.iter().any(|f| t.iter().any(|x| x == f)) && !l.starts_with('*') {
            let nt: Vec<&str> = t.iter().map(|x| if floating.contains(*x) { net } else { *x }).collect();
            out += &nt.join(" ");
        } else { out += l; }
        out.push('\n');
    }
    out
}
