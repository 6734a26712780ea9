//! Whole-PLL layout: every block is a child cell from its own cell's public generator (hierarchy
//! kept: `vco_core`, `divider` (the assembled divider of `cells/divider/assembled.rs`: CML chain +
//! CML-to-CMOS interface + counter, one cell with the kit stdcells as its children), `pfd`, `cp`,
//! `loop_filter`), placed by a floor plan computed from their bounding boxes and pins, and joined by
//! top-level routes.  No block geometry is copied: when a block's generator changes, the plan and the
//! routes follow.
//!
//! Floor plan (y up): two rows of columns around one horizontal routing channel, e.g.
//!
//! ```text
//!   upper row:  | VCO core | divider, loop filter | pump | PFD |
//!   ------------  stack band / channel (one horizontal Metal4 track per net) / stack band  ----
//!   lower row:  | VCO output buffer (transposed: ~2.1 mm along the channel, 69 um tall)  |
//! ```
//!
//! The VCO sits at the left edge with its tank pins (tp/tm) facing the channel; the output buffer
//! (`cells/vco/buffer_layout.rs`, held transposed in the wrapper cell `vco_buf_t`) lies under it with its
//! tp/tm pins facing the channel, its tank pair centred under the VCO's (symmetric tank routes,
//! `tank_path_um`); the divider's clock input is on the same tank nets.  The buffer's outputs, bias
//! and the (undrawn) load spiral's terminals are top-level ports.  Which block goes into which column
//! is not fixed: `plan_specs()` lists a few arrangements, each is laid out and routed, and the one with
//! the smallest bounding box is kept (`PllLayout::plan`, `tried`).
//!
//! Routing: every block pin leaves its block on one layer ("escape") towards the channel if the
//! block is the one next to the channel in its column and that way is free, else sideways into the
//! gap beside its column; a via stack takes it to Metal5, a Metal5 vertical runs to the net's Metal4
//! track in the channel, and a Via4 stack joins them.  Escapes are checked against the block's own
//! (flattened) geometry before they are drawn (`free`): a path that would touch another net's metal
//! is not taken; one escape per pin is chosen by a depth-first search so that no two nets' escapes
//! come too close, and a pin with no way out of its own shape leaves from another shape of its net
//! (`net_component`).  The top cell carries a pin (metal, pin shape, text) for every port net and a
//! text for every internal one.  Slots (reserved empty areas for blocks without a generator) are
//! still supported, none is used now.
use crate::cells::pfd::layout::{kit_lef, read_lef_cell};
use crate::layout::{via, Cell, Metal, Orient, Rect};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::sync::Arc;

pub const CELL: &str = "pll_top";

/// Clearance from a block's (effective) bounding box to any top-level shape.
const MARGIN: i64 = 3000;
/// Signal and supply wire widths on the top level.
const W_SIG: i64 = 800;
const W_SUP: i64 = 4000;
/// Space between top-level wires (well above every Metal2-Metal5 rule, wide-metal ones included).
const SPACE: i64 = 1000;
/// RF nets: a block carrying one must be the first of its column (next to the channel).
const RF_NETS: [&str; 4] = ["vco_tp", "vco_tm", "div_inp", "div_inn"];
/// Nets drawn with supply width.
const SUPPLIES: [&str; 3] = ["vdd", "vdd_cml", "vss"];

/// One block as the top level sees it.
#[derive(Clone)]
pub struct Block {
    pub name: &'static str,
    pub cell: Arc<Cell>,
    /// (block pin, metal, rect) in the cell's coordinates.
    pub pins: Vec<(String, Metal, Rect)>,
    /// The block's SPICE subcircuits (the ones its own sign-off turns into CDL) and its subckt name.
    pub spice: String,
    pub subckt: String,
    /// block pin -> top-level net (every port of the subckt).
    pub map: BTreeMap<String, String>,
    /// True if it holds kit stdcells as ghost instances (their extent comes from the kit LEF).
    pub ghosts: bool,
    /// Kit device models that the kit LVS extracts in the top cell, not in this block (see `hoisted`).
    pub hoist: Vec<String>,
}

/// The kit's inductor3 takes its substrate terminal from the chip-wide pwell (ind_derivations.lvs:
/// `pwell.and(ind_drw)`), so in a hierarchy its device comes out in the top cell, whatever cell the
/// spiral is drawn in (measured: `L$1 vco_tp vco_tm vdd vss inductor3` in pll_top, vco_core without
/// it and without a vdd pin).  The reference says the same: the device lines of `models` move out of
/// `.subckt name` (returned, in the block's pin names), and ports no device of the block uses any
/// more leave its header.  Returns (new text, hoisted lines, ports kept).
pub fn hoisted(cdl: &str, name: &str, models: &[String]) -> Result<(String, Vec<String>, Vec<String>)> {
    let ports = subckt_ports(cdl, name)?;
    let mut body = vec![];
    let mut moved = vec![];
    let mut inside = false;
    for l in cdl.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() > 1 && t[0].eq_ignore_ascii_case(".subckt") { inside = t[1] == name; }
        if inside && !t.is_empty() && !t[0].starts_with(['.', '*']) && t.iter().any(|x| models.iter().any(|m| x.eq_ignore_ascii_case(m))) {
            moved.push(l.to_string());
            continue;
        }
        if t.first().map(|x| x.eq_ignore_ascii_case(".ends")).unwrap_or(false) { inside = false; }
        body.push(l.to_string());
    }
    // ports still used by a device line of the subckt
    let mut used = std::collections::BTreeSet::new();
    let mut inside = false;
    for l in &body {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() > 1 && t[0].eq_ignore_ascii_case(".subckt") { inside = t[1] == name; continue; }
        if t.first().map(|x| x.eq_ignore_ascii_case(".ends")).unwrap_or(false) { inside = false; }
        if inside { for x in &t { used.insert(x.to_string()); } }
    }
    let keep: Vec<String> = ports.iter().filter(|p| used.contains(*p)).cloned().collect();
    let text = body.iter().map(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() > 1 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == name { format!(".subckt {name} {}", keep.join(" ")) } else { l.clone() }
    }).collect::<Vec<_>>().join("\n") + "\n";
    Ok((text, moved, keep))
}

/// A reserved, empty slot for a block that is not drawn yet; `nets` end at its channel-facing edge.
#[derive(Clone)]
pub struct Slot { pub name: &'static str, pub w: i64, pub h: i64, pub nets: Vec<String>, pub why: &'static str }

pub enum Item { B(Block), S(Slot) }

fn lef_pins(p: &[crate::layout::lef::LefPinSpec]) -> Vec<(String, Metal, Rect)> { p.iter().map(|x| (x.net.clone(), x.metal, x.rect)).collect() }

/// Port names of `.subckt name` in `text`.
pub fn subckt_ports(text: &str, name: &str) -> Result<Vec<String>> {
    let mut joined = String::new();
    for l in text.lines() { if let Some(c) = l.strip_prefix('+') { joined.push(' '); joined.push_str(c); } else { joined.push('\n'); joined.push_str(l); } }
    joined.lines().find_map(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        (t.len() > 1 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == name).then(|| t[2..].iter().filter(|x| !x.contains('=')).map(|s| s.to_string()).collect())
    }).ok_or_else(|| anyhow!(".subckt {name} not found"))
}

fn mapping(ports: &[String], f: impl Fn(&str) -> String) -> BTreeMap<String, String> { ports.iter().map(|p| (p.clone(), f(p))).collect() }

/// Every drawn block, from its cell's own public generator, with its pins mapped to top-level nets.
pub fn blocks() -> Result<Vec<Block>> {
    use crate::cells::{cp, divider, filter, pfd, vco};
    let v = vco::Vco::default();
    let vl = vco::layout::layout(&v)?;
    let div = divider::Divider::default();
    let dv = divider::assembled::layout(&div)?;
    let pump = cp::ChargePump::default();
    let pl = cp::layout::layout(&pump)?;
    let pf = pfd::Pfd::default();
    let fl = pfd::layout::layout(&pf)?;
    let lf = filter::LoopFilter::default();
    let ll = filter::layout::layout(&lf)?;
    let mut out = vec![];
    // VCO core: the CDL of its own sign-off (the spiral as the kit's inductor3), already CDL.
    let sp = vco::layout::cdl(&v)?;
    let ports = subckt_ports(&sp, vco::layout::CELL)?;
    out.push(Block { name: "vco", cell: Arc::new(vl.cell), pins: vl.pins.clone(), subckt: vco::layout::CELL.into(), ghosts: false,
        map: mapping(&ports, |p| match p { "tp" => "vco_tp".into(), "tm" => "vco_tm".into(), "iref" => "vco_iref".into(), "vtune" => "vtune".into(),
            "vdd" => "vdd".into(), "vss" => "vss".into(), b => format!("band_{b}") }), spice: sp, hoist: vec!["inductor3".into()] });
    // the assembled divider (CML chain + CML-to-CMOS interface + counter): one child cell, its
    // own netlist (chain, interface and counter subckts + `.subckt divider`) as its CDL.
    let sp = divider::assembled::netlist(&div);
    let ports = subckt_ports(&sp, divider::assembled::CELL)?;
    out.push(Block { name: "divider", cell: Arc::new(dv.cell), pins: lef_pins(&dv.pins), subckt: divider::assembled::CELL.into(), ghosts: true,
        map: mapping(&ports, |p| match p { "vdd" => "vdd_cml".into(), "vddl" => "vdd".into(), "gnd" => "vss".into(), "cp" => "vco_tp".into(),
            "cn" => "vco_tm".into(), "out" => "fb".into(), "vcm" => "cml_vcm".into(), x if x.starts_with("ib") => format!("cml_{x}"), x => format!("cnt_{x}") }),
        spice: sp, hoist: vec![] });
    // the VCO output buffer (cells/vco/buffer_layout.rs): its own CDL (load spiral not drawn, its
    // terminals cp/cm are ports); tank in (AC-coupled), outputs and the spiral's nets to top pins
    // The buffer's generator stacks its rows in y (68 x 2130 um): it is placed transposed (two wrapper
    // cells, see `BUF_WRAP`, the hierarchy kept) so that it lies along the channel under the VCO with
    // its trunks (and pins) facing the channel.
    let bl = vco::buffer_layout::layout(&v)?;
    let (cell, pins) = turned(bl.cell, &bl.pins);
    let sp = vco::buffer_layout::cdl(&v)?;
    let ports = subckt_ports(&sp, vco::buffer_layout::CELL)?;
    let sp = sp + &wrapper_cdl(vco::buffer_layout::CELL, &ports);
    out.push(Block { name: "vco_buf", cell: Arc::new(cell), pins, subckt: BUF_WRAP.into(), ghosts: false,
        map: mapping(&ports, |p| match p { "tp" => "vco_tp".into(), "tm" => "vco_tm".into(), "vdd" => "vdd".into(), "vss" => "vss".into(),
            "cp" => "buf_ld_p".into(), "cm" => "buf_ld_m".into(), x => format!("buf_{x}") }), spice: sp, hoist: vec![] });
    let sp = pf.subckt(pfd::layout::CELL);
    let ports = subckt_ports(&sp, pfd::layout::CELL)?;
    out.push(Block { name: "pfd", cell: Arc::new(fl.cell), pins: lef_pins(&fl.pins), subckt: pfd::layout::CELL.into(), ghosts: true,
        map: mapping(&ports, |p| match p { "div" => "fb".into(), x => x.into() }), spice: sp, hoist: vec![] });
    let sp = pump.subckt(cp::layout::CELL);
    let ports = subckt_ports(&sp, cp::layout::CELL)?;
    out.push(Block { name: "cp", cell: Arc::new(pl.cell), pins: lef_pins(&pl.pins), subckt: cp::layout::CELL.into(), ghosts: false,
        map: mapping(&ports, |p| match p { "iref" => "cp_iref".into(), "out" => "cpout".into(), x => x.into() }), spice: sp, hoist: vec![] });
    let sp = lf.subckt(filter::layout::CELL);
    let ports = subckt_ports(&sp, filter::layout::CELL)?;
    out.push(Block { name: "loop_filter", cell: Arc::new(ll.cell), pins: lef_pins(&ll.pins), subckt: filter::layout::CELL.into(), ghosts: false,
        map: mapping(&ports, |p| match p { "cp" => "cpout".into(), "tune" => "vtune".into(), x => x.into() }), spice: sp, hoist: vec![] });
    for b in &out {
        for (p, _, _) in &b.pins { if !b.map.contains_key(p) { bail!("{}: pin {p} is not a port of .subckt {}", b.name, b.subckt); } }
        for p in b.map.keys() { if !b.pins.iter().any(|(q, _, _)| q == p) { bail!("{}: port {p} has no pin in the layout", b.name); } }
    }
    Ok(out)
}

