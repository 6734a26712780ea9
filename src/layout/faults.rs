//! Planted faults, for showing that each checker fails.  Each takes a cell (flattened first) and
//! returns a faulty copy; the source cell and its generator are never touched.  They work on any
//! cell from this module or read back with `Cell::from_gds`, so `lobench faults` can plant them in
//! every cell:
//! - `widen_device(cell, k, dw)`: the k-th transistor channel (Activ crossed by GatPoly, ordered by
//!   position) grows by `dw` nm across its gates -> LVS must report a width mismatch.
//! - `short_nets(cell, a, b)`: a Metal5 strap between the net labels `a` and `b`, with via stacks down
//!   to each label's metal -> LVS mismatch.
//! - `remove_via(cell, layer, region)`: every cut of `layer` touching `region` removed -> open net.
//! - `open_net(cell, net)`: the metal island under the net label `net` loses every cut (below and above) that
//!   touches it -> the net opens, whatever the cell (use it where no single via is known).
//! - `cut_spacing(cell, metal, gap)`: the closest pair of separate shapes on `metal` is brought to
//!   `gap` nm apart by stretching one of them -> DRC spacing error (M1.b is 180 nm).

use super::{layers as ly, via, Cell, Layer, Metal, Rect};
use anyhow::{bail, Result};

/// Transistor channels: (Activ rect index in the flat cell, the gates crossing it), ordered by (x, y).
fn channels(c: &Cell) -> Vec<(usize, Vec<usize>)> {
    let gates: Vec<(usize, Rect)> = c.shapes.iter().enumerate().filter(|(_, s)| s.layer == ly::GATPOLY).map(|(i, s)| (i, s.rect)).collect();
    let mut out: Vec<(usize, Vec<usize>)> = vec![];
    for (i, s) in c.shapes.iter().enumerate() {
        if s.layer != ly::ACTIV { continue; }
        // a channel: a gate crosses the Activ completely in one direction
        let g: Vec<usize> = gates.iter().filter(|(_, g)| (g.y0 < s.rect.y0 && g.y1 > s.rect.y1 && g.x0 > s.rect.x0 && g.x1 < s.rect.x1)
            || (g.x0 < s.rect.x0 && g.x1 > s.rect.x1 && g.y0 > s.rect.y0 && g.y1 < s.rect.y1)).map(|(j, _)| *j).collect();
        if !g.is_empty() { out.push((i, g)); }
    }
    out.sort_by_key(|(i, _)| (c.shapes[*i].rect.x0, c.shapes[*i].rect.y0));
    out
}

/// Grow the k-th channel's width by `dw` nm (gates stretched with it).
pub fn widen_device(cell: &Cell, k: usize, dw: i64) -> Result<Cell> {
    let mut c = cell.flatten();
    let ch = channels(&c);
    let Some((ai, gates)) = ch.get(k).cloned() else { bail!("widen_device: cell {} has {} channels, asked for #{k}", c.name, ch.len()) };
    let a = c.shapes[ai].rect;
    let vertical = { let g = c.shapes[gates[0]].rect; g.y0 < a.y0 && g.y1 > a.y1 };
    let poly: Vec<usize> = c.shapes.iter().enumerate().filter(|(_, s)| s.layer == ly::GATPOLY).map(|(i, _)| i).collect();
    if vertical {
        c.shapes[ai].rect.y1 += dw;
        for j in poly { let g = &mut c.shapes[j].rect; if g.x0 >= a.x0 && g.x1 <= a.x1 && g.y0 < a.y1 && g.y1 > a.y1 { g.y1 += dw; } }
    } else {
        c.shapes[ai].rect.x1 += dw;
        for j in poly { let g = &mut c.shapes[j].rect; if g.y0 >= a.y0 && g.y1 <= a.y1 && g.x0 < a.x1 && g.x1 > a.x1 { g.x1 += dw; } }
    }
    Ok(c)
}

/// Strap the labelled nets `a` and `b` together on Metal5.
pub fn short_nets(cell: &Cell, a: &str, b: &str) -> Result<Cell> {
    let mut c = cell.flatten();
    let find = |n: &str| c.labels.iter().find(|l| l.text == n && l.layer.datatype == 25 && Metal::from_gds(l.layer.layer).is_some()).cloned();
    let (Some(la), Some(lb)) = (find(a), find(b)) else { bail!("short_nets: no net label '{a}' or '{b}' in {}", c.name) };
    for l in [&la, &lb] {
        let m = Metal::from_gds(l.layer.layer).unwrap();
        if m < Metal::M5 { via::via_stack_at(&mut c, m, Metal::M5, l.x, l.y); }
    }
    c.path(Metal::M5.draw(), &[(la.x, la.y), (lb.x, la.y), (lb.x, lb.y)], 400);
    Ok(c)
}

/// Remove every cut of `layer` (Cont, Via1.., TopVia..) touching `region`.
pub fn remove_via(cell: &Cell, layer: Layer, region: Rect) -> Result<Cell> {
    if !ly::is_cut(layer) { bail!("remove_via: {layer:?} is not a cut layer"); }
    let mut c = cell.flatten();
    let n0 = c.shapes.len();
    c.shapes.retain(|s| !(s.layer == layer && s.rect.touches(&region)));
    if c.shapes.len() == n0 { bail!("remove_via: no {layer:?} cut in {region:?}"); }
    Ok(c)
}

