//! Compact row layout of the CML stages (replaces the column/channel router of `layout::draw` for
//! the chain): the extracted first stage of the channel-routed layout did not divide at 27.5 GHz
//! at the slow corner (27-34 fF of routing on the latch outputs).
//!
//! Generated from the same parsed `CmlStage::subckt()` devices (`layout::chain_devices`):
//!
//! - each stage's devices are split into three rows by their instance names in `cml.rs`: the master
//!   latch (`m*`: loads, tracking, latching and clock pairs, tail sink), the slave latch with the
//!   output followers next to it (`s*`, `ef*`), and the bias reference and replica (the rest);
//! - in a row the devices stand side by side; neighbouring npn13G2 share their substrate ring (the
//!   rings overlap by their width, so the ring Metal1 ties form one gnd rail); the order in a row
//!   is the netlist order improved by pairwise swaps that shorten the summed net spans;
//! - every terminal rises on its own short Metal3 stub (Via1/Via2 on the terminal) to a Metal4
//!   track in the channel just above its row, one track per net and row, packed left-edge;
//! - a net that is in more than one row of the stage, or leaves the stage (pins, supplies,
//!   stage-to-stage clocks), gets one vertical Metal5 line (Via4 on each of its row tracks); the
//!   ones that leave go up to a band of Metal4 tracks above all stages (one Via4 join each);
//! - the reference's and the sinks' emitter resistors return to gnd on their own track per row
//!   (`gnd` star: only there does it join the row's gnd), see `STAR`.
//!
//! No coordinate is written for a device: a change of currents or values in `cml.rs` moves the
//! layout and the LVS reference together.

use super::layout::{chain_devices, chain_ports, draw_dev, Dev, DivLayout, Drawn, CELL};
use super::Divider;
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{layers, via, Cell, Metal, Rect};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// Metal4 track / Metal3 stub width of a signal, and of a supply track [nm].
const SIG_W: i64 = 300;
const SUP_W: i64 = 1200;
/// Space between Metal4 tracks, and between Metal5 verticals [nm].
const TRACK_SP: i64 = 600;
/// Space between the signal tracks of a channel: Magic's Metal4 sidewall coupling is ~50 aF/um over
/// (space + 0.004 um), so 1.5 um instead of 0.6 um cuts it 2.5x.
const SIG_SP: i64 = 1500;
const V5_SP: i64 = 1500;
/// Overlap of neighbouring npn13G2 substrate rings (the ring width) [nm].
const RING_OVERLAP: i64 = 500;
/// Gap between the outer implant edges of a resistor and its neighbours [nm].
const GAP: i64 = 1000;
/// Space from a row's devices to its first track, and from its last track to the next row [nm].
const CH_GAP: i64 = 500;
const ROW_GAP: i64 = 1500;

/// A latch output net (the speed-critical nodes): `<stage>_mp/mn/sp/sn`.
fn is_latch_net(n: &str) -> bool { ["_mp", "_mn", "_sp", "_sn"].iter().any(|s| n.ends_with(s)) }
fn is_supply(n: &str) -> bool { n == "vdd" || n == "gnd" }
fn track_w(n: &str) -> i64 { if is_supply(n) { SUP_W } else { SIG_W } }
fn g5(x: i64) -> i64 { x.div_euclid(5) * 5 }

/// Row of a device of one stage (instance name without the `s<n>_` prefix): 0 master latch and its
/// tail, 1 slave latch, its tail and the output followers, 2 the followers' sinks, 3 the bias
/// reference and the replica.
pub fn row_of(local: &str) -> usize {
    // the output followers' transistors (bases on the slave outputs) stand in the slave row, so the
    // slave outputs span two rows instead of three; their sinks keep row 2
    if local == "efp" || local == "efn" { return 1; }
    if local.starts_with('m') { 0 } else if local.starts_with('s') { 1 } else if local.starts_with("ef") { 2 } else { 3 }
}