/// Name of the wrapper cell that lays the VCO buffer along the channel: it holds `vco_buf` transposed
/// ((x, y) -> (y, x), GDS reflected + 90): the buffer's first rows (the tank coupling caps) at the left
/// end, next to the VCO, and its trunk channel (pins) along the top, facing the routing channel.
pub const BUF_WRAP: &str = "vco_buf_t";

/// The wrapper cell around `c` (see `BUF_WRAP`) and the pins transposed.
pub fn turned(c: Cell, pins: &[(String, Metal, Rect)]) -> (Cell, Vec<(String, Metal, Rect)>) {
    let mut w = Cell::new(BUF_WRAP);
    w.inst(&Arc::new(c), 0, 0, Orient::MXR90);
    let pins = pins.iter().map(|(n, m, r)| (n.clone(), *m, Rect::new(r.y0, r.x0, r.y1, r.x1))).collect();
    (w, pins)
}

/// The CDL of the wrapper (`BUF_WRAP`) around `.subckt inner` with `ports`.
fn wrapper_cdl(inner: &str, ports: &[String]) -> String {
    let p = ports.join(" ");
    format!(".subckt {BUF_WRAP} {p}\nXbuf {p} {inner}\n.ends {BUF_WRAP}\n")
}

/// The VCO buffer's load spiral (2 turns, w 6 um, s 2 um, outer 140 um; docs/vco-notes.md) is not drawn
/// (`cells/vco/buffer_layout.rs`); its footprint is reserved here as the kit's inductor PCell marks it:
/// the PCell's IND / filler-block octagon (`inductors_code.py`: d - 2 s + 60 um across, with d = outer -
/// 2 w = 128 um) is 184 x 184 um around the 140 um spiral (22 um on each side, 38 um on the lead side).
pub const SPIRAL_SLOT_UM: f64 = 184.0;

/// The slots of the blocks not drawn yet: the buffer's load spiral, its two terminals (buf_ld_p/m, the
/// buffer's cp/cm) routed to its channel edge.  Its centre tap (vdd) is not routed: the vdd track runs
/// along the same channel.
pub fn slots() -> Vec<Slot> {
    let s = crate::layout::um(SPIRAL_SLOT_UM);
    vec![Slot { name: "buf_spiral", w: s, h: s, nets: vec!["buf_ld_p".into(), "buf_ld_m".into()],
        why: "VCO buffer load spiral (140 um, 2 turns) + the kit PCell's keep-out: not drawn" }]
}

/// Nets that are ports of the top cell (everything but the internal loop nets).
pub fn is_port(net: &str) -> bool { !matches!(net, "fb" | "up" | "upb" | "dn" | "dnb" | "cpout" | "vtune") }