/// Remove every cut touching the metal island (touching rects on one metal) that carries the label `net`.
pub fn open_net(cell: &Cell, net: &str) -> Result<Cell> {
    let mut c = cell.flatten();
    let Some(lab) = c.labels.iter().find(|l| l.text == net && l.layer.datatype == 25 && Metal::from_gds(l.layer.layer).is_some()).cloned()
        else { bail!("open_net: no net label '{net}' in {}", c.name) };
    let m = Metal::from_gds(lab.layer.layer).unwrap();
    let rects: Vec<Rect> = c.shapes_on(m.draw());
    let mut island: Vec<Rect> = rects.iter().filter(|r| r.contains_pt(lab.x, lab.y)).cloned().collect();
    if island.is_empty() { bail!("open_net: label '{net}' is not on a {m:?} shape"); }
    loop {
        let more: Vec<Rect> = rects.iter().filter(|r| !island.contains(r) && island.iter().any(|i| i.touches(r))).cloned().collect();
        if more.is_empty() { break; }
        island.extend(more);
    }
    let below: Option<Layer> = if m == Metal::M1 { Some(ly::CONT) } else { super::layers::METALS.get(m.index() - 1).and_then(|x| x.via_up()) };
    let mut cuts: Vec<Layer> = below.into_iter().collect();
    if let Some(v) = m.via_up() { cuts.push(v); }
    if m == Metal::M5 || m == Metal::TM1 { cuts.push(ly::VMIM); }
    let n0 = c.shapes.len();
    c.shapes.retain(|s| !(cuts.contains(&s.layer) && island.iter().any(|i| i.intersects(&s.rect))));
    if c.shapes.len() == n0 { bail!("open_net: no cut touches the {m:?} island of '{net}'"); }
    Ok(c)
}

/// Separation of two disjoint rects that face each other (projections overlap): (gap, horizontal?).
fn facing_gap(a: &Rect, b: &Rect) -> Option<(i64, bool)> {
    let yo = a.y0 < b.y1 && b.y0 < a.y1;
    let xo = a.x0 < b.x1 && b.x0 < a.x1;
    if yo && !xo { let g = if a.x1 <= b.x0 { b.x0 - a.x1 } else { a.x0 - b.x1 }; if g > 0 { return Some((g, true)); } }
    if xo && !yo { let g = if a.y1 <= b.y0 { b.y0 - a.y1 } else { a.y0 - b.y1 }; if g > 0 { return Some((g, false)); } }
    None
}

/// Bring the closest facing pair of separate `metal` shapes to `gap` nm by stretching one.
pub fn cut_spacing(cell: &Cell, metal: Metal, gap: i64) -> Result<Cell> {
    let mut c = cell.flatten();
    let idx: Vec<usize> = c.shapes.iter().enumerate().filter(|(_, s)| s.layer == metal.draw()).map(|(i, _)| i).collect();
    let mut best: Option<(i64, usize, usize, bool)> = None;
    for (p, &i) in idx.iter().enumerate() {
        for &j in &idx[p + 1..] {
            let (a, b) = (c.shapes[i].rect, c.shapes[j].rect);
            let Some((g, horiz)) = facing_gap(&a, &b) else { continue };
            if g <= gap { continue; }
            // the space between them must be empty, or stretching does not narrow a real gap
            let between = if horiz { Rect::new(a.x1.min(b.x1), a.y0.max(b.y0), a.x0.max(b.x0), a.y1.min(b.y1)) }
                          else { Rect::new(a.x0.max(b.x0), a.y1.min(b.y1), a.x1.min(b.x1), a.y0.max(b.y0)) };
            if idx.iter().any(|&k| k != i && k != j && c.shapes[k].rect.intersects(&between)) { continue; }
            if best.map(|(bg, ..)| g < bg).unwrap_or(true) { best = Some((g, i, j, horiz)); }
        }
    }
    let Some((g, i, j, horiz)) = best else { bail!("cut_spacing: no facing pair of {metal:?} shapes wider apart than {gap} nm") };
    let d = g - gap;
    let (a, b) = (c.shapes[i].rect, c.shapes[j].rect);
    let r = &mut c.shapes[i].rect;
    match (horiz, a.x1 <= b.x0, a.y1 <= b.y0) {
        (true, true, _) => r.x1 += d,
        (true, false, _) => r.x0 -= d,
        (false, _, true) => r.y1 += d,
        (false, _, false) => r.y0 -= d,
    }
    Ok(c)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn spacing_cut_brings_shapes_to_gap() {
        let mut c = Cell::new("t");
        c.rect(ly::M1, Rect::new(0, 0, 200, 1000)).rect(ly::M1, Rect::new(600, 0, 800, 1000)).rect(ly::M1, Rect::new(5000, 0, 5200, 1000));
        let f = cut_spacing(&c, Metal::M1, 100).unwrap();
        let r = f.shapes_on(ly::M1);
        assert_eq!(r[0], Rect::new(0, 0, 500, 1000));
    }
    #[test]
    fn remove_via_refuses_when_nothing_removed() {
        let mut c = Cell::new("t");
        c.rect(ly::VIA1, Rect::new(0, 0, 190, 190));
        assert!(remove_via(&c, ly::VIA1, Rect::new(1000, 1000, 2000, 2000)).is_err());
        assert_eq!(remove_via(&c, ly::VIA1, Rect::new(0, 0, 10, 10)).unwrap().shapes.len(), 0);
    }
}