/// A stage's devices split into rows (empty rows dropped).
pub fn stage_rows(devs: &[Dev]) -> Vec<Vec<Dev>> {
    let mut rows = vec![vec![]; 4];
    for d in devs {
        let local = d.name.split_once('_').map(|(_, b)| b).unwrap_or(&d.name);
        rows[row_of(local)].push(d.clone());
    }
    rows.into_iter().filter(|r: &Vec<Dev>| !r.is_empty()).collect()
}

/// A terminal's stub: net, x of the Metal3 stub (device coordinates), stub width.
struct Stub { net: String, x: i64, w: i64, term: Rect, metal: Metal, wide: bool }

fn is_npn(d: &Drawn) -> bool { d.keep_out.is_some() }

fn stubs(d: &Drawn) -> Vec<Stub> {
    let mut v = vec![];
    if let Some(e) = d.keep_out {
        // terms: c, b, e, ring
        let xs = [e.x0 + 250, e.x1 - 250, e.cx(), d.terms[3].1.x0 + 700];
        for (k, (n, r, m)) in d.terms.iter().enumerate() { v.push(Stub { net: n.clone(), x: xs[k], w: 200, term: *r, metal: *m, wide: false }); }
    } else {
        let (a, b) = (&d.terms[0], &d.terms[1]);
        v.push(Stub { net: a.0.clone(), x: a.1.x0 + 180, w: 200, term: a.1, metal: a.2, wide: false });
        v.push(Stub { net: b.0.clone(), x: b.1.x1 - 180, w: 200, term: b.1, metal: b.2, wide: false });
    }
    v
}

/// x offsets of the devices of a row in `order`.
fn place(drawn: &[Drawn], order: &[usize]) -> Vec<i64> {
    let mut dx = vec![0; drawn.len()];
    let mut prev: Option<usize> = None;
    for &i in order {
        let d = &drawn[i];
        dx[i] = match prev {
            None => -d.bbox.x0,
            Some(p) => {
                let q = &drawn[p];
                if is_npn(q) && is_npn(d) { dx[p] + q.bbox.x1 - 200 - RING_OVERLAP - (d.bbox.x0 + 200) } else { dx[p] + q.bbox.x1 + GAP - d.bbox.x0 }
            }
        };
        prev = Some(i);
    }
    dx
}

fn row_cost(drawn: &[Drawn], st: &[Vec<Stub>], order: &[usize], heavy: &[String]) -> i64 {
    let dx = place(drawn, order);
    let mut span: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for (i, s) in st.iter().enumerate() {
        for t in s {
            if is_supply(&t.net) { continue; }
            let x = t.x + dx[i];
            let e = span.entry(t.net.as_str()).or_insert((x, x));
            e.0 = e.0.min(x);
            e.1 = e.1.max(x);
        }
    }
    span.iter().map(|(n, (a, b))| (b - a) * if heavy.iter().any(|h| h == n) { 20 } else { 1 }).sum::<i64>() + dx.iter().zip(drawn).map(|(x, d)| x + d.bbox.x1).max().unwrap_or(0) / 4
}

/// Netlist order improved by pairwise swaps (deterministic).
fn order_row(drawn: &[Drawn], st: &[Vec<Stub>], heavy: &[String]) -> Vec<usize> {
    // local search from the netlist order, its reverse and 16 fixed pseudo-random orders; the best wins
    let n = drawn.len();
    let mut starts: Vec<Vec<usize>> = vec![(0..n).collect(), (0..n).rev().collect()];
    let mut seed: u64 = 0x2545_f491_4f6c_dd1d;
    for _ in 0..16 {
        let mut o: Vec<usize> = (0..n).collect();
        for i in (1..n).rev() {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            o.swap(i, (seed >> 33) as usize % (i + 1));
        }
        starts.push(o);
    }
    starts.into_iter().map(|o| improve(drawn, st, heavy, o)).min_by_key(|o| row_cost(drawn, st, o, heavy)).unwrap()
}