/// Where one pin leaves its block.
#[derive(Clone, Debug)]
struct Escape {
    net: String,
    /// Shapes in block coordinates: (metal or cut layer drawn via `via_stack`, rect).
    stack_at_pin: Option<(Metal, Metal, Rect)>,
    layer: Metal,
    /// The wire from the pin to the block edge + MARGIN, block coordinates.
    wire: Rect,
    dir: Dir,
    /// Width of the wire across its direction.
    width: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Dir { Down, Up, Left, Right }

fn space_of(m: Metal) -> i64 { match m { Metal::TM1 => 1700, Metal::TM2 => 2100, _ => 500 } }

/// The block's flattened shapes per metal (polygons by their bounding box), block coordinates.
fn metal_shapes(c: &Cell) -> BTreeMap<i16, Vec<Rect>> {
    let f = c.flatten();
    let mut m: BTreeMap<i16, Vec<Rect>> = BTreeMap::new();
    for s in &f.shapes { if Metal::from_gds(s.layer.layer).is_some() && s.layer.datatype == 0 { m.entry(s.layer.layer).or_default().push(s.rect); } }
    for p in &f.polys {
        if p.pts.is_empty() || Metal::from_gds(p.layer.layer).is_none() || p.layer.datatype != 0 { continue; }
        let (mut a, mut b) = (p.pts[0], p.pts[0]);
        for (x, y) in &p.pts { a.0 = a.0.min(*x); a.1 = a.1.min(*y); b.0 = b.0.max(*x); b.1 = b.1.max(*y); }
        m.entry(p.layer.layer).or_default().push(Rect::new(a.0, a.1, b.0, b.1));
    }
    m
}

/// True if `r` on `m` keeps its space to every shape of the block on `m` except those of the pin's
/// own net that touch the pin (`pin`) or the shapes touching those (one level: trunk + its pin).
fn free(shapes: &BTreeMap<i16, Vec<Rect>>, m: Metal, r: Rect, pin: &Rect) -> bool { free_by(shapes, m, r, pin, space_of(m)) }

fn free_by(shapes: &BTreeMap<i16, Vec<Rect>>, m: Metal, r: Rect, pin: &Rect, space: i64) -> bool {
    let Some(v) = shapes.get(&m.gds()) else { return true };
    let own: Vec<&Rect> = v.iter().filter(|s| s.touches(pin)).collect();
    v.iter().all(|s| !s.intersects(&r.grow(space)) || s.touches(pin) || own.iter().any(|o| o.contains(s)))
}

fn metals_between(a: Metal, b: Metal) -> Vec<Metal> {
    let (lo, hi) = if a < b { (a, b) } else { (b, a) };
    crate::layout::layers::METALS.iter().copied().filter(|m| *m >= lo && *m <= hi).collect()
}

/// Smallest square a stack between a and b needs (min area of each metal, cut + enclosures).
fn stack_min(a: Metal, b: Metal) -> i64 {
    let ms = metals_between(a, b);
    let mut s = ms.iter().map(|m| via::min_square(*m)).max().unwrap_or(0);
    for m in &ms[..ms.len() - 1] { let c = via::cut_above(*m).unwrap(); s = s.max(c.size + 2 * c.encl_below.max(c.encl_above)); }
    s
}

/// Find an escape for every pin of a block whose effective bbox is `eff`, trying `dirs` in order
/// (and for each direction the pin's own metal first, then the free metals Metal2-Metal5).
/// Every pin's escape candidates (free of the block's own metal, in preference order), then a
/// depth-first choice of one per pin such that no two nets' escapes come too close: the first
/// candidate of each pin unless an earlier pin's choice blocks it (then the earlier pin backs off
/// to its next candidate).
fn escapes(b: &Block, eff: Rect, dirs: &[Dir]) -> Result<Vec<Escape>> {
    let cands = candidates(b, eff, dirs)?;
    let clash = |a: &(Escape, Vec<(Metal, Rect)>), c: &(Escape, Vec<(Metal, Rect)>)| a.0.net != c.0.net
        && a.1.iter().any(|(x, r)| c.1.iter().any(|(y, q)| x == y && q.intersects(&r.grow(space_of(*x)))));
    let n = cands.len();
    let mut pick = vec![0usize; n];
    let mut i = 0;
    let mut steps = 0u64;
    let mut deepest = 0;
    while i < n {
        steps += 1;
        if steps > 2_000_000 { bail!("{}: escape search gave up (pin {} last failed)", b.name, b.pins[deepest].0); }
        let ok = pick[i] < cands[i].len() && (0..i).all(|j| !clash(&cands[j][pick[j]], &cands[i][pick[i]]));
        if ok { i += 1; deepest = deepest.max(i.min(n - 1)); if i < n { pick[i] = 0; } continue; }
        if pick[i] + 1 < cands[i].len() { pick[i] += 1; continue; }
        // back off
        loop {
            if i == 0 {
                let (pin, pm, pr) = &b.pins[deepest];
                bail!("{}: no free escape for pin {pin} ({:?} {:?}) in {:?}", b.name, pm, pr, dirs);
            }
            i -= 1;
            if pick[i] + 1 < cands[i].len() { pick[i] += 1; break; }
        }
    }
    Ok(cands.into_iter().zip(pick).map(|(c, k)| c.into_iter().nth(k).unwrap().0).collect())
}

/// Each pin's possible escapes with the shapes they draw (per metal), in preference order.
fn candidates(b: &Block, eff: Rect, dirs: &[Dir]) -> Result<Vec<Vec<(Escape, Vec<(Metal, Rect)>)>>> {
    let shapes = metal_shapes(&b.cell);
    let mut cuts: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    for sh in &b.cell.flatten().shapes { if crate::layout::layers::is_cut(sh.layer) { cuts.entry((sh.layer.layer, sh.layer.datatype)).or_default().push(sh.rect); } }
    let mut out = vec![];
    for (pin, pm, pr) in &b.pins {
        let mut found = pin_candidates(b, eff, dirs, &shapes, &cuts, pin, pm, pr);
        if found.is_empty() {
            // no way out of the pin itself: leave from another shape of its net (found by connectivity
            // through the block's own metal rectangles and cuts; kit cells and polygons not followed,
            // so the net is never over-estimated), the net's own shapes no longer count as obstacles
            let comp = net_component(&b.cell, *pm, *pr);
            let mut others = shapes.clone();
            for (m, r) in &comp { if let Some(v) = others.get_mut(&m.gds()) { v.retain(|x| x != r); } }
            let mut alts: Vec<(Metal, Rect)> = comp.iter().filter(|(m, r)| *m >= Metal::M2 && *m <= Metal::M4 && !(*m == *pm && r == pr)).cloned().collect();
            let dist = |r: &Rect| dirs.iter().map(|d| match d { Dir::Down => r.y0 - eff.y0, Dir::Up => eff.y1 - r.y1, Dir::Left => r.x0 - eff.x0, Dir::Right => eff.x1 - r.x1 }).min().unwrap_or(0);
            alts.sort_by_key(|(m, r)| (dist(r), *m, r.x0, r.y0));
            for (m, r) in alts.iter().take(20) { found.extend(pin_candidates(b, eff, dirs, &others, &cuts, pin, m, r)); }
        }
        if found.is_empty() { bail!("{}: no free escape for pin {pin} ({:?} {:?}) in {:?}", b.name, pm, pr, dirs); }
        out.push(found);
    }
    Ok(out)
}

/// The metal rectangles (flattened, polygons left out) connected to `pr` on `pm` through the cell's
/// own rectangles and cuts (a cut joins the metals below and above it where it lies inside both).
fn net_component(c: &Cell, pm: Metal, pr: Rect) -> Vec<(Metal, Rect)> {
    let f = c.flatten();
    let mets: Vec<(Metal, Rect)> = f.shapes.iter().filter(|s| s.layer.datatype == 0).filter_map(|s| Metal::from_gds(s.layer.layer).map(|m| (m, s.rect))).collect();
    let cuts: Vec<(Metal, Rect)> = f.shapes.iter().filter(|s| crate::layout::layers::is_cut(s.layer))
        .filter_map(|s| crate::layout::layers::METALS.iter().copied().find(|m| m.via_up() == Some(s.layer)).map(|m| (m, s.rect))).collect();
    let mut seen = vec![false; mets.len()];
    let mut stack: Vec<usize> = mets.iter().enumerate().filter(|(_, (m, r))| *m == pm && r.touches(&pr)).map(|(i, _)| i).collect();
    for i in &stack { seen[*i] = true; }
    while let Some(i) = stack.pop() {
        let (m, r) = mets[i];
        for (j, (n, q)) in mets.iter().enumerate() {
            if seen[j] { continue; }
            let joined = if *n == m { q.touches(&r) } else {
                let (lo, hi, rl, rh) = if m < *n { (m, *n, r, *q) } else { (*n, m, *q, r) };
                crate::layout::layers::METALS.iter().position(|x| *x == hi) == crate::layout::layers::METALS.iter().position(|x| *x == lo).map(|k| k + 1)
                    && cuts.iter().any(|(cm, cr)| *cm == lo && rl.contains(cr) && rh.contains(cr))
            };
            if joined { seen[j] = true; stack.push(j); }
        }
    }
    mets.iter().zip(seen).filter(|(_, s)| *s).map(|(x, _)| *x).collect()
}

#[allow(clippy::too_many_arguments)]
fn pin_candidates(b: &Block, eff: Rect, dirs: &[Dir], shapes: &BTreeMap<i16, Vec<Rect>>, cuts: &BTreeMap<(i16, i16), Vec<Rect>>,
    pin: &str, pm: &Metal, pr: &Rect) -> Vec<(Escape, Vec<(Metal, Rect)>)> {
    let dbg = std::env::var("LOBENCH_PLL_DEBUG").is_ok();
    let net = &b.map[pin];
    let sup = SUPPLIES.contains(&net.as_str());
    let mut found = vec![];
        for d in dirs {
            let horiz = matches!(d, Dir::Left | Dir::Right);
            let across = if horiz { pr.h() } else { pr.w() };
            // supplies towards the channel try the thick top metals first (IR drop along the escape),
            // everything else its own metal first
            let mut cands = if sup && !horiz && *pm >= Metal::M3 && !b.ghosts { vec![Metal::TM2, Metal::TM1, *pm] } else { vec![*pm] };
            for m in [Metal::M3, Metal::M4, Metal::M2, Metal::M5, Metal::TM1] { if !cands.contains(&m) { cands.push(m); } }
            for m in cands {
                if m == Metal::M1 && *pm != Metal::M1 { continue; }
                // Metal5 carries the verticals in the gaps: no sideways escape on it
                if horiz && m == Metal::M5 { continue; }
                let want = if sup { W_SUP } else { W_SIG };
                let mut w = want.min(across.max(m.min_width()));
                if m != *pm { w = w.max(stack_min(*pm, m)); }
                w = w.max(stack_min(m, Metal::M5)).max(m.min_width());
                let w = (w + 9) / 10 * 10;
                let (cx, cy) = ((pr.cx() / 5) * 5, (pr.cy() / 5) * 5);
                let wire = match d {
                    Dir::Down => Rect::new(cx - w / 2, eff.y0 - MARGIN, cx - w / 2 + w, cy + w / 2),
                    Dir::Up => Rect::new(cx - w / 2, cy - w / 2, cx - w / 2 + w, eff.y1 + MARGIN),
                    Dir::Left => Rect::new(eff.x0 - MARGIN, cy - w / 2, cx + w / 2, cy - w / 2 + w),
                    Dir::Right => Rect::new(cx - w / 2, cy - w / 2, eff.x1 + MARGIN, cy - w / 2 + w),
                };
                // a kit-stdcell block: Metal1 only straight out of an edge pin (the cells' Metal1 is not in `shapes`)
                if m == Metal::M1 || b.ghosts && m == Metal::M1 {
                    let inside = match d { Dir::Down => pr.y0 - eff.y0, Dir::Up => eff.y1 - pr.y1, Dir::Left => pr.x0 - eff.x0, Dir::Right => eff.x1 - pr.x1 };
                    if inside > 1500 { continue; }
                }
                if !free(&shapes, m, wire, pr) { if dbg { eprintln!("  {pin} {d:?} {m:?} w{w}: wire not free"); } continue; }
                let mut stack = None;
                // the escape's own shapes per metal: wire, pads of the stack at the pin, pads of the stack to
                // Metal5 at the wire's far end (outside the block) -- checked against the escapes already taken
                let mut mine: Vec<(Metal, Rect)> = vec![(m, wire)];
                // the block may already climb from the pin to `m` (its own stack under the pin: a shape on every
                // metal over the pin, a cut on every level near it, and its `m` shape under our wire): no second stack
                let pre_stacked = m > *pm && metals_between(*pm, m).iter().all(|x| shapes.get(&x.gds()).map(|v| v.iter().any(|r| r.intersects(pr))).unwrap_or(false))
                    && metals_between(*pm, m).iter().filter(|x| **x != m).all(|x| { let v = x.via_up().unwrap();
                        cuts.get(&(v.layer, v.datatype)).map(|cs| cs.iter().any(|c| c.intersects(&pr.grow(1000)))).unwrap_or(false) })
                    && shapes.get(&m.gds()).map(|v| v.iter().any(|r| r.intersects(pr) && r.intersects(&wire))).unwrap_or(false);
                if pre_stacked {
                    for x in metals_between(*pm, m) { mine.push((x, *pr)); }
                } else if m != *pm {
                    let s = Rect::centered(cx, cy, w, w);
                    if metals_between(*pm, m).iter().filter(|x| **x != *pm).any(|x| !free(&shapes, *x, s, pr)) { continue; }
                    // on the pin's own metal the pad may overhang the pin: 0.25 um to anything else (Mn.b 0.21, Mn.e 0.24)
                    if !free_by(&shapes, *pm, s, pr, 250) { continue; }
                    // no cut of the block under the pad on a cut level of the stack (two arrays would merge)
                    if metals_between(*pm, m).iter().filter(|x| **x != (*pm).max(m)).any(|x| {
                        let v = x.via_up().unwrap();
                        cuts.get(&(v.layer, v.datatype)).map(|cs| cs.iter().any(|c| c.intersects(&s.grow(600)))).unwrap_or(false)
                    }) { continue; }
                    // kit stdcells' own Metal1 is not in `shapes`: no stack pad beyond a Metal1 pin of theirs
                    if b.ghosts && *pm == Metal::M1 && !pr.contains(&s) { continue; }
                    stack = Some((*pm.min(&m), *pm.max(&m), s));
                    for x in metals_between(*pm, m) { mine.push((x, s)); }
                }
                let end = match d {
                    Dir::Down => Rect::new(wire.x0, wire.y0 - w, wire.x1, wire.y0),
                    Dir::Up => Rect::new(wire.x0, wire.y1, wire.x1, wire.y1 + w),
                    _ => wire,
                };
                if !horiz { for x in metals_between(m, Metal::M5) { mine.push((x, end)); } }
                found.push((Escape { net: net.clone(), stack_at_pin: stack, layer: m, wire, dir: *d, width: w }, mine));
            }
        }
    found
}

/// Effective bounding box: the cell's, with the kit stdcells' outlines (kit LEF) for ghost instances.
fn eff_bbox(b: &Block) -> Result<Rect> {
    let mut bb = b.cell.bbox().ok_or_else(|| anyhow!("{} is empty", b.name))?;
    if b.ghosts {
        let lef = std::fs::read_to_string(kit_lef())?;
        for i in &b.cell.insts {
            if !i.cell.shapes.is_empty() || i.orient != Orient::R0 { continue; }
            let lc = read_lef_cell(&lef, &i.cell.name)?;
            bb = bb.union(&Rect::new(i.dx, i.dy, i.dx + lc.w, i.dy + lc.h).grow(1000));
        }
    }
    Ok(bb)
}

/// The floor plan: upper row columns (each bottom-up), lower row columns (each top-down).
pub struct Plan { pub upper: Vec<Vec<Item>>, pub lower: Vec<Vec<Item>> }

/// A floor plan by name: (upper-row columns bottom-up, lower-row columns top-down).
pub type PlanSpec = (Vec<Vec<&'static str>>, Vec<Vec<&'static str>>);

/// How many of the enumerated plans (best estimate first) are laid out and routed.
pub const PLANS_ROUTED: usize = 60;

/// Item sizes and constraints the plan enumeration and its area estimate need.
struct ItemInfo { name: &'static str, w: i64, h: i64, pins: i64, first_only: bool, tank_x: Option<i64>, nets: Vec<(String, i64)> }

fn item_infos(bl: &[Block], sl: &[Slot]) -> Result<Vec<ItemInfo>> {
    let mut v = vec![];
    for b in bl {
        let eff = eff_bbox(b)?;
        let rf = b.map.values().any(|n| RF_NETS.contains(&n.as_str()));
        // the tank pair's mid x (block coordinates, from eff.x0) of the VCO and the buffer
        let tx: Vec<i64> = b.pins.iter().filter(|(p, _, _)| matches!(b.map[p].as_str(), "vco_tp" | "vco_tm")).map(|(_, _, r)| r.cx() - eff.x0).collect();
        let tank_x = (tx.len() == 2 && matches!(b.name, "vco" | "vco_buf")).then(|| (tx[0] + tx[1]) / 2);
        let nets = b.pins.iter().map(|(p, _, r)| (b.map[p].clone(), r.cx() - eff.x0)).collect();
        v.push(ItemInfo { name: b.name, w: eff.w(), h: eff.h(), pins: b.pins.len() as i64, first_only: rf, tank_x, nets });
    }
    for s in sl {
        let n = s.nets.len() as i64;
        let nets = s.nets.iter().enumerate().map(|(k, x)| (x.clone(), s.w * (k as i64 + 1) / (n + 1))).collect();
        v.push(ItemInfo { name: s.name, w: s.w, h: s.h, pins: 0, first_only: !s.nets.is_empty(), tank_x: None, nets });
    }
    Ok(v)
}

/// Every arrangement of the items around the channel: the VCO first in the upper row, the buffer
/// first in the lower row (its tank pins under the VCO's); each other item opens a new column (at
/// any place but the first, in either row) or stacks onto any column above its channel item.  Items
/// on an RF net and slots with nets only ever sit next to the channel.
fn enumerate(infos: &[ItemInfo]) -> Vec<PlanSpec> {
    let first_only = |n: &str| infos.iter().any(|i| i.name == n && i.first_only);
    let rest: Vec<&'static str> = infos.iter().map(|i| i.name).filter(|n| !matches!(*n, "vco" | "vco_buf")).collect();
    let mut out = vec![];
    fn go(rest: &[&'static str], spec: PlanSpec, fo: &dyn Fn(&str) -> bool, out: &mut Vec<PlanSpec>) {
        let Some((it, more)) = rest.split_first() else { out.push(spec); return };
        for row in 0..2 {
            let cols = if row == 0 { &spec.0 } else { &spec.1 };
            for ci in 1..=cols.len() {
                let mut s = spec.clone();
                let r = if row == 0 { &mut s.0 } else { &mut s.1 };
                r.insert(ci, vec![*it]);
                go(more, s, fo, out);
            }
            if fo(it) { continue; }
            for ci in 0..cols.len() {
                for k in 1..=cols[ci].len() {
                    let mut s = spec.clone();
                    let r = if row == 0 { &mut s.0 } else { &mut s.1 };
                    r[ci].insert(k, *it);
                    go(more, s, fo, out);
                }
            }
        }
    }
    go(&rest, (vec![vec!["vco"]], vec![vec!["vco_buf"]]), &first_only, &mut out);
    out
}

/// Area estimate of a plan [nm2] from the items' sizes alone (no routing): per column its widest
/// item + margins (+ a side-escape gap per pin of every item that is not next to the channel), per
/// row its tallest column; rows plus a 50 um channel; the lower row shifted so the buffer's tank
/// pair sits under the VCO's.  Second: a wire estimate [nm], the x distances between the column
/// centres of the items a sensitive net joins (`WIRE_WEIGHTS`).
fn estimate(spec: &PlanSpec, infos: &[ItemInfo]) -> (i64, i64) {
    let info = |n: &str| infos.iter().find(|i| i.name == n).unwrap();
    let row = |cols: &Vec<Vec<&'static str>>| -> (i64, i64, Vec<(&'static str, i64)>) {
        let (mut w, mut h, mut xs) = (0, 0, vec![]);
        for c in cols {
            let side: i64 = c.iter().skip(1).map(|n| info(n).pins * (W_SIG + SPACE)).sum();
            let cw = c.iter().map(|n| info(n).w).max().unwrap_or(0);
            for n in c { xs.push((*n, w + MARGIN + cw / 2)); }
            w += cw + 2 * MARGIN + if side > 0 { side + MARGIN } else { 0 };
            h = h.max(c.iter().map(|n| info(n).h).sum::<i64>() + (c.len() as i64 - 1) * (2 * MARGIN + 2 * W_SUP));
        }
        (w, h, xs)
    };
    let (wu, hu, xu) = row(&spec.0);
    let (wl, hl, mut xl) = row(&spec.1);
    let x0 = |xs: &[(&str, i64)], n: &str| xs.iter().find(|x| x.0 == n).map(|x| x.1 - info(n).w / 2).unwrap_or(0);
    let shift = match (info("vco").tank_x, info("vco_buf").tank_x) { (Some(a), Some(b)) => (x0(&xu, "vco") + a - x0(&xl, "vco_buf") - b).max(0), _ => 0 };
    for x in xl.iter_mut() { x.1 += shift; }
    // each item's pins at its column's x (items are centred in the estimate's columns)
    let wire = WIRE_WEIGHTS.iter().map(|(net, k)| {
        let xs: Vec<i64> = xu.iter().chain(xl.iter()).flat_map(|(n, cx)| { let i = info(n); i.nets.iter().filter(|x| x.0 == *net).map(move |x| cx - i.w / 2 + x.1) }).collect();
        k * (xs.iter().max().unwrap_or(&0) - xs.iter().min().unwrap_or(&0))
    }).sum();
    (wu.max(wl + shift) * (hu + hl + 50_000), wire)
}

/// (net, weight) of the wire estimate (the x span of the net's pins): the tank (VCO, buffer and the
/// divider's 20 GHz input), vtune (the sensitive line), the spiral's terminals, cpout, up, fb.
const WIRE_WEIGHTS: [(&str, i64); 6] = [("vco_tp", 3), ("vtune", 3), ("buf_ld_p", 2), ("cpout", 1), ("up", 1), ("fb", 1)];

/// The plans worth routing: every arrangement (`enumerate`) ranked by its area estimate, the first
/// `PLANS_ROUTED`.  Routing then decides (some do not route; the estimate misses the side gaps of
/// pins that cannot face the channel).
pub fn plan_specs(bl: &[Block], sl: &[Slot]) -> Result<Vec<PlanSpec>> {
    let infos = item_infos(bl, sl)?;
    let mut all: Vec<((i64, i64), PlanSpec)> = enumerate(&infos).into_iter().map(|s| (estimate(&s, &infos), s)).collect();
    // rank: area estimate, 2 % more per mm of weighted wire estimate
    let score = |e: (i64, i64)| e.0 as f64 * (1.0 + e.1 as f64 / 50e6);
    all.sort_by(|a, b| score(a.0).total_cmp(&score(b.0)).then_with(|| spec_name(&a.1).cmp(&spec_name(&b.1))));
    Ok(all.into_iter().take(PLANS_ROUTED).map(|x| x.1).collect())
}

/// The plan `spec` from the blocks and slots (each name used exactly once).
pub fn plan_of(spec: &PlanSpec, bl: &[Block], sl: &[Slot]) -> Result<Plan> {
    let mut used = std::collections::BTreeSet::new();
    let mut item = |n: &str| -> Result<Item> {
        if !used.insert(n.to_string()) { bail!("plan names {n} twice"); }
        if let Some(b) = bl.iter().find(|b| b.name == n) { return Ok(Item::B(b.clone())); }
        sl.iter().find(|s| s.name == n).map(|s| Item::S(s.clone())).ok_or_else(|| anyhow!("plan names unknown block {n}"))
    };
    let mut rows = vec![];
    for row in [&spec.0, &spec.1] {
        let mut r = vec![];
        for col in row { let mut c = vec![]; for n in col { c.push(item(n)?); } r.push(c); }
        rows.push(r);
    }
    for n in bl.iter().map(|b| b.name).chain(sl.iter().map(|s| s.name)) { if !used.contains(n) { bail!("plan leaves out {n}"); } }
    // a block on an RF net (the tank, the 20 GHz divider input) sits next to the channel: its pins go
    // straight to the channel, not up a gap beside its column (measured on the plan with the divider
    // above the pump: div_inp/div_inn ran ~550 um of 0.4 um Metal5 + 100 um of Metal4)
    for row in [&spec.0, &spec.1] {
        for col in row {
            for n in col.iter().skip(1) {
                if let Some(b) = bl.iter().find(|b| b.name == *n) {
                    if let Some(r) = b.map.values().find(|v| RF_NETS.contains(&v.as_str())) { bail!("{n} carries the RF net {r} but is not next to the channel"); }
                }
            }
        }
    }
    let lower = rows.pop().unwrap();
    let upper = rows.pop().unwrap();
    Ok(Plan { upper, lower })
}

/// The first plan (kept for callers that want one fixed arrangement).
pub fn plan() -> Result<Plan> { let (bl, sl) = (blocks()?, slots()); plan_of(&plan_specs(&bl, &sl)?[0], &bl, &sl) }

fn spec_name(s: &PlanSpec) -> String {
    let row = |r: &Vec<Vec<&str>>| r.iter().map(|c| c.join("/")).collect::<Vec<_>>().join(" | ");
    format!("upper [{}], lower [{}]", row(&s.0), row(&s.1))
}

/// A routed top level.
pub struct PllLayout {
    pub cell: Cell,
    /// Every top-level routing shape with its net: (net, metal, rect) (stacks not listed).
    pub routes: Vec<(String, Metal, Rect)>,
    /// Metal4 channel track of each net.
    pub tracks: BTreeMap<String, Rect>,
    /// Placed blocks (name, bbox in top coordinates incl. kit cells) and slots.
    pub placed: Vec<(String, Rect)>,
    pub slots: Vec<(String, Rect, String)>,
    /// The top netlist (CDL) for LVS: every block's subckts + `.subckt pll_top`.
    pub cdl: String,
    pub ports: Vec<String>,
    /// Bounding box of everything (kit cells included) [nm].
    pub bbox: Rect,
    /// The plan chosen and every plan tried with its area (or why it failed).
    pub plan: String,
    pub tried: Vec<String>,
}

/// One vertical of the channel: (net, x centre, width, y from, y to).
struct Vert { net: String, x: i64, w: i64, y0: i64, y1: i64 }

/// Tank route limits (VCO core -> buffer input, each of vco_tp / vco_tm): a routed plan outside them is refused.
pub const TANK_MAX_UM: f64 = 300.0;
pub const TANK_SYM: f64 = 0.02;
/// Whole tank net (VCO -> buffer and the divider's 20 GHz input branch) and vtune (the filter's output
/// to the varactors, the most sensitive low-frequency line) [um]: a plan with longer wiring is refused.
/// (Before this plan search: 650 um of vco_tp, 710 um of vtune.)
pub const TANK_NET_MAX_UM: f64 = 700.0;
pub const VTUNE_MAX_UM: f64 = 800.0;

/// Every candidate plan laid out; the smallest bounding box wins (ties: the earlier plan).  Plans
/// that cannot be routed (a pin without a way out, colliding verticals) or whose tank routes are
/// long or asymmetric are skipped and reported.
pub fn layout() -> Result<PllLayout> { let (bl, sl) = (blocks()?, slots()); layout_with(&bl, &sl) }

/// Areas within this fraction count as equal; then the shorter vtune + tank (vco_tp) wiring wins.
pub const AREA_TIE: f64 = 0.002;
fn better(l: &PllLayout, b: &PllLayout) -> bool {
    let (a, o) = (l.bbox.area() as f64, b.bbox.area() as f64);
    if (a - o).abs() > AREA_TIE * o { return a < o; }
    l.wire_um("vtune") + l.wire_um("vco_tp") < b.wire_um("vtune") + b.wire_um("vco_tp")
}

pub fn layout_with(bl: &[Block], sl: &[Slot]) -> Result<PllLayout> {
    let mut best: Option<PllLayout> = None;
    let mut tried = vec![];
    let infos = item_infos(bl, sl)?;
    let mut cache = EscCache::new();
    for spec in plan_specs(bl, sl)? {
        let name = spec_name(&spec);
        let est = estimate(&spec, &infos).0 as f64 * 1e-12;
        match plan_of(&spec, bl, sl).and_then(|p| layout_from_cached(p, &mut cache)).and_then(|l| l.tank_ok().map(|_| l)) {
            Ok(mut l) => {
                tried.push(format!("{name} (estimate {est:.4}; vtune {:.0} um, tank {:.0} um): {:.4} mm2", l.wire_um("vtune"), l.wire_um("vco_tp"), l.area_mm2()));
                if best.as_ref().map(|b| better(&l, b)).unwrap_or(true) { l.plan = name; best = Some(l); }
            }
            Err(e) => tried.push(format!("{name} (estimate {est:.4}): not routable ({e})")),
        }
    }
    let mut l = best.ok_or_else(|| anyhow!("pll layout: no plan could be routed:\n  {}", tried.join("\n  ")))?;
    l.tried = tried;
    Ok(l)
}

/// Escapes of a block by (name, next to the channel, upper row): the same in every plan.
type EscCache = BTreeMap<(&'static str, bool, bool), (Rect, Vec<Escape>)>;

pub fn layout_from(p: Plan) -> Result<PllLayout> { layout_from_cached(p, &mut EscCache::new()) }

fn layout_from_cached(p: Plan, cache: &mut EscCache) -> Result<PllLayout> {
    let top = Cell::new(CELL);
    // --- 1. escapes per item, in item coordinates
    struct Placed<'a> { item: &'a Item, eff: Rect, esc: Vec<Escape>, upper: bool, col: usize, x: i64, y: i64 }
    let mut pl: Vec<Placed> = vec![];
    for (upper, row) in [(true, &p.upper), (false, &p.lower)] {
        for (ci, col) in row.iter().enumerate() {
            for (k, it) in col.iter().enumerate() {
                let toward = if upper { Dir::Down } else { Dir::Up };
                let (eff, esc) = match it {
                    Item::B(b) => {
                        let key = (b.name, k == 0, upper);
                        if !cache.contains_key(&key) {
                            let eff = eff_bbox(b)?;
                            let dirs: Vec<Dir> = if k == 0 { vec![toward, Dir::Left, Dir::Right] } else { vec![Dir::Left, Dir::Right] };
                            cache.insert(key, (eff, escapes(b, eff, &dirs)?));
                        }
                        cache[&key].clone()
                    }
                    Item::S(s) => {
                        if k != 0 && !s.nets.is_empty() { bail!("slot {} with nets must sit next to the channel", s.name); }
                        (Rect::new(0, 0, s.w, s.h), vec![])
                    }
                };
                pl.push(Placed { item: it, eff, esc, upper, col: ci, x: 0, y: 0 });
            }
        }
    }
    // --- 2. columns: widths, side-escape counts, x positions
    let ncol = |upper: bool| if upper { p.upper.len() } else { p.lower.len() };
    let mut col_x: BTreeMap<(bool, usize), (i64, i64)> = BTreeMap::new(); // (x0, width)
    let mut gap_tracks: BTreeMap<(bool, usize, Dir), Vec<usize>> = BTreeMap::new();
    let _ = &mut gap_tracks;
    for upper in [true, false] {
        let mut x = 0;
        for ci in 0..ncol(upper) {
            let mine: Vec<&Placed> = pl.iter().filter(|q| q.upper == upper && q.col == ci).collect();
            let n_left: i64 = mine.iter().map(|q| q.esc.iter().filter(|e| e.dir == Dir::Left).map(|e| e.width + SPACE).sum::<i64>()).sum();
            let n_right: i64 = mine.iter().map(|q| q.esc.iter().filter(|e| e.dir == Dir::Right).map(|e| e.width + SPACE).sum::<i64>()).sum();
            let wmax = mine.iter().map(|q| q.eff.w()).max().unwrap_or(0);
            x += MARGIN + n_left + if n_left > 0 { MARGIN } else { 0 };
            col_x.insert((upper, ci), (x, wmax));
            x += wmax + MARGIN + n_right + if n_right > 0 { MARGIN } else { 0 };
        }
    }
    // The lower row moves right in 1 um steps until no two channel verticals of different nets collide.
    let mut last_err = String::new();
    let mut found = None;
    // The tank pair: if the VCO (upper row) and a lower-row block (the buffer) both take vco_tp and
    // vco_tm straight to the channel, the search starts at the shift that puts the lower pair's centre
    // under the VCO's (both tank routes then cross the same channel distance: symmetric lengths).
    let tank_mid = |upper: bool| -> Option<i64> {
        let xs: Vec<i64> = pl.iter().filter(|q| q.upper == upper).flat_map(|q| {
            let x0 = col_x[&(q.upper, q.col)].0 - q.eff.x0;
            q.esc.iter().filter(|e| (e.net == "vco_tp" || e.net == "vco_tm") && matches!(e.dir, Dir::Down | Dir::Up)).map(move |e| (e.net.clone(), x0 + e.wire.cx()))
        }).filter(|(n, _)| n == "vco_tp").map(|(_, x)| x).chain(pl.iter().filter(|q| q.upper == upper).flat_map(|q| {
            let x0 = col_x[&(q.upper, q.col)].0 - q.eff.x0;
            q.esc.iter().filter(|e| e.net == "vco_tm" && matches!(e.dir, Dir::Down | Dir::Up)).map(move |e| x0 + e.wire.cx())
        })).collect();
        (xs.len() == 2).then(|| (xs[0] + xs[1]) / 2)
    };
    let shift0 = match (tank_mid(true), tank_mid(false)) { (Some(u), Some(l)) if u > l => (u - l) / 1000, _ => 0 };
    'shift: for shift in (shift0..=shift0 + 200).map(|k| k * 1000) {
        let mut top = top.clone();
        for q in pl.iter_mut() { let (x0, _) = col_x[&(q.upper, q.col)]; q.x = x0 - q.eff.x0 + if q.upper { 0 } else { shift }; }
        // --- 3. verticals (x known; y relative to the channel edges: filled after the channel is sized)
        // endpoints: (net, x, w, upper, y_start_rel) where for upper items y is in item coordinates + offset later
        // Gap track x of each side escape, assigned outward from the column edge.
        let mut side_next: BTreeMap<(bool, usize, bool), i64> = BTreeMap::new();
        struct Ep { q: usize, e: usize, x: i64, w: i64 }
        let mut eps: Vec<Ep> = vec![];
        for (qi, q) in pl.iter().enumerate() {
            let (x0, wmax) = col_x[&(q.upper, q.col)];
            let x0 = x0 + if q.upper { 0 } else { shift };
            // side escapes take their gap lanes highest metal first (nearest the column): a wire that
            // runs on to a farther lane then passes only stacks that start above its own metal
            let mut order: Vec<usize> = (0..q.esc.len()).collect();
            order.sort_by_key(|&i| std::cmp::Reverse(q.esc[i].layer));
            for ei in order {
                let e = &q.esc[ei];
                let x = match e.dir {
                    Dir::Down | Dir::Up => q.x + e.wire.cx(),
                    Dir::Left => { let k = side_next.entry((q.upper, q.col, false)).or_insert(0); let x = x0 - MARGIN - *k - e.width / 2; *k += e.width + SPACE; x }
                    Dir::Right => { let k = side_next.entry((q.upper, q.col, true)).or_insert(0); let x = x0 + wmax + MARGIN + *k + e.width / 2; *k += e.width + SPACE; x }
                };
                eps.push(Ep { q: qi, e: ei, x, w: e.width });
            }
        }
        // slot endpoints: spread along the slot's channel edge
        struct SlotEp { q: usize, net: String, x: i64 }
        let mut seps: Vec<SlotEp> = vec![];
        for (qi, q) in pl.iter().enumerate() {
            if let Item::S(s) = q.item {
                let n = s.nets.len() as i64;
                for (k, net) in s.nets.iter().enumerate() { seps.push(SlotEp { q: qi, net: net.clone(), x: q.x + (s.w * (k as i64 + 1) / (n + 1)) / 10 * 10 }); }
            }
        }
        // --- 4. tracks: one lane per net's x span, packed greedily (supplies wide)
        let mut span: BTreeMap<String, (i64, i64, i64)> = BTreeMap::new(); // x0, x1, width
        let net_of = |ep: &Ep| pl[ep.q].esc[ep.e].net.clone();
        for ep in &eps {
            let n = net_of(ep);
            let w = if SUPPLIES.contains(&n.as_str()) { W_SUP } else { W_SIG };
            let e = span.entry(n).or_insert((ep.x - ep.w, ep.x + ep.w, w));
            e.0 = e.0.min(ep.x - ep.w); e.1 = e.1.max(ep.x + ep.w);
        }
        for s in &seps {
            let e = span.entry(s.net.clone()).or_insert((s.x - W_SIG, s.x + W_SIG, W_SIG));
            e.0 = e.0.min(s.x - W_SIG); e.1 = e.1.max(s.x + W_SIG);
        }
        // room for the port pin at the left end of each port net's track
        for (n, e) in span.iter_mut() { if is_port(n) { e.0 -= 3000; } e.1 = e.1.max(e.0 + 4000); }
        let mut order: Vec<(&String, &(i64, i64, i64))> = span.iter().collect();
        order.sort_by_key(|(n, e)| (-(e.2), e.0, (*n).clone()));
        let mut lanes: Vec<(i64, i64, Vec<String>)> = vec![]; // (width, last x1, nets)
        for (n, e) in order {
            match lanes.iter_mut().find(|l| l.0 == e.2 && l.1 + SPACE + W_SIG < e.0) {
                Some(l) => { l.1 = e.1; l.2.push(n.clone()); }
                None => lanes.push((e.2, e.1, vec![n.clone()])),
            }
        }
        // channel y: lanes from the top (y = 0) downwards
        let mut track_y: BTreeMap<String, (i64, i64)> = BTreeMap::new(); // centre, width
        let mut y = 0;
        for (w, _, nets) in &lanes {
            y -= SPACE + w / 2;
            for n in nets { track_y.insert(n.clone(), (y, *w)); }
            y -= w / 2;
        }
        let ch_top = 0;
        let ch_bot = y - SPACE;
        // stack bands: the widest escape's stack + margins
        let band = MARGIN + W_SUP + SPACE;
        let upper_base = ch_top + band; // upper row items' eff.y0 go here
        let lower_top = ch_bot - band;
        for q in pl.iter_mut() {
            let col_items: Vec<i64> = vec![];
            let _ = col_items;
            q.y = 0;
        }
        // stack within columns: upper bottom-up from upper_base; lower top-down from lower_top
        for upper in [true, false] {
            for ci in 0..ncol(upper) {
                let mut yy = if upper { upper_base } else { lower_top };
                for q in pl.iter_mut().filter(|q| q.upper == upper && q.col == ci) {
                    if upper { q.y = yy - q.eff.y0; yy += q.eff.h() + 2 * MARGIN + 2 * W_SUP; } else { q.y = yy - q.eff.y1; yy -= q.eff.h() + 2 * MARGIN + 2 * W_SUP; }
                }
            }
        }
        // --- 5. draw: instances, escapes, verticals, tracks
        let mut routes: Vec<(String, Metal, Rect)> = vec![];
        let mut verts: Vec<Vert> = vec![];
        // side escapes' wires and their stacks to Metal5 (net, metal, shape): a wire that runs on to a
        // farther gap lane must not cross another net's stack on its own metal (found: cml_ib4's Metal3
        // over cml_ib3's Metal2-to-Metal5 stack, an LVS short, after the divider's pins moved)
        let mut side: Vec<(String, Metal, Rect)> = vec![];
        let mut placed = vec![];
        let mut slot_rects = vec![];
        for q in &pl {
            let r = q.eff.shift(q.x, q.y);
            match q.item {
                Item::B(b) => { top.inst(&b.cell, q.x, q.y, Orient::R0); placed.push((b.name.to_string(), r)); }
                Item::S(s) => {
                    slot_rects.push((s.name.to_string(), r, s.why.to_string()));
                    top.label(crate::layout::layers::TEXT, r.cx(), r.cy(), s.name);
                }
            }
        }
        for ep in &eps {
            let q = &pl[ep.q];
            let e = &q.esc[ep.e];
            let wire = e.wire.shift(q.x, q.y);
            if let Some((a, b, s)) = e.stack_at_pin { via::via_stack(&mut top, a, b, s.shift(q.x, q.y))?; }
            let w = e.width;
            match e.dir {
                Dir::Down | Dir::Up => {
                    top.rect(e.layer.draw(), wire);
                    routes.push((e.net.clone(), e.layer, wire));
                    // stack to Metal5 at the wire's end, in the band
                    let (sy0, sy1) = if e.dir == Dir::Down { (wire.y0 - w, wire.y0 + 0) } else { (wire.y1, wire.y1 + w) };
                    let s = Rect::new(wire.x0, sy0, wire.x1, sy1);
                    if e.layer != Metal::M5 {
                        via::via_stack(&mut top, e.layer.min(Metal::M5), e.layer.max(Metal::M5), s)?;
                    } else { top.rect(Metal::M5.draw(), s); }
                    // a pin close to the block edge: the stack at the pin and the one at the wire's end share
                    // metals (an escape above Metal5 passes them both); a gap narrower than the metal's space
                    // between their pads is filled (measured: TM1.b at 1.5 um on a pump supply on TM2)
                    if let Some((a, b, ps)) = e.stack_at_pin {
                        let ps = ps.shift(q.x, q.y);
                        for m in metals_between(a, b) {
                            if m == e.layer || !metals_between(e.layer, Metal::M5).contains(&m) { continue; }
                            let (g0, g1) = if e.dir == Dir::Down { (s.y1, ps.y0) } else { (ps.y1, s.y0) };
                            if g1 > g0 && g1 - g0 < space_of(m).max(1700) {
                                top.rect(m.draw(), Rect::new(s.x0.max(ps.x0), g0, s.x1.min(ps.x1), g1));
                            }
                        }
                    }
                    let (ty, _) = track_y[&e.net];
                    let (ya, yb) = if e.dir == Dir::Down { (ty, sy1) } else { (sy0, ty) };
                    verts.push(Vert { net: e.net.clone(), x: wire.cx(), w, y0: ya.min(yb), y1: ya.max(yb) });
                }
                Dir::Left | Dir::Right => {
                    let r = if e.dir == Dir::Left { Rect::new(ep.x - w / 2, wire.y0, wire.x1, wire.y1) } else { Rect::new(wire.x0, wire.y0, ep.x - w / 2 + w, wire.y1) };
                    top.rect(e.layer.draw(), r);
                    routes.push((e.net.clone(), e.layer, r));
                    let s = Rect::new(ep.x - w / 2, wire.y0, ep.x - w / 2 + w, wire.y1);
                    via::via_stack(&mut top, e.layer.min(Metal::M5), e.layer.max(Metal::M5), s)?;
                    side.push((e.net.clone(), e.layer, r));
                    for m in metals_between(e.layer, Metal::M5) { side.push((e.net.clone(), m, s)); }
                    let (ty, _) = track_y[&e.net];
                    verts.push(Vert { net: e.net.clone(), x: ep.x, w, y0: ty.min(s.y1), y1: ty.max(s.y0) });
                }
            }
        }
        for s in &seps {
            let q = &pl[s.q];
            let r = q.eff.shift(q.x, q.y);
            let (ty, _) = track_y[&s.net];
            let upper = q.upper;
            let edge = if upper { r.y0 - MARGIN } else { r.y1 + MARGIN };
            verts.push(Vert { net: s.net.clone(), x: s.x, w: W_SIG, y0: ty.min(edge), y1: ty.max(edge) });
            // the slot's port: a Metal5 pin at the slot edge
            let pr = if upper { Rect::new(s.x - W_SIG / 2, edge - 2000, s.x + W_SIG / 2, edge) } else { Rect::new(s.x - W_SIG / 2, edge, s.x + W_SIG / 2, edge + 2000) };
            top.pin(Metal::M5, pr, &s.net);
        }
        for (i, (na, ma, ra)) in side.iter().enumerate() {
            if let Some((nb, _, _)) = side[i + 1..].iter().find(|(nb, mb, rb)| nb != na && mb == ma && rb.intersects(&ra.grow(space_of(*ma)))) {
                last_err = format!("side escapes of {na} and {nb} cross on {ma:?}");
                continue 'shift;
            }
        }
        // channel conflicts between verticals of different nets
        for (i, a) in verts.iter().enumerate() {
            for b in &verts[i + 1..] {
                if a.net == b.net { continue; }
                let dx = (a.x - b.x).abs() - (a.w + b.w) / 2;
                if dx < 500 && a.y0 < b.y1 + 500 && b.y0 < a.y1 + 500 {
                    last_err = format!("verticals of {} (x {}) and {} (x {}) collide", a.net, a.x, b.net, b.x);
                    continue 'shift;
                }
            }
        }
        let mut tracks = BTreeMap::new();
        for v in &verts {
            let r = Rect::new(v.x - v.w / 2, v.y0 - 0, v.x - v.w / 2 + v.w, v.y1);
            top.rect(Metal::M5.draw(), r);
            routes.push((v.net.clone(), Metal::M5, r));
            let (ty, tw) = track_y[&v.net];
            let w = v.w.min(tw);
            via::via_stack(&mut top, Metal::M4, Metal::M5, Rect::new(v.x - v.w / 2, ty - w / 2, v.x - v.w / 2 + v.w, ty - w / 2 + w))?;
        }
        for (n, (x0, x1, _)) in &span {
            let (ty, tw) = track_y[n];
            let r = Rect::new(*x0, ty - tw / 2, *x1, ty - tw / 2 + tw);
            top.rect(Metal::M4.draw(), r);
            routes.push((n.clone(), Metal::M4, r));
            tracks.insert(n.clone(), r);
            if is_port(n) { top.pin(Metal::M4, Rect::new(*x0, r.y0, *x0 + 2000, r.y1), n); } else { top.net_label(Metal::M4, x0 + 1000, ty, n); }
        }
        found = Some((top, routes, tracks, placed, slot_rects, span));
        break;
    }
    let (top, routes, tracks, placed, slot_rects, span) = found.ok_or_else(|| anyhow!("pll layout: no lower-row shift avoids collisions: {last_err}"))?;
    // --- 6. CDL
    let mut cdl = String::from("* pll_top: CDL written by lobench (each block's own CDL + the top netlist)\n");
    cdl += &format!(".INCLUDE \"{}\"\n", crate::layout::kit_stdcell_cdl().display());
    let mut inst = String::new();
    let mut ports: Vec<String> = span.keys().filter(|n| is_port(n)).cloned().collect();
    ports.sort();
    for q in &pl {
        if let Item::B(b) = q.item {
            let body = crate::verify::lvs::spice_to_cdl(&b.spice, &[]);
            let (body, moved, ps) = hoisted(&body, &b.subckt, &b.hoist)?;
            cdl += body.lines().skip(1).collect::<Vec<_>>().join("\n").as_str();
            cdl.push('\n');
            for l in moved {
                let t: Vec<String> = l.split_whitespace().enumerate().map(|(k, x)| match b.map.get(x) {
                    Some(n) if k > 0 => n.clone(), _ if k == 0 => format!("{x}_{}", b.name), _ => x.to_string() }).collect();
                inst += &t.join(" ");
                inst.push('\n');
            }
            inst += &format!("X{} {} {}\n", b.name, ps.iter().map(|p| b.map[p].as_str()).collect::<Vec<_>>().join(" "), b.subckt);
        }
    }
    cdl += &format!(".SUBCKT {CELL} {}\n{inst}.ENDS\n", ports.join(" "));

