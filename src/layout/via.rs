//! Via stacks and contact arrays, sized by the SG13G2 layout rules
//! (SG13G2_os_layout_rules: Cnt.a/b, V1.a/b/c1, Vn.*, TV1.*, TV2.*).
//! Enclosures are taken as the larger of the side/end rules on every side,
//! so an array is legal whatever direction the wire leaves in.

use super::{layers, Cell, Layer, Metal, Rect};
use anyhow::{bail, Result};

/// A cut layer with its size, spacing and enclosures [nm].
#[derive(Clone, Copy, Debug)]
pub struct Cut {
    pub layer: Layer, pub size: i64, pub space: i64, pub encl_below: i64, pub encl_above: i64,
    /// Space in one direction for arrays of more than 3 x 3 cuts (V1.b1 .. V4.b1: 0.29).
    pub space_array: i64,
}

/// Cont: 0.16 square, 0.18 space (Cnt.a/b), Activ/GatPoly enclosure 0.07 (Cnt.c/d), Metal1 end cover 0.05 (M1.c1).
pub const CONT: Cut = Cut { layer: layers::CONT, size: 160, space: 180, encl_below: 70, encl_above: 50, space_array: 180 };

/// The cut above `m` (Via1..Via4 0.19/0.22 with 0.05 ends; TopVia1 0.42/0.42, M5 0.1, TM1 0.42; TopVia2 0.9/1.06, 0.5).
pub fn cut_above(m: Metal) -> Option<Cut> {
    let l = m.via_up()?;
    Some(match m {
        Metal::M1 | Metal::M2 | Metal::M3 | Metal::M4 => Cut { layer: l, size: 190, space: 220, encl_below: 50, encl_above: 50, space_array: 290 },
        Metal::M5 => Cut { layer: l, size: 420, space: 420, encl_below: 100, encl_above: 420, space_array: 420 },
        Metal::TM1 => Cut { layer: l, size: 900, space: 1060, encl_below: 500, encl_above: 500, space_array: 1060 },
        Metal::TM2 => return None,
    })
}

/// Minimum metal area (M1.d 0.09 um2, Mx.d 0.144 um2) expressed as a square side [nm].
pub fn min_square(m: Metal) -> i64 { match m { Metal::M1 => 300, Metal::TM1 => 1640, Metal::TM2 => 2000, _ => 380 } }

/// Positions (lower-left corners) of the largest array of `size` cuts at `space` that fits in `r`,
/// centred.  Empty if not even one fits.
pub fn array_in(r: Rect, size: i64, space: i64) -> Vec<Rect> {
    let n = |len: i64| if len < size { 0 } else { (len - size) / (size + space) + 1 };
    let (nx, ny) = (n(r.w()), n(r.h()));
    let mut out = vec![];
    if nx == 0 || ny == 0 { return out; }
    let span = |k: i64| k * size + (k - 1) * space;
    // centre on a 5 nm grid
    let ox = r.x0 + ((r.w() - span(nx)) / 2) / 5 * 5;
    let oy = r.y0 + ((r.h() - span(ny)) / 2) / 5 * 5;
    for i in 0..nx { for j in 0..ny {
        let x = ox + i * (size + space); let y = oy + j * (size + space);
        out.push(Rect::new(x, y, x + size, y + size));
    } }
    out
}

/// The cut array of `cut` in `r`: `array_in` at the cut's space; if that gives more than 3 x 3, the rows are
/// re-spaced at `space_array` (the big-array rule needs it in one direction only).
pub fn cut_array(cut: &Cut, r: Rect) -> Vec<Rect> {
    let n = |len: i64, sp: i64| if len < cut.size { 0 } else { (len - cut.size) / (cut.size + sp) + 1 };
    if n(r.w(), cut.space) > 3 && n(r.h(), cut.space) > 3 && cut.space_array > cut.space {
        let xs = array_in(Rect::new(r.x0, r.y0, r.x1, r.y0 + cut.size), cut.size, cut.space);
        let ys = array_in(Rect::new(r.x0, r.y0, r.x0 + cut.size, r.y1), cut.size, cut.space_array);
        let mut out = vec![];
        for x in &xs { for y in &ys { out.push(Rect::new(x.x0, y.y0, x.x1, y.y1)); } }
        return out;
    }
    array_in(r, cut.size, cut.space)
}