fn improve(drawn: &[Drawn], st: &[Vec<Stub>], heavy: &[String], mut o: Vec<usize>) -> Vec<usize> {
    let mut best = row_cost(drawn, st, &o, heavy);
    for _ in 0..50 {
        let mut better = false;
        for i in 0..o.len() { for j in i + 1..o.len() {
            o.swap(i, j);
            let c = row_cost(drawn, st, &o, heavy);
            if c < best { best = c; better = true; } else { o.swap(i, j); }
        } }
        // moves: device i taken out and put in at j
        for i in 0..o.len() { for j in 0..o.len() {
            if i == j { continue; }
            let mut t = o.clone();
            let v = t.remove(i);
            t.insert(j, v);
            let c = row_cost(drawn, st, &t, heavy);
            if c < best { best = c; better = true; o = t; }
        } }
        if !better { break; }
    }
    o
}

/// The resistors whose gnd end is a current-mirror reference point (the reference's and every
/// sink's emitter resistor: one end is the emitter of an npn whose base is the bias line `vb`).
fn star_resistors(devs: &[Dev]) -> Vec<String> {
    let emitters: Vec<&str> = devs.iter().filter(|d| d.model == "npn13G2" && (d.nodes[1].ends_with("_vb") || d.nodes[0] == d.nodes[1]))
        .map(|d| d.nodes[2].as_str()).collect();
    devs.iter().filter(|d| d.model == "rppd" && d.nodes[1] == "gnd" && emitters.contains(&d.nodes[0].as_str())).map(|d| d.name.clone()).collect()
}
/// The routing name of the star return (joined to `gnd` only at its Metal5 vertical).
pub const STAR: &str = "gnd";

/// `straps`: (npn, rppd, net) joined directly: the npn's emitter strap (Metal2) runs to the resistor's
/// terminal (Via1 array), no stub, no track (the emitter-degeneration nets: a single via is ~9 ohm in
/// the extraction, a stub-track-stub path five of them, against 200 ohm of degeneration).
struct Row { drawn: Vec<Drawn>, dx: Vec<i64>, stubs: Vec<Vec<Stub>>, dy: i64, straps: Vec<(usize, usize, String)>, mirror: bool }

/// The Metal1 landing of a resistor terminal extended 0.7 um away from the body (room for 2 x 2 cuts).
fn rppd_pad(d: &Drawn, term: Rect) -> Rect {
    if term == d.terms[0].1 { Rect::new(term.x0, term.y1 - 700, term.x1, term.y1) } else { Rect::new(term.x0, term.y0, term.x1, term.y0 + 700) }
}