    let mut bbox = top.bbox().unwrap();
    for (_, r) in &placed { bbox = bbox.union(r); }
    for (_, r, _) in &slot_rects { bbox = bbox.union(r); }
    Ok(PllLayout { cell: top, routes, tracks, placed, slots: slot_rects, cdl, ports, bbox, plan: String::new(), tried: vec![] })
}

impl PllLayout {
    pub fn area_mm2(&self) -> f64 { self.bbox.area() as f64 * 1e-12 }
    /// Drawn top-level wire length of `net` [um]: the sum of its route rectangles' long sides
    /// (escapes, Metal5 verticals, the Metal4 track; via stacks not counted).
    pub fn wire_um(&self, net: &str) -> f64 { self.routes.iter().filter(|(n, _, _)| n == net).map(|(_, _, r)| r.w().max(r.h()) as f64 / 1e3).sum() }
    /// Length of `net`'s path from the VCO core to the buffer [um]: the VCO's escape and vertical (the
    /// routes over the VCO's x range, above the channel track), the buffer's (the routes below the
    /// track) and the part of the track between them.  None without a VCO and a buffer.
    pub fn tank_path_um(&self, net: &str) -> Option<f64> {
        let vco = self.placed.iter().find(|(n, _)| n == "vco")?.1;
        let buf = self.placed.iter().find(|(n, _)| n == "vco_buf")?.1;
        let t = *self.tracks.get(net)?;
        // the VCO's escape (over the VCO, above the track) and the buffer's (under the track, within the
        // buffer's x range); the divider's branch off the same track (under the track, beside the
        // buffer) is not part of the core -> buffer path
        let parts: Vec<&Rect> = self.routes.iter().filter(|(n, _, r)| n == net && *r != t
            && ((r.cx() >= vco.x0 && r.cx() <= vco.x1 && r.y0 >= t.y0) || (r.y1 <= t.y1 && r.cx() >= buf.x0 && r.cx() <= buf.x1)))
            .map(|(_, _, r)| r).collect();
        let (a, b) = (parts.iter().map(|r| r.cx()).min()?, parts.iter().map(|r| r.cx()).max()?);
        Some((parts.iter().map(|r| r.w().max(r.h())).sum::<i64>() + (b - a)) as f64 / 1e3)
    }
    /// One line on the tank nets' routes (VCO core -> buffer and divider inputs).
    pub fn tank_summary(&self) -> String {
        let per = |net: &str| { let v: Vec<String> = self.routes.iter().filter(|(n, _, _)| n == net).map(|(_, m, r)| format!("{m:?} {:.1}", r.w().max(r.h()) as f64 / 1e3)).collect(); v.join(" + ") };
        let p = |n: &str| self.tank_path_um(n).map(|x| format!("{x:.1} um")).unwrap_or("-".into());
        format!("tank VCO core -> buffer: vco_tp {}, vco_tm {}; whole tank routes (with the divider branch): vco_tp {:.1} um ({}), vco_tm {:.1} um ({})", p("vco_tp"), p("vco_tm"), self.wire_um("vco_tp"), per("vco_tp"), self.wire_um("vco_tm"), per("vco_tm"))
    }
    /// Err unless both tank routes (VCO core -> buffer) are under `TANK_MAX_UM` and within `TANK_SYM`,
    /// the whole tank nets (with the divider's branch) under `TANK_NET_MAX_UM` and vtune under `VTUNE_MAX_UM`.
    pub fn tank_ok(&self) -> Result<()> {
        for (n, max) in [("vco_tp", TANK_NET_MAX_UM), ("vco_tm", TANK_NET_MAX_UM), ("vtune", VTUNE_MAX_UM)] {
            let w = self.wire_um(n);
            if w > max { bail!("{n} wiring {w:.0} um (limit {max:.0} um)"); }
        }
        let (p, m) = match (self.tank_path_um("vco_tp"), self.tank_path_um("vco_tm")) { (Some(p), Some(m)) => (p, m), _ => return Ok(()) };
        if p > TANK_MAX_UM || m > TANK_MAX_UM || (p - m).abs() > TANK_SYM * p.max(m) {
            bail!("tank routes vco_tp {p:.1} / vco_tm {m:.1} um (limit {TANK_MAX_UM} um, {:.0} %)", TANK_SYM * 100.0);
        }
        Ok(())
    }
    pub fn names(&self) -> Vec<&str> { self.placed.iter().map(|(n, _)| n.as_str()).collect() }
}