/// Fill `r` with a cut array for every level from `bottom` to `top`, and draw each metal over `r`.
/// Errors if `r` is too small for one cut at some level.  Returns the number of cuts per level.
pub fn via_stack(c: &mut Cell, bottom: Metal, top: Metal, r: Rect) -> Result<Vec<usize>> {
    if bottom > top { bail!("via_stack: bottom {bottom:?} above top {top:?}"); }
    let mut counts = vec![];
    let mut m = bottom;
    c.rect(m.draw(), r);
    while m < top {
        let cut = cut_above(m).unwrap();
        let e = cut.encl_below.max(cut.encl_above);
        let inner = Rect { x0: r.x0 + e, y0: r.y0 + e, x1: r.x1 - e, y1: r.y1 - e };
        let cuts = if inner.w() > 0 && inner.h() > 0 { cut_array(&cut, inner) } else { vec![] };
        if cuts.is_empty() { bail!("via_stack: {:?} too small for a {:?} cut ({} nm + 2 x {} nm enclosure)", r, cut.layer, cut.size, e); }
        counts.push(cuts.len());
        for v in cuts { c.rect(cut.layer, v); }
        m = m.up().unwrap();
        c.rect(m.draw(), r);
    }
    Ok(counts)
}

/// A minimal single-cut stack centred on (cx, cy): each metal is a square big enough for its cuts'
/// enclosures and the minimum-area rule.  Returns the landing square on `top`.
pub fn via_stack_at(c: &mut Cell, bottom: Metal, top: Metal, cx: i64, cy: i64) -> Rect {
    let mut m = bottom;
    let mut last = Rect::centered(cx, cy, min_square(m), min_square(m));
    while m < top {
        let cut = cut_above(m).unwrap();
        let side_lo = (cut.size + 2 * cut.encl_below).max(min_square(m));
        let up = m.up().unwrap();
        let side_hi = (cut.size + 2 * cut.encl_above).max(min_square(up));
        c.rect(m.draw(), Rect::centered(cx, cy, side_lo.max(last.w()), side_lo.max(last.w())));
        c.rect(cut.layer, Rect::centered(cx, cy, cut.size, cut.size));
        last = Rect::centered(cx, cy, side_hi, side_hi);
        m = up;
    }
    c.rect(m.draw(), last);
    last
}

/// Cont array into `r` (the Activ or GatPoly region to contact; enclosure `encl` inside it), with Metal1
/// over the array extended 0.05 at every side.  Returns the Metal1 rect.
pub fn contacts(c: &mut Cell, r: Rect, encl: i64) -> Result<Rect> {
    let inner = Rect { x0: r.x0 + encl, y0: r.y0 + encl, x1: r.x1 - encl, y1: r.y1 - encl };
    let cuts = if inner.w() > 0 && inner.h() > 0 { array_in(inner, CONT.size, CONT.space) } else { vec![] };
    if cuts.is_empty() { bail!("contacts: {r:?} too small for a contact"); }
    let mut bb = cuts[0];
    for v in &cuts { bb = bb.union(v); c.rect(CONT.layer, *v); }
    let m1 = bb.grow(CONT.encl_above);
    c.rect(layers::M1, m1);
    Ok(m1)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn arrays_fit_and_centre() {
        let v = array_in(Rect::new(0, 0, 190, 1000), 190, 220);
        // (1000 - 190) / 410 + 1 = 2 cuts, 600 nm span, centred with 200 nm each side
        assert_eq!(v, vec![Rect::new(0, 200, 190, 390), Rect::new(0, 610, 190, 800)]);
        assert!(array_in(Rect::new(0, 0, 180, 1000), 190, 220).is_empty());
        // 5 x 5 at 0.22 -> rows re-spaced at 0.29 (V1.b1)
        let c = cut_above(Metal::M1).unwrap();
        let v = cut_array(&c, Rect::new(0, 0, 1900, 1900));
        let mut ys: Vec<i64> = v.iter().map(|r| r.y0).collect(); ys.sort(); ys.dedup();
        assert!(ys.windows(2).all(|w| w[1] - w[0] == 190 + 290), "{ys:?}");
        let mut xs: Vec<i64> = v.iter().map(|r| r.x0).collect(); xs.sort(); xs.dedup();
        assert_eq!(xs.len(), 5);
    }
}