/// Draw stages (each a list of device rows) side by side; `ports` get Metal4 pins on the band.
pub fn draw_rows(stages: &[Vec<Vec<Dev>>], ports: &[String], name: &str) -> Result<DivLayout> {
    let mut c = Cell::new(name);
    // which nets appear in which (stage, row)
    let mut where_: BTreeMap<String, Vec<(usize, usize)>> = BTreeMap::new();
    for (si, st) in stages.iter().enumerate() { for (ri, row) in st.iter().enumerate() { for d in row { for n in &d.nodes {
        let e = where_.entry(n.clone()).or_default();
        if !e.contains(&(si, ri)) { e.push((si, ri)); }
    } } } }
    for p in ports { if !where_.contains_key(p) { bail!("port {p} has no device terminal"); } }
    let global = |n: &str| ports.iter().any(|p| p == n) || where_[n].iter().any(|(s, _)| *s != where_[n][0].0);
    let vertical = |n: &str| global(n) || where_[n].len() > 1;

    // place rows (x only), then choose the Metal5 verticals, then pack tracks and stack rows
    let mut x0 = 0;
    let mut all_rows: Vec<Vec<Row>> = vec![];
    let mut vx: BTreeMap<(usize, String), i64> = BTreeMap::new(); // (stage, net) -> x of its vertical
    let mut used_v: Vec<(i64, i64)> = vec![];
    let mut gnd_star: Vec<String> = vec![];
    for (si, st) in stages.iter().enumerate() {
        let star: Vec<String> = star_resistors(&st.concat());
        gnd_star.extend(star.iter().cloned());
        let mut rows = vec![];
        let mut xmax = x0;
        for row in st {
            let drawn: Vec<Drawn> = row.iter().map(draw_dev).collect::<Result<_>>()?;
            let mut sts: Vec<Vec<Stub>> = drawn.iter().map(stubs).collect();
            // star returns: the gnd end of the mirror resistors on its own net name for routing
            for (k, d) in row.iter().enumerate() {
                if star.contains(&d.name) { for s in sts[k].iter_mut() { if s.net == "gnd" { s.net = format!("{STAR}*star"); } } }
            }
            // strap candidates: a net with exactly an npn emitter and a resistor terminal in this row, nowhere else
            let mut cand: Vec<(usize, usize, String)> = vec![];
            let mut seen: BTreeMap<&str, Vec<(usize, Metal, bool)>> = BTreeMap::new();
            for (k, ss) in sts.iter().enumerate() { for t in ss { seen.entry(t.net.as_str()).or_default().push((k, t.metal, is_npn(&drawn[k]))); } }
            for (n, v) in &seen {
                if v.len() != 2 || is_supply(n) || n.ends_with("*star") || vertical(n) { continue; }
                let e = v.iter().find(|t| t.2 && t.1 == Metal::M2);
                let r = v.iter().find(|t| !t.2);
                if let (Some(e), Some(r)) = (e, r) { cand.push((e.0, r.0, n.to_string())); }
            }
            let mut heavy: Vec<String> = cand.iter().map(|c| c.2.clone()).collect();
            // the latch outputs are the speed-critical nets: their spans weigh as much as the straps'
            for d in row { for n in &d.nodes { if is_latch_net(n) && !heavy.contains(n) { heavy.push(n.clone()); } } }
            let order = order_row(&drawn, &sts, &heavy);
            let pos = |k: usize| order.iter().position(|&x| x == k).unwrap() as i64;
            let straps: Vec<(usize, usize, String)> = cand.into_iter().filter(|(e, r, _)| (pos(*e) - pos(*r)).abs() == 1).collect();
            for (_, r, n) in &straps {
                sts[*r].retain(|t| &t.net != n);
                for t in sts[*r].iter_mut() { t.wide = true; t.x = t.term.cx(); }
                for ss in sts.iter_mut() { ss.retain(|t| &t.net != n); }
            }
            let mut dx = place(&drawn, &order);
            for x in dx.iter_mut() { *x += x0; }
            xmax = xmax.max(dx.iter().zip(&drawn).map(|(x, d)| x + d.bbox.x1).max().unwrap());
            let local = row[0].name.split_once('_').map(|(_, b)| b).unwrap_or(&row[0].name);
            rows.push(Row { drawn, dx, stubs: sts, dy: 0, straps, mirror: matches!(row_of(local), 1 | 2) });
        }
        // verticals: at the median stub x of the net in the stage, moved to the nearest free place
        let mut nets: BTreeMap<String, Vec<i64>> = BTreeMap::new();
        for r in &rows { for (k, s) in r.stubs.iter().enumerate() { for t in s { nets.entry(t.net.clone()).or_default().push(t.x + r.dx[k]); } } }
        let mut vnets: Vec<(&String, &Vec<i64>)> = nets.iter().filter(|(n, _)| {
            let base = n.strip_suffix("*star").unwrap_or(n);
            n.ends_with("*star") || vertical(base)
        }).collect();
        // supplies first (wide), then by number of stubs (the busiest nets keep their best place)
        vnets.sort_by_key(|(n, xs)| (!is_supply(n), std::cmp::Reverse(xs.len())));
        for (n, xs) in vnets {
            let mut xs = xs.clone();
            xs.sort();
            let pref = g5(xs[xs.len() / 2]);
            let w = if is_supply(n) || n.ends_with("*star") { SUP_W } else { SIG_W };
            let free = |x: i64| used_v.iter().all(|(a, b)| x + w / 2 + V5_SP <= *a || x - w / 2 - V5_SP >= *b);
            let mut k = 0i64;
            let x = loop {
                let cand = pref + if k % 2 == 0 { k / 2 * 100 } else { -(k / 2 + 1) * 100 };
                if free(cand) { break cand; }
                k += 1;
                if k > 100_000 { bail!("no place for the vertical of {n}"); }
            };
            used_v.push((x - w / 2, x + w / 2));
            vx.insert((si, n.clone()), x);
        }
        all_rows.push(rows);
        x0 = xmax.max(used_v.iter().map(|v| v.1).max().unwrap_or(0)) + 4000;
    }

    // draw: rows stacked per stage; tracks packed per row
    let mut top = 0;
    // (stage, net) -> list of track rects it must join
    let mut vjoin: BTreeMap<(usize, String), Vec<Rect>> = BTreeMap::new();
    let mut labelled: Vec<String> = vec![];
    for (si, rows) in all_rows.iter_mut().enumerate() {
        let mut y = 0;
        let nrows = rows.len();
        for (ri, r) in rows.iter_mut().enumerate() {
            let y0dev = r.drawn.iter().map(|d| d.bbox.y0).min().unwrap();
            // drawn in row coordinates (devices from 0 up, channel above), then placed at y, mirrored
            // (channel below) for the slave and follower rows: the latch rows face each other
            r.dy = -y0dev;
            let mut rc = Cell::new(&format!("{name}_s{si}_r{ri}"));
            let row_top = r.dy + r.drawn.iter().map(|d| d.bbox.y1).max().unwrap();
            // spans per net
            let mut span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
            for (k, s) in r.stubs.iter().enumerate() { for t in s {
                let x = t.x + r.dx[k];
                let e = span.entry(t.net.clone()).or_insert((x, x));
                e.0 = e.0.min(x); e.1 = e.1.max(x);
            } }
            for (n, e) in span.iter_mut() {
                if let Some(&x) = vx.get(&(si, n.clone())) { e.0 = e.0.min(x); e.1 = e.1.max(x); }
                // the star joins gnd on the top row's gnd track
                if n == "gnd" && ri + 1 == nrows {
                    if let Some(&x) = vx.get(&(si, format!("{STAR}*star"))) { e.0 = e.0.min(x); e.1 = e.1.max(x); }
                }
            }
            // left-edge packing: signal rows first (nearest the devices), then the wide ones
            let mut order: Vec<(String, i64, i64)> = span.iter().map(|(n, (a, b))| {
                let h = if is_supply(n) || n.ends_with("*star") { SUP_W / 2 + 100 } else { 250 };
                (n.clone(), a - h, b + h)
            }).collect();
            order.sort_by_key(|(n, a, _)| (is_supply(n) || n.ends_with("*star"), *a));
            let mut trows: Vec<(i64, i64, i64)> = vec![]; // (y0, height, last x1)
            let mut ty = row_top + CH_GAP;
            let mut track: BTreeMap<String, Rect> = BTreeMap::new();
            for (n, a, b) in order {
                let h = if n.ends_with("*star") { SUP_W } else { track_w(&n) };
                let sp = if h == SIG_W { SIG_SP } else { TRACK_SP };
                let slot = trows.iter_mut().find(|t| t.1 == h && t.2 + sp <= a);
                let y0 = match slot { Some(t) => { t.2 = b; t.0 } None => { trows.push((ty, h, b)); let y0 = ty; ty += h + sp; y0 } };
                let tr = Rect::new(a, y0, b, y0 + h);
                rc.rect(Metal::M4.draw(), tr);
                track.insert(n, tr);
            }
            // devices, pads, stubs, Via3
            for (k, d) in r.drawn.iter().enumerate() {
                let (dx, dy) = (r.dx[k], r.dy);
                // an npn whose ring overlaps its left neighbour's: its ring contacts in the overlap go
                // (two offset contact arrays would merge into illegal bars, CntB.a1)
                let abuts = is_npn(d) && r.drawn.iter().enumerate().any(|(j, e)| j != k && is_npn(e)
                    && r.dx[j] + e.bbox.x1 - 200 > dx + d.bbox.x0 + 200 && r.dx[j] < dx);
                if abuts {
                    let mut cell = d.cell.flatten();
                    let lim = d.bbox.x0 + 200 + RING_OVERLAP + 200;
                    cell.shapes.retain(|s| !(s.layer == layers::CONT && s.rect.x0 < lim));
                    rc.add(&cell, dx, dy);
                } else {
                    rc.add(&d.cell, dx, dy);
                }
                let ko = d.keep_out.map(|k| k.shift(dx, dy));
                for s in &r.stubs[k] {
                    let x = s.x + dx;
                    let term = s.term.shift(dx, dy);
                    let tr = track[&s.net];
                    if s.wide {
                        // resistor terminal whose other end is strapped: 2 x 2 cuts on every level
                        let pad = rppd_pad(d, s.term).shift(dx, dy);
                        rc.rect(Metal::M1.draw(), pad);
                        let cuts = via::array_in(pad.grow(-60), 190, 220);
                        if cuts.len() < 2 { bail!("wide stub: {} cuts", cuts.len()); }
                        for v in &cuts { rc.rect(layers::VIA1, *v); rc.rect(layers::VIA2, *v); }
                        rc.rect(Metal::M2.draw(), pad);
                        rc.rect(Metal::M3.draw(), Rect::new(pad.x0, pad.y0, pad.x1, tr.y1.max(pad.y1)));
                        via::via_stack(&mut rc, Metal::M3, Metal::M4, Rect::new(pad.x0, tr.y0, pad.x1, tr.y1))?;
                        continue;
                    }
                    let vy = if s.metal == Metal::M2 {
                        g5(term.cy()) - 95
                    } else {
                        let mut ly0 = g5(term.cy()) - 150;
                        if let Some(k) = ko {
                            if term.cy() > k.y1 { ly0 = ly0.max(k.y1 + 245); } else if term.cy() < k.y0 { ly0 = ly0.min(k.y0 - 245 - 300); }
                        }
                        rc.rect(Metal::M2.draw(), Rect::new(x - 250, ly0, x + 250, ly0 + 300));
                        let vy = g5((term.y0.max(ly0) + term.y1.min(ly0 + 300)) / 2) - 95;
                        rc.rect(layers::VIA1, Rect::new(x - 95, vy, x + 95, vy + 190));
                        vy
                    };
                    rc.rect(layers::VIA2, Rect::new(x - 95, vy, x + 95, vy + 190));
                    rc.rect(Metal::M3.draw(), Rect::new(x - s.w / 2, vy - 50, x + s.w / 2, tr.y1));
                    via::via_stack(&mut rc, Metal::M3, Metal::M4, Rect::new(x - 150, tr.y0, x + 150, tr.y1))?;
                }
            }
            for (e, rk, n) in &r.straps {
                let em = r.drawn[*e].keep_out.unwrap().shift(r.dx[*e], r.dy);
                let rd = &r.drawn[*rk];
                let term = rd.terms.iter().find(|t| &t.0 == n).unwrap().1;
                let pad = rppd_pad(rd, term).shift(r.dx[*rk], r.dy);
                let (y0, y1) = (em.y0.max(pad.y0), em.y1.min(pad.y1));
                if y1 - y0 < 400 { bail!("strap {n}: emitter and resistor pad overlap {} nm in y", y1 - y0); }
                rc.rect(Metal::M1.draw(), pad);
                let right = pad.x0 > em.x1;
                rc.rect(Metal::M2.draw(), if right { Rect::new(em.x1 - 200, y0, pad.x1, y1) } else { Rect::new(pad.x0, y0, em.x0 + 200, y1) });
                let cuts = via::array_in(Rect::new(pad.x0 + 60, y0 + 60, pad.x1 - 60, y1 - 60), 190, 220);
                if cuts.len() < 2 { bail!("strap {n}: {} Via1", cuts.len()); }
                for v in cuts { rc.rect(layers::VIA1, v); }
                if !labelled.contains(n) { rc.net_label(Metal::M2, pad.cx(), (y0 + y1) / 2, n); labelled.push(n.clone()); }
            }
            let hgt = ty;
            let to_global = |t: &Rect| if r.mirror { Rect::new(t.x0, y + hgt - t.y1, t.x1, y + hgt - t.y0) } else { t.shift(0, y) };
            for (n, tr) in &track {
                if let Some(_) = vx.get(&(si, n.clone())) { vjoin.entry((si, n.clone())).or_default().push(to_global(tr)); }
                let base = n.strip_suffix("*star").unwrap_or(n);
                if !ports.iter().any(|p| p == base) && !labelled.contains(n) && !n.ends_with("*star") {
                    rc.net_label(Metal::M4, tr.x0 + 150, tr.cy(), n);
                    labelled.push(n.clone());
                }
            }
            if r.mirror {
                let mut w = Cell::new("w");
                w.inst(&std::sync::Arc::new(rc), 0, y + hgt, crate::layout::Orient::MX);
                c.add(&w, 0, 0);
            } else {
                c.add(&rc, 0, y);
            }
            y += hgt + ROW_GAP;
            top = top.max(y);
        }
    }
    // band of Metal4 tracks above everything for the nets that leave their stage
    let band0 = top + 3000;
    let x_left = -4000;
    let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    for ((_, n), x) in &vx {
        if n.ends_with("*star") || !global(n) { continue; }
        let w = if is_supply(n) { SUP_W } else { SIG_W };
        let e = spans.entry(n.clone()).or_insert((x - w / 2, x + w / 2));
        e.0 = e.0.min(x - w / 2);
        e.1 = e.1.max(x + w / 2);
        // a signal port's pin sits on its own track (no run to the left edge: the stage-alone
        // extraction would count that wire); supplies reach the left edge
        if ports.contains(n) && is_supply(n) { e.0 = x_left; }
        if ports.contains(n) && !is_supply(n) { e.1 = e.1.max(e.0 + 1500); }
    }
    let mut order: Vec<(String, (i64, i64))> = spans.into_iter().collect();
    let rank = |n: &str| if is_supply(n) { 0 } else if ports.iter().any(|p| p == n) { 1 } else { 2 };
    order.sort_by_key(|(n, (a, _))| (rank(n), ports.iter().position(|p| p == n).unwrap_or(0), *a));
    let mut brows: Vec<(i64, i64, Vec<i64>)> = vec![];
    let mut band: BTreeMap<String, Rect> = BTreeMap::new();
    let mut y = band0;
    for (n, (a, b)) in order {
        let h = track_w(&n);
        let slot = brows.iter_mut().find(|r| r.1 == h && r.2.iter().all(|&e| e + 1500 < a));
        let y0 = match slot { Some(r) => { r.2.push(b); r.0 } None => { brows.push((y, h, vec![b])); let y0 = y; y += h + 600; y0 } };
        let tr = Rect::new(a, y0, b, y0 + h);
        c.rect(Metal::M4.draw(), tr);
        band.insert(n, tr);
    }
    // the verticals: Via4 on each row track, up to the band
    let mut joins = vec![];
    for ((si, n), x) in &vx {
        let si = *si;
        let base = n.strip_suffix("*star").unwrap_or(n).to_string();
        let w = if is_supply(n) || n.ends_with("*star") { SUP_W } else { SIG_W };
        let mut trs = vjoin.get(&(si, n.clone())).cloned().unwrap_or_default();
        let (mut y0, mut y1) = (i64::MAX, i64::MIN);
        for tr in &trs { y0 = y0.min(tr.y0); y1 = y1.max(tr.y1); }
        if n.ends_with("*star") {
            // the star joins gnd at its vertical: Metal5 up to the top gnd track of the stage
            let g = vjoin.get(&(si, "gnd".to_string())).cloned().unwrap_or_default();
            let gt = g.iter().max_by_key(|r| r.y0).copied().ok_or_else(|| anyhow::anyhow!("no gnd track for the star"))?;
            if gt.x0 > x - w / 2 || gt.x1 < x + w / 2 { bail!("star vertical outside the gnd track"); }
            trs.push(gt);
            y0 = y0.min(gt.y0); y1 = y1.max(gt.y1);
        }
        if let Some(bt) = band.get(&base) {
            let j = Rect::new(x - w / 2, bt.y0, x + w / 2, bt.y1);
            via::via_stack(&mut c, Metal::M4, Metal::M5, j)?;
            joins.push((base.clone(), j));
            y1 = y1.max(bt.y1);
        }
        for tr in &trs { via::via_stack(&mut c, Metal::M4, Metal::M5, Rect::new(x - w / 2, tr.y0, x + w / 2, tr.y1))?; }
        if y0 < y1 { c.rect(Metal::M5.draw(), Rect::new(x - w / 2, y0, x + w / 2, y1)); }
    }
    let mut pins = vec![];
    for p in ports {
        let tr = band[p];
        let pr = Rect::new(tr.x0, tr.y0, tr.x0 + 1500, tr.y1);
        c.pin(Metal::M4, pr, p);
        let dir = if is_supply(p) { Direction::Inout } else if p.starts_with('o') || p.starts_with("vcm") { Direction::Output } else { Direction::Input };
        pins.push(LefPinSpec { net: p.clone(), metal: Metal::M4, rect: pr, dir });
    }
    let _ = gnd_star;
    c.boundary();
    Ok(DivLayout { cell: c, pins, columns: all_rows.iter().map(|r| r.len()).sum(), joins })
}