/// Write our GDS (ghosts), the merged copy (kit cells filled in) and the CDL into `dir`; (merged gds, cdl).
pub fn write_views(l: &PllLayout, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    write_cell(&l.cell, &l.cdl, dir)
}

pub fn write_cell(c: &Cell, cdl_text: &str, dir: &std::path::Path) -> Result<(std::path::PathBuf, std::path::PathBuf)> {
    std::fs::create_dir_all(dir)?;
    let ours = dir.join(format!("{CELL}_ghost.gds"));
    c.write_gds(&ours)?;
    let merged = dir.join(format!("{CELL}.gds"));
    crate::layout::merge_kit_cells(&ours, &crate::layout::kit_stdcell_gds(), &merged)?;
    let cdl = dir.join(format!("{CELL}.cdl"));
    std::fs::write(&cdl, cdl_text)?;
    Ok((merged, cdl))
}

/// The blocks drawn in the top level and the ones missing, for reports.
pub fn contents(l: &PllLayout) -> (String, String) {
    (l.placed.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>().join(", "),
     if l.slots.is_empty() { "none (the VCO buffer's load spiral is not drawn inside its block; its terminals are the top ports buf_ld_p/buf_ld_m)".into() } else {
     l.slots.iter().map(|(n, r, _)| format!("{n} ({:.0} x {:.0} um reserved, not drawn)", r.w() as f64 / 1e3, r.h() as f64 / 1e3)).collect::<Vec<_>>().join(", ") })
}

/// Result of the top-level checks.
pub struct TopCheck { pub drc: crate::verify::drc::DrcReport, pub lvs: crate::verify::lvs::LvsResult, pub area_mm2: f64 }
impl TopCheck { pub fn pass(&self) -> bool { self.drc.clean() && self.lvs.outcome.is_match() } }

/// DRC (full deck, no density) and deep LVS of `cell` against `cdl` in `dir` (both in parallel).
pub fn check_cell(c: &Cell, cdl: &str, dir: &std::path::Path, drc: bool) -> Result<(Option<crate::verify::drc::DrcReport>, crate::verify::lvs::LvsResult)> {
    let (gds, cdl) = write_cell(c, cdl, &dir.join("views"))?;
    let (d, l) = std::thread::scope(|s| {
        let a = drc.then(|| s.spawn(|| crate::verify::drc::run_drc(&gds, &dir.join("drc"))));
        let b = s.spawn(|| crate::verify::lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true));
        (a.map(|a| a.join().expect("drc thread")), b.join().expect("lvs thread"))
    });
    Ok((d.transpose()?, l?))
}

/// The whole-PLL layout: build, DRC, deep LVS; prints the floor plan and the area.
pub fn check() -> Result<(PllLayout, TopCheck)> {
    let t0 = std::time::Instant::now();
    let l = layout()?;
    let (inc, missing) = contents(&l);
    println!("  pll layout: {:.1} x {:.1} um = {:.4} mm2 (bounding box, kit cells included); blocks: {inc}; not drawn: {missing}",
        l.bbox.w() as f64 / 1e3, l.bbox.h() as f64 / 1e3, l.area_mm2());
    let dir = crate::sim::build_root().join("pll/layout");
    let (d, lv) = check_cell(&l.cell, &l.cdl, &dir, true)?;
    let d = d.unwrap();
    println!("  pll layout: {}", d.summary());
    println!("  pll layout: LVS (deep, {} ports) {:?} ({:.1} s)", l.ports.len(), lv.outcome, lv.seconds);
    println!("  pll layout: {}", l.tank_summary());
    println!("  pll layout: {:.1} s", t0.elapsed().as_secs_f64());
    let area_mm2 = l.area_mm2();
    Ok((l, TopCheck { drc: d, lvs: lv, area_mm2 }))
}