/// The CML chain of `div`, compact rows.
pub fn layout(div: &Divider) -> Result<DivLayout> {
    let st: Vec<Vec<Vec<Dev>>> = chain_devices(div)?.iter().map(|g| stage_rows(g)).collect();
    draw_rows(&st, &chain_ports(div), CELL)
}

/// Stage groups (as `chain_devices`) drawn as compact rows.
pub fn draw_groups(groups: &[Vec<Dev>], ports: &[String], name: &str) -> Result<DivLayout> {
    let st: Vec<Vec<Vec<Dev>>> = groups.iter().map(|g| stage_rows(g)).collect();
    draw_rows(&st, ports, name)
}

#[cfg(test)]
mod tests {
    #[test]
    fn rows_hold_every_device_once() {
        let div = super::Divider::default();
        for g in super::chain_devices(&div).unwrap() {
            let rows = super::stage_rows(&g);
            let mut names: Vec<String> = rows.iter().flatten().map(|d| d.name.clone()).collect();
            names.sort();
            let mut want: Vec<String> = g.iter().map(|d| d.name.clone()).collect();
            want.sort();
            assert_eq!(names, want);
            // the latch rows hold both latches' six npn13G2 and two loads each
            assert!(rows[0].iter().filter(|d| d.model == "npn13G2").count() >= 7);
        }
        // the emitter-degeneration resistors (reference and sinks) are the star returns
        let g = &super::chain_devices(&div).unwrap()[0];
        let star = super::star_resistors(g);
        assert!(star.iter().any(|n| n.ends_with("brefr")) && star.iter().any(|n| n.ends_with("msre")), "{star:?}");
        assert!(!star.iter().any(|n| n.ends_with("rlp")));
    }
}