/// What-if (never the real layout): the plan search with the pump replaced by an empty stand-in box of
/// `w_um` x `h_um` whose pump nets end at its channel edge.  Returns the routed plan (area, blocks).
pub fn what_if_pump(w_um: f64, h_um: f64) -> Result<PllLayout> {
    let bl = blocks()?;
    let cp = bl.iter().find(|b| b.name == "cp").ok_or_else(|| anyhow!("no cp block"))?;
    let mut nets: Vec<String> = cp.map.values().cloned().collect();
    nets.sort();
    nets.dedup();
    let mut sl = slots();
    sl.push(Slot { name: "cp", w: crate::layout::um(w_um), h: crate::layout::um(h_um), nets, why: "what-if stand-in for a shrunk pump" });
    let bl: Vec<Block> = bl.into_iter().filter(|b| b.name != "cp").collect();
    layout_with(&bl, &sl)
}

/// Stand-in pump shapes of the what-if [um] (0.04 mm2 each).
pub const WHAT_IF_PUMPS: [(f64, f64); 3] = [(200.0, 200.0), (400.0, 100.0), (100.0, 400.0)];

/// One line per stand-in shape: the area the plan search reaches with it.
pub fn what_if_lines() -> Vec<String> {
    WHAT_IF_PUMPS.iter().map(|(w, h)| match what_if_pump(*w, *h) {
        Ok(l) => format!("what-if, pump as an empty {w:.0} x {h:.0} um box (0.04 mm2; not the real layout): {:.1} x {:.1} um = {:.4} mm2, plan {}; vtune {:.0} um, vco_tp {:.0} um",
            l.bbox.w() as f64 / 1e3, l.bbox.h() as f64 / 1e3, l.area_mm2(), l.plan, l.wire_um("vtune"), l.wire_um("vco_tp")),
        Err(e) => format!("what-if, pump as an empty {w:.0} x {h:.0} um box: no plan routed ({e})"),
    }).collect()
}

/// Planted fault: the vtune channel track cut open (a 2 um gap half-way between its two joins, so
/// the filter's tune output no longer reaches the VCO's varactors).  Returns the faulty top cell.
pub fn vtune_opened(l: &PllLayout) -> Result<Cell> { track_opened(l, "vtune") }

/// Planted fault: the channel track of `net` cut open half-way between its outermost joins.
pub fn track_opened(l: &PllLayout, net: &str) -> Result<Cell> {
    let t = *l.tracks.get(net).ok_or_else(|| anyhow!("no {net} track"))?;
    let joins: Vec<i64> = l.routes.iter().filter(|(n, m, r)| n == net && *m == Metal::M5 && r.intersects(&t)).map(|(_, _, r)| r.cx()).collect();
    let (a, b) = (joins.iter().min().copied().ok_or_else(|| anyhow!("{net} has no join"))?, joins.iter().max().copied().unwrap());
    let xm = (a + b) / 2 / 5 * 5;
    // the 2 um cut must fall on bare track between the joins (not under a join's stack), or the
    // track would stay connected through the stack and the fault would not be an open
    let cut = Rect::new(xm - 1000, t.y0, xm + 1000, t.y1).grow(500);
    if b <= a || l.routes.iter().any(|(n, m, r)| n == net && *m == Metal::M5 && r.intersects(&t) && r.intersects(&cut)) {
        bail!("{net}: joins {} nm apart leave no bare track for the cut", b - a);
    }
    let mut c = l.cell.clone();
    let k = c.shapes.iter().position(|s| s.layer == Metal::M4.draw() && s.rect == t).ok_or_else(|| anyhow!("{net} track shape not found"))?;
    c.shapes.remove(k);
    c.rect(Metal::M4.draw(), Rect::new(t.x0, t.y0, xm - 1000, t.y1));
    c.rect(Metal::M4.draw(), Rect::new(xm + 1000, t.y0, t.x1, t.y1));
    Ok(c)
}

/// Planted fault: the buffer's vco_tp input opened (the Metal5 vertical from the channel track down
/// to the buffer's escape removed; its via stacks stay).  Returns the faulty top cell.
pub fn buffer_input_opened(l: &PllLayout) -> Result<Cell> {
    let t = *l.tracks.get("vco_tp").ok_or_else(|| anyhow!("no vco_tp track"))?;
    let r = l.routes.iter().find(|(n, m, r)| n == "vco_tp" && *m == Metal::M5 && r.y1 <= t.y1).map(|x| x.2).ok_or_else(|| anyhow!("no buffer-side vco_tp vertical"))?;
    let mut c = l.cell.clone();
    let k = c.shapes.iter().position(|s| s.layer == Metal::M5.draw() && s.rect == r).ok_or_else(|| anyhow!("vco_tp vertical shape not found"))?;
    c.shapes.remove(k);
    // keep the stacks' own Metal5 pads at both ends, open the middle
    let h = r.h();
    if h < 6000 { bail!("buffer vco_tp vertical only {h} nm long"); }
    c.rect(Metal::M5.draw(), Rect::new(r.x0, r.y0, r.x1, r.y0 + h / 2 - 1000));
    c.rect(Metal::M5.draw(), Rect::new(r.x0, r.y0 + h / 2 + 1000, r.x1, r.y1));
    Ok(c)
}

/// The top level's planted layout faults (`lobench faults`): vtune route opened and fb (divider
/// out -> PFD) route opened -> deep LVS must report a mismatch for each.  Rows (fault, checker, caught).
pub fn layout_faults() -> Result<Vec<(String, String, bool)>> {
    let l = layout()?;
    let dir = crate::sim::build_root().join("pll/faults");
    // vtune: filter -> VCO; fb: the assembled divider's output -> PFD (the divider block's own net)
    let mut rows = vec![];
    for net in ["vtune", "fb"] {
        let f = track_opened(&l, net)?;
        let (_, lv) = check_cell(&f, &l.cdl, &dir.join(format!("{net}_opened")), false)?;
        if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &lv.outcome { bail!("LVS tool failure on the {net} fault: {w}"); }
        let caught = matches!(lv.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_));
        rows.push((format!("top level: {net} route opened"), "LVS".to_string(), caught));
    }
    // the tank -> buffer connection (vco_tp at the buffer's input)
    let f = buffer_input_opened(&l)?;
    let (_, lv) = check_cell(&f, &l.cdl, &dir.join("buf_tp_opened"), false)?;
    if let crate::verify::lvs::LvsOutcome::ToolFailure(w) = &lv.outcome { bail!("LVS tool failure on the buffer-input fault: {w}"); }
    rows.push(("top level: VCO buffer's vco_tp input opened".to_string(), "LVS".to_string(), matches!(lv.outcome, crate::verify::lvs::LvsOutcome::Mismatch(_))));
    Ok(rows)
}

/// `area` figure of the laid-out PLL (bounding box, mm2) at the typ corner, and a note for the datasheet.
pub fn area_figure(l: &PllLayout) -> crate::spec::Figure {
    crate::spec::Figure { row: "area".into(), bench: "pll_area".into(), corner: crate::pdk::corners::Corner::TYP.name(),
        view: crate::spec::View::Extracted, value: l.area_mm2() }
}

pub fn area_note(l: &PllLayout, c: Option<&TopCheck>) -> String {
    let (inc, missing) = contents(l);
    let mut s = format!("Bounding box of the whole laid-out PLL (`cells/pll/layout.rs`, kit stdcells included): {:.1} x {:.1} um = **{:.4} mm2** (limit 0.5 mm2).\n\n",
        l.bbox.w() as f64 / 1e3, l.bbox.h() as f64 / 1e3, l.area_mm2());
    s += &format!("- In it, drawn: {inc}.\n- In it as empty reserved slots (sizes guessed, not drawn): {missing}.\n");
    s += &format!("- Floor plan kept (smallest of the routable candidates): {}.\n- Candidates tried:\n", l.plan);
    for t in &l.tried { s += &format!("  - {t}\n"); }
    s += "- Blocks and their bounding boxes [um]:\n";
    for (n, r) in &l.placed { s += &format!("  - {n}: {:.1} x {:.1} = {:.4} mm2\n", r.w() as f64 / 1e3, r.h() as f64 / 1e3, r.area() as f64 * 1e-12); }
    if let Some(c) = c {
        s += &format!("- Checks of this layout: {}; deep LVS {:?}.\n", c.drc.summary(), c.lvs.outcome);
    }
    s
}

/// `lobench signoff pll_layout`: the top-level layout alone, DRC (full deck, no density; ~2-4 CPU-min
/// on one thread) and deep LVS in both forms (issue 15: the short form holds what the long form holds).
/// Prints the area against its row.
pub fn signoff(short: bool) -> Result<(bool, crate::spec::Figure, String)> {
    let _ = short;
    let t0 = std::time::Instant::now();
    let l = layout()?;
    let (inc, missing) = contents(&l);
    println!("  pll layout: {:.1} x {:.1} um = {:.4} mm2 (bounding box, kit cells included); blocks: {inc}; not drawn: {missing}",
        l.bbox.w() as f64 / 1e3, l.bbox.h() as f64 / 1e3, l.area_mm2());
    let dir = crate::sim::build_root().join("pll/layout");
    let (d, lv) = check_cell(&l.cell, &l.cdl, &dir, true)?;
    let mut ok = lv.outcome.is_match();
    if let Some(d) = &d { println!("  pll layout: {}", d.summary()); ok &= d.clean(); } else { println!("  pll layout: DRC not run in the short form"); }
    println!("  pll layout: LVS (deep, {} ports) {:?} ({:.1} s)", l.ports.len(), lv.outcome, lv.seconds);
    println!("  pll layout: {}", l.tank_summary());
    let wi = what_if_lines();
    for w in &wi { println!("  pll layout: {w}"); }
    println!("  pll layout: {:.1} s", t0.elapsed().as_secs_f64());
    let mut note = match d { Some(d) => area_note(&l, Some(&TopCheck { drc: d, lvs: lv, area_mm2: l.area_mm2() })), None => area_note(&l, None) };
    for w in &wi { note += &format!("- {w}.\n"); }
    Ok((ok, area_figure(&l), note))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn ports_of_a_subckt() {
        let p = subckt_ports("* x\n.subckt a p q\n+ r\n.ends\n.subckt b x y\n", "a").unwrap();
        assert_eq!(p, vec!["p", "q", "r"]);
        assert!(subckt_ports(".subckt b x\n", "a").is_err());
    }
    #[test]
    fn hoisting_moves_the_device_and_its_only_port() {
        let c = ".subckt v tp tm vdd vss\nLind tp tm vdd vss inductor3 w=1u\nMq tp tm vss vss sg13_lv_nmos w=1u\n.ends\n";
        let (t, m, p) = hoisted(c, "v", &["inductor3".to_string()]).unwrap();
        assert_eq!(m, vec!["Lind tp tm vdd vss inductor3 w=1u"]);
        assert_eq!(p, vec!["tp", "tm", "vss"]);
        assert!(t.contains(".subckt v tp tm vss\n") && !t.contains("inductor3"));
    }
    #[test]
    fn top_netlist_and_layout_agree_on_the_nets() {
        let l = layout().unwrap();
        // every block is an instance of the top cell and a subckt call of the top netlist
        let top = l.cdl.split(".SUBCKT pll_top").nth(1).unwrap();
        for (n, _) in &l.placed {
            assert!(l.cell.insts.iter().any(|i| i.cell.name == *n || (n == "vco" && i.cell.name == "vco_core") || (n == "vco_buf" && i.cell.name == BUF_WRAP)), "{n} not placed");
            assert!(top.lines().any(|x| x.starts_with(&format!("X{n} "))), "{n} not in the top netlist");
        }
        // the loop nets are routed and named, and the inductor sits in the top netlist with the tank nets
        for n in ["vtune", "cpout", "up", "dn", "fb", "vdd", "vss", "vdd_cml"] { assert!(l.tracks.contains_key(n), "{n} has no track"); }
        assert!(top.lines().any(|x| x.starts_with("Lind_vco vco_tp vco_tm vdd vss inductor3")), "{top}");
        assert!(l.ports.contains(&"ref".to_string()) && !l.ports.contains(&"vtune".to_string()));
        // every top-level label names a net the netlist knows
        let words: std::collections::BTreeSet<&str> = top.split_whitespace().collect();
        for lb in &l.cell.labels { if lb.layer.datatype == 25 { assert!(words.contains(lb.text.as_str()), "label {} not in the netlist", lb.text); } }
        // the slots are counted in the area, and the area is at least the blocks' and slots' own
        let own: i64 = l.placed.iter().map(|(_, r)| r.area()).sum::<i64>() + l.slots.iter().map(|(_, r, _)| r.area()).sum::<i64>();
        assert!(l.bbox.area() >= own && l.slots.len() == slots().len());
        for (_, r, _) in &l.slots { assert!(l.bbox.contains(r)); }
    }
    #[test]
    fn the_buffer_sits_at_the_tank_with_short_symmetric_routes() {
        let l = layout().unwrap();
        assert!(l.placed.iter().any(|(n, _)| n == "vco_buf"));
        // the load spiral's footprint is reserved (not drawn) and holds its two terminals
        let sp = l.slots.iter().find(|(n, _, _)| n == "buf_spiral").expect("spiral slot").1;
        assert!(sp.w() >= 184_000 && sp.h() >= 184_000);
        for n in ["buf_ld_p", "buf_ld_m"] { assert!(l.cell.labels.iter().any(|t| t.text == n && sp.grow(MARGIN + 2000).contains(&Rect::new(t.x, t.y, t.x, t.y))), "{n} pin not at the slot"); }
        let (p, m) = (l.tank_path_um("vco_tp").unwrap(), l.tank_path_um("vco_tm").unwrap());
        // short: under 300 um each (the VCO's own 118 um TopMetal1 escape included); symmetric within 2 %
        assert!(p < 300.0 && m < 300.0 && (p - m).abs() < 0.02 * p.max(m), "{}", l.tank_summary());
        // the metric leaves out the divider's branch of the same nets (the whole nets are longer)
        assert!(l.wire_um("vco_tp") > p + 100.0 && l.wire_um("vco_tm") > m + 100.0, "{}", l.tank_summary());
        // the buffer's outputs, bias and the undrawn spiral's terminals are top-level ports; the divider is on the tank
        for n in ["buf_op", "buf_om", "buf_ibias", "buf_ld_p", "buf_ld_m", "vco_tp", "vco_tm"] { assert!(l.ports.contains(&n.to_string()), "{n}"); }
        assert!(l.cdl.lines().any(|x| x.starts_with("Xdivider ") && x.contains(" vco_tp ") && x.contains(" vco_tm ")));
        assert!(l.cdl.lines().any(|x| x.starts_with("Xvco_buf vco_tp vco_tm ")), "{}", l.cdl);
    }
    /// Every top-level shape, label and instance offset on the kit's 5 nm grid (the DRC's Offgrid rules;
    /// the spiral slot's pins at a third of 184 um were off it once: 52 Offgrid errors).
    #[test]
    fn top_level_geometry_is_on_the_grid() {
        let l = layout().unwrap();
        let on = |v: i64| v.rem_euclid(5) == 0;
        for s in &l.cell.shapes { let r = s.rect; assert!(on(r.x0) && on(r.y0) && on(r.x1) && on(r.y1), "{:?} {r:?} off the grid", s.layer); }
        for t in &l.cell.labels { assert!(on(t.x) && on(t.y), "label {} off the grid", t.text); }
        for i in &l.cell.insts { assert!(on(i.dx) && on(i.dy), "{} placed off the grid", i.cell.name); }
    }
    #[test]
    fn a_smaller_pump_box_gives_a_smaller_plan() {
        let real = layout().unwrap();
        let l = what_if_pump(200.0, 200.0).unwrap();
        println!("real {:.4} mm2 ({}); what-if 200 x 200 pump {:.4} mm2 ({})", real.area_mm2(), real.plan, l.area_mm2(), l.plan);
        assert!(l.area_mm2() < real.area_mm2());
        // the stand-in is a slot, the real pump block is not in it
        assert!(l.slots.iter().any(|(n, r, _)| n == "cp" && r.area() == 200_000 * 200_000) && !l.placed.iter().any(|(n, _)| n == "cp"));
    }
    #[test]
    fn the_vtune_fault_cuts_only_the_vtune_track() {
        let l = layout().unwrap();
        let f = vtune_opened(&l).unwrap();
        let m4 = |c: &Cell| c.shapes.iter().filter(|s| s.layer == Metal::M4.draw()).count();
        assert_eq!(m4(&f), m4(&l.cell) + 1);
        let t = l.tracks["vtune"];
        assert!(!f.shapes.iter().any(|s| s.layer == Metal::M4.draw() && s.rect == t));
    }
    #[test]
    fn net_component_follows_cuts_only_where_both_metals_are() {
        let mut c = Cell::new("t");
        c.rect(Metal::M2.draw(), Rect::new(0, 0, 1000, 10_000)); // pin trunk
        c.rect(Metal::M3.draw(), Rect::new(0, 9000, 20_000, 10_000)); // joined by a Via2 on the trunk
        c.rect(Metal::M2.draw(), Rect::new(19_000, 0, 20_000, 10_000)); // under the M3 end, no cut there: another net
        c.rect(crate::layout::layers::METALS[1].via_up().unwrap(), Rect::new(400, 9300, 600, 9500));
        let comp = net_component(&c, Metal::M2, Rect::new(0, 0, 1000, 1000));
        assert_eq!(comp.len(), 2, "{comp:?}");
        assert!(comp.iter().any(|(m, r)| *m == Metal::M3 && r.x1 == 20_000));
        assert!(!comp.iter().any(|(_, r)| r.x0 == 19_000));
    }
    #[test]
    fn plans_name_every_block_once() {
        let (bl, sl) = (blocks().unwrap(), slots());
        let specs = plan_specs(&bl, &sl).unwrap();
        assert_eq!(specs.len(), PLANS_ROUTED);
        assert!(specs.iter().all(|s| plan_of(s, &bl, &sl).is_ok()));
        let ok: PlanSpec = (vec![vec!["vco"], vec!["divider", "cp", "loop_filter"], vec!["pfd"], vec!["buf_spiral"]], vec![vec!["vco_buf"]]);
        assert!(plan_of(&ok, &bl, &sl).is_ok());
        let rf: PlanSpec = (vec![vec!["vco"], vec!["cp", "divider", "loop_filter"], vec!["pfd"], vec!["buf_spiral"]], vec![vec!["vco_buf"]]);
        let e = plan_of(&rf, &bl, &sl).err().expect("the divider (on the tank) above the pump must be refused").to_string();
        assert!(e.contains("RF net"), "{e}");
        let gone: PlanSpec = (vec![vec!["vco"], vec!["divider", "cp", "loop_filter"], vec!["pfd"]], vec![vec!["vco_buf"]]);
        assert!(plan_of(&gone, &bl, &sl).is_err(), "a plan without the spiral slot must be refused");
        // the enumeration never stacks the divider or the slot above another item
        let infos = item_infos(&bl, &sl).unwrap();
        let all = enumerate(&infos);
        assert!(all.len() > 1000, "{}", all.len());
        assert!(all.iter().all(|s| s.0.iter().chain(s.1.iter()).all(|c| c.iter().skip(1).all(|n| *n != "divider" && *n != "buf_spiral"))));
        let bad: PlanSpec = (vec![vec!["vco"], vec!["cp", "cp"]], vec![]);
        assert!(plan_of(&bad, &bl, &sl).is_err());
        let short: PlanSpec = (vec![vec!["vco"]], vec![]);
        assert!(plan_of(&short, &bl, &sl).is_err());
    }
    #[test]
    fn the_smallest_routable_plan_is_kept() {
        let l = layout().unwrap();
        let areas: Vec<f64> = l.tried.iter().filter_map(|t| t.strip_suffix(" mm2").and_then(|x| x.rsplit(": ").next()).and_then(|x| x.parse().ok())).collect();
        assert!(!areas.is_empty());
        // none smaller beyond the tie band (within it the shorter vtune + tank wiring is kept)
        assert!(areas.iter().all(|a| l.area_mm2() <= a * (1.0 + AREA_TIE) + 1e-4), "{:?} {}", l.tried, l.area_mm2());
    }
    #[test]
    fn free_sees_other_nets_only() {
        let mut c = Cell::new("t");
        c.rect(Metal::M3.draw(), Rect::new(0, 0, 1000, 10_000)); // trunk of the pin's net
        c.rect(Metal::M3.draw(), Rect::new(3000, 0, 4000, 10_000)); // another net
        let s = metal_shapes(&c);
        let pin = Rect::new(0, 0, 1000, 1000);
        assert!(free(&s, Metal::M3, Rect::new(0, -5000, 1000, 500), &pin));
        assert!(!free(&s, Metal::M3, Rect::new(0, -5000, 3200, 500), &pin));
        assert!(free(&s, Metal::M4, Rect::new(0, -5000, 3200, 500), &pin));
    }
}

/// `lobench study old-filter-area`: the area of the whole top with the filter before branch loop-kvco
/// (366 MHz/V design) in place of the current one, everything else as built (the plan search only,
/// no DRC/LVS).  Prints both bounding boxes.
pub fn old_filter_area() -> Result<()> {
    use crate::cells::filter;
    let mut bl = blocks()?;
    let now = layout_with(&bl, &slots())?;
    let old = filter::LoopFilter::old_366();
    let ll = filter::layout::layout(&old)?;
    let b = bl.iter_mut().find(|b| b.name == "loop_filter").ok_or_else(|| anyhow::anyhow!("no loop_filter block"))?;
    b.cell = Arc::new(ll.cell);
    b.pins = lef_pins(&ll.pins);
    b.spice = old.subckt(filter::layout::CELL);
    let was = layout_with(&bl, &slots())?;
    let mm2 = |l: &PllLayout| l.bbox.area() as f64 * 1e-12;
    println!("whole PLL bbox: current filter {:.1} x {:.1} um = {:.4} mm2; old filter {:.1} x {:.1} um = {:.4} mm2",
        now.bbox.w() as f64 / 1e3, now.bbox.h() as f64 / 1e3, mm2(&now), was.bbox.w() as f64 / 1e3, was.bbox.h() as f64 / 1e3, mm2(&was));
    Ok(())
}
