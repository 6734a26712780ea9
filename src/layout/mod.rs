//! Layout: gds21 drawing for SG13G2 (our own geometry, checked by the kit's KLayout DRC/LVS).
//!
//! # API (stable; other cells build on it)
//! Units: all coordinates are integers in nm (the kit's GDS database unit, 1 nm).  Helpers
//! `um(x: f64) -> i64` convert micrometres (rounded to 1 nm).
//!
//! - [`Rect`]`{x0,y0,x1,y1}`: `Rect::new(x0,y0,x1,y1)` (normalised), `w()`, `h()`, `cx()`, `cy()`,
//!   `grow(d)`, `grow_xy(dx,dy)`, `shift(dx,dy)`, `union(&r)`, `intersects(&r)`, `touches(&r)`, `contains(&r)`.
//! - [`layers`]: `Layer{layer,datatype}` consts (ACTIV, GATPOLY, CONT, PSD, NSD, NWELL, MIM, VMIM, POLYRES,
//!   SALBLOCK, EXTBLOCK, TEXT, ...) and `Metal::{M1..M5,TM1,TM2}` with `.draw()`, `.pin()` (x/2),
//!   `.text()` (x/25, net names for LVS), `.via_up()`, `.up()`, `.min_width()`, `.min_space()`.
//! - [`Cell`]: `Cell::new(name)`; `rect(layer, Rect)`, `poly(layer, pts)`, `path(layer, &[(x,y)], width)`
//!   (Manhattan paths are stored as rects), `label(layer, x, y, text)`, `pin(metal, Rect, net)`
//!   (draws metal drawing + pin shape + x/25 net text at the centre), `inst(&Arc<Cell>, dx, dy, Orient)`,
//!   `add(&Cell, dx, dy)` (copies shapes flat), `bbox()`, `bbox_of(layer)`, `flatten()`,
//!   `shapes_on(layer)`, `write_gds(path)`, `to_gds_library()`.  Boundaries on `PR_BOUNDARY` via `boundary()`.
//! - [`via`]: `via_stack(&mut Cell, bottom: Metal, top: Metal, Rect)` fills `Rect` with the largest legal via
//!   array of each cut between `bottom` and `top` and draws each metal over it; `contacts(&mut Cell, Rect, encl)`
//!   places a Cont array (Activ/GatPoly -> Metal1); `via_stack_at(&mut Cell, bottom, top, cx, cy) -> Rect` a minimal
//!   single-cut stack.  Arrays over 3x3 get the 0.29 um row space of V*.b1.
//! - [`devices`]: typed generators that the kit's LVS extracts with exact sizes:
//!   `nmos(&MosParams)`, `pmos(&MosParams)` -> [`devices::Mos`] (cell + terminal rects: `s`, `d`, `gate_m1`,
//!   `tap_m1`, `activ`; `.shifted(dx,dy)`), `ptap(Rect)`, `ntap(Rect)` -> `Tap{cell,m1}` (tie strips),
//!   `rppd(&RppdParams{w,l})`, `cmim(&CmimParams{w,l})` -> `TwoTerm{cell,a,b,body}` (a, b in netlist order),
//!   `npn13g2(&NpnParams{nx,tie_ring})` -> `Npn{cell,c,b,e,ring_m1}` (netlist: `npn13G2 Nx=.. le=0.9u we=0.07u`).
//!   All return `Result` (bad sizes are errors) and flat cells at the origin.
//! - [`lef`]: `write_lef(&Cell, pins: &[LefPinSpec{net, metal, rect, dir}], path)`, `lef_text(..)` (post-fixes lef21's
//!   `MACRO X ;`).  Pins and size relative to the bbox lower-left.
//! - [`faults`]: planted faults for checker tests, each `(&Cell, ..) -> Result<Cell>` on a flat copy:
//!   `widen_device(cell, k, dw_nm)`, `short_nets(cell, net_a, net_b)`, `remove_via(cell, cut_layer, region)`,
//!   `open_net(cell, net)`, `cut_spacing(cell, metal, gap_nm)`.  (Driver: `verify::faults`.)
//! - GDS in: `Cell::from_gds(path, top)` reads a flat copy (references flattened) for faults on any GDS.
//! - Kit stdcells: `ghost(name) -> Arc<Cell>` (instantiate with `inst`), `merge_kit_cells(ours, kit_gds, out)` fills
//!   the ghosts from `kit_stdcell_gds()` into a copy before DRC/LVS (CDL: include `kit_stdcell_cdl()`);
//!   `kit_cell_labels(kit_gds, name)` gives the pin labels to repeat at top level.

pub mod layers;
pub mod via;
pub mod devices;
pub mod lef;
pub mod faults;

pub use layers::{Layer, Metal};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};
use std::collections::BTreeMap;
use std::path::Path;
use std::sync::Arc;

/// Micrometres to nm, rounded.
pub fn um(x: f64) -> i64 { (x * 1000.0).round() as i64 }
/// nm to micrometres.
pub fn to_um(x: i64) -> f64 { x as f64 / 1000.0 }

/// Axis-aligned rectangle in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect { pub x0: i64, pub y0: i64, pub x1: i64, pub y1: i64 }

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }
    /// Rectangle of size w x h centred on (cx, cy).
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Rect { Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h) }
    pub fn w(&self) -> i64 { self.x1 - self.x0 }
    pub fn h(&self) -> i64 { self.y1 - self.y0 }
    pub fn cx(&self) -> i64 { (self.x0 + self.x1) / 2 }
    pub fn cy(&self) -> i64 { (self.y0 + self.y1) / 2 }
    pub fn area(&self) -> i64 { self.w() * self.h() }
    pub fn grow(&self, d: i64) -> Rect { self.grow_xy(d, d) }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect { Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy } }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect { Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy } }
    pub fn union(&self, o: &Rect) -> Rect { Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) } }
    /// Overlap with positive area.
    pub fn intersects(&self, o: &Rect) -> bool { self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1 }
    /// Overlap or shared edge (electrically connected on one layer).
    pub fn touches(&self, o: &Rect) -> bool { self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1 }
    pub fn contains(&self, o: &Rect) -> bool { self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1 }
    pub fn contains_pt(&self, x: i64, y: i64) -> bool { self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1 }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        if !self.intersects(o) { return None; }
        Some(Rect { x0: self.x0.max(o.x0), y0: self.y0.max(o.y0), x1: self.x1.min(o.x1), y1: self.y1.min(o.y1) })
    }
    fn transformed(&self, t: &Xform) -> Rect {
        let (ax, ay) = t.apply(self.x0, self.y0);
        let (bx, by) = t.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// Orientation of an instance (applied before the shift).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub enum Orient { #[default] R0, R90, R180, R270, /// mirror about the x axis (y -> -y)
    MX, /// mirror about the y axis (x -> -x)
    MY, /// GDS reflected + 90: transpose (x, y) -> (y, x)
    MXR90, /// GDS reflected + 270: anti-transpose (x, y) -> (-y, -x)
    MXR270 }

#[derive(Clone, Copy, Debug)]
struct Xform { o: Orient, dx: i64, dy: i64 }
impl Xform {
    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        let (x, y) = match self.o {
            Orient::R0 => (x, y), Orient::R90 => (-y, x), Orient::R180 => (-x, -y), Orient::R270 => (y, -x),
            Orient::MX => (x, -y), Orient::MY => (-x, y), Orient::MXR90 => (y, x), Orient::MXR270 => (-y, -x),
        };
        (x + self.dx, y + self.dy)
    }
    /// self after inner (inner applied first).
    fn compose(&self, inner: &Xform) -> Xform {
        // compose orientations by applying to unit vectors
        let f = |x: i64, y: i64| { let a = Xform { o: inner.o, dx: 0, dy: 0 }.apply(x, y); Xform { o: self.o, dx: 0, dy: 0 }.apply(a.0, a.1) };
        let ex = f(1, 0); let ey = f(0, 1);
        let o = [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MXR270].into_iter().find(|o| {
            let t = Xform { o: *o, dx: 0, dy: 0 }; t.apply(1, 0) == ex && t.apply(0, 1) == ey
        }).unwrap_or(Orient::R0);
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Xform { o, dx, dy }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape { pub layer: Layer, pub rect: Rect }

#[derive(Clone, Debug, PartialEq)]
pub struct Poly { pub layer: Layer, pub pts: Vec<(i64, i64)> }

#[derive(Clone, Debug, PartialEq)]
pub struct Label { pub layer: Layer, pub x: i64, pub y: i64, pub text: String }

#[derive(Clone, Debug)]
pub struct Inst { pub cell: Arc<Cell>, pub dx: i64, pub dy: i64, pub orient: Orient }

/// A layout cell: rectangles, polygons, labels and instances of other cells.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub polys: Vec<Poly>,
    pub labels: Vec<Label>,
    pub insts: Vec<Inst>,
}

impl Cell {
    pub fn new(name: &str) -> Cell { Cell { name: name.into(), ..Default::default() } }

    pub fn rect(&mut self, layer: Layer, r: Rect) -> &mut Self {
        assert!(r.w() > 0 && r.h() > 0, "empty rect {r:?} on {layer:?} in {}", self.name);
        self.shapes.push(Shape { layer, rect: r });
        self
    }
    /// A general polygon (points in order, not closed).
    pub fn poly(&mut self, layer: Layer, pts: Vec<(i64, i64)>) -> &mut Self { self.polys.push(Poly { layer, pts }); self }
    /// A Manhattan path of `width` through `pts` (each segment horizontal or vertical), drawn as rects with
    /// square ends extended by width/2 so corners are filled.
    pub fn path(&mut self, layer: Layer, pts: &[(i64, i64)], width: i64) -> &mut Self {
        let h = width / 2;
        for s in pts.windows(2) {
            let ((ax, ay), (bx, by)) = (s[0], s[1]);
            assert!(ax == bx || ay == by, "path segment not Manhattan: {:?}", s);
            self.rect(layer, Rect::new(ax, ay, bx, by).grow(h));
        }
        self
    }
    pub fn label(&mut self, layer: Layer, x: i64, y: i64, text: &str) -> &mut Self {
        self.labels.push(Label { layer, x, y, text: text.into() });
        self
    }
    /// A pin: metal drawing, pin shape (x/2) and net-name text (x/25) at the centre.
    pub fn pin(&mut self, metal: Metal, r: Rect, net: &str) -> &mut Self {
        self.rect(metal.draw(), r);
        self.rect(metal.pin(), r);
        self.label(metal.text(), r.cx(), r.cy(), net)
    }
    /// Net-name text only (for a net that is not a port of the cell).
    pub fn net_label(&mut self, metal: Metal, x: i64, y: i64, net: &str) -> &mut Self { self.label(metal.text(), x, y, net) }
    /// A reference to another cell (kept hierarchical in GDS).
    pub fn inst(&mut self, cell: &Arc<Cell>, dx: i64, dy: i64, orient: Orient) -> &mut Self {
        self.insts.push(Inst { cell: cell.clone(), dx, dy, orient });
        self
    }
    /// Copy another cell's (flattened) contents into this one, shifted.
    pub fn add(&mut self, other: &Cell, dx: i64, dy: i64) -> &mut Self {
        let f = other.flatten();
        for s in f.shapes { self.shapes.push(Shape { layer: s.layer, rect: s.rect.shift(dx, dy) }); }
        for p in f.polys { self.polys.push(Poly { layer: p.layer, pts: p.pts.iter().map(|(x, y)| (x + dx, y + dy)).collect() }); }
        for l in f.labels { self.labels.push(Label { x: l.x + dx, y: l.y + dy, ..l }); }
        self
    }
    /// Place-and-route boundary (prBoundary 189/4) around everything drawn so far.
    pub fn boundary(&mut self) -> &mut Self {
        if let Some(b) = self.bbox() { self.rect(layers::PR_BOUNDARY, b); }
        self
    }

    /// A flat copy (instances expanded, orientation applied).
    pub fn flatten(&self) -> Cell {
        let mut out = Cell::new(&self.name);
        self.flatten_into(&mut out, &Xform { o: Orient::R0, dx: 0, dy: 0 });
        out
    }
    fn flatten_into(&self, out: &mut Cell, t: &Xform) {
        for s in &self.shapes { out.shapes.push(Shape { layer: s.layer, rect: s.rect.transformed(t) }); }
        for p in &self.polys { out.polys.push(Poly { layer: p.layer, pts: p.pts.iter().map(|(x, y)| t.apply(*x, *y)).collect() }); }
        for l in &self.labels { let (x, y) = t.apply(l.x, l.y); out.labels.push(Label { layer: l.layer, x, y, text: l.text.clone() }); }
        for i in &self.insts { i.cell.flatten_into(out, &t.compose(&Xform { o: i.orient, dx: i.dx, dy: i.dy })); }
    }

    /// Rectangles on one layer (this cell only, not instances; call `flatten()` first for all).
    pub fn shapes_on(&self, layer: Layer) -> Vec<Rect> { self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() }

    /// Bounding box of everything (instances included), ignoring text.
    pub fn bbox(&self) -> Option<Rect> {
        let f = self.flatten();
        let mut it = f.shapes.iter().map(|s| s.rect)
            .chain(f.polys.iter().filter(|p| !p.pts.is_empty()).map(|p| poly_bbox(&p.pts)));
        let first = it.next()?;
        Some(it.fold(first, |a, r| a.union(&r)))
    }
    pub fn bbox_of(&self, layer: Layer) -> Option<Rect> {
        let f = self.flatten();
        let v = f.shapes_on(layer);
        let first = *v.first()?;
        Some(v.iter().fold(first, |a, r| a.union(r)))
    }

    /// Every cell in the hierarchy (children first), unique by name; two different cells with the same name are an error.
    fn collect<'a>(&'a self, out: &mut Vec<&'a Cell>) -> Result<()> {
        for i in &self.insts { i.cell.collect(out)?; }
        if let Some(c) = out.iter().find(|c| c.name == self.name) {
            if !std::ptr::eq(*c, self) && (c.shapes != self.shapes || c.labels != self.labels) {
                bail!("two different cells named '{}'", self.name);
            }
            return Ok(());
        }
        out.push(self);
        Ok(())
    }

    pub fn to_gds_library(&self) -> Result<GdsLibrary> {
        let mut lib = GdsLibrary::new("lobench");
        let mut cells = vec![];
        self.collect(&mut cells)?;
        for c in cells { lib.structs.push(c.to_gds_struct()); }
        Ok(lib)
    }
    fn to_gds_struct(&self) -> GdsStruct {
        let mut s = GdsStruct::new(&self.name);
        let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
        for sh in &self.shapes {
            let r = sh.rect;
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: sh.layer.layer, datatype: sh.layer.datatype,
                xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)], ..Default::default() }));
        }
        for pl in &self.polys {
            let mut xy: Vec<GdsPoint> = pl.pts.iter().map(|(x, y)| p(*x, *y)).collect();
            if let Some(f) = xy.first().cloned() { xy.push(f); }
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: pl.layer.layer, datatype: pl.layer.datatype, xy, ..Default::default() }));
        }
        for l in &self.labels {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem { string: l.text.clone(), layer: l.layer.layer, texttype: l.layer.datatype,
                xy: p(l.x, l.y), ..Default::default() }));
        }
        for i in &self.insts {
            let strans = match i.orient {
                Orient::R0 => None,
                Orient::R90 => Some(GdsStrans { angle: Some(90.0), ..Default::default() }),
                Orient::R180 => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                Orient::R270 => Some(GdsStrans { angle: Some(270.0), ..Default::default() }),
                Orient::MX => Some(GdsStrans { reflected: true, ..Default::default() }),
                Orient::MY => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
                Orient::MXR90 => Some(GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() }),
                Orient::MXR270 => Some(GdsStrans { reflected: true, angle: Some(270.0), ..Default::default() }),
            };
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: i.cell.name.clone(), xy: p(i.dx, i.dy), strans, ..Default::default() }));
        }
        s
    }
    /// Write this cell and everything it references to a GDS file (1 nm database unit).
    pub fn write_gds(&self, path: &Path) -> Result<()> {
        if let Some(d) = path.parent() { std::fs::create_dir_all(d)?; }
        self.to_gds_library()?.save(path).map_err(|e| anyhow!("writing {}: {e:?}", path.display()))
    }

    /// Read `top` (or the only top cell) of a GDS file as a flat cell.  Boundaries that are rectangles become
    /// `shapes`; others `polys`; texts `labels`; references (SREF with 90-degree orientations) are flattened.
    pub fn from_gds(path: &Path, top: Option<&str>) -> Result<Cell> {
        let lib = GdsLibrary::load(path).map_err(|e| anyhow!("reading {}: {e:?}", path.display()))?;
        let by_name: BTreeMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
        let top = match top {
            Some(t) => t.to_string(),
            None => {
                let referenced: Vec<&str> = lib.structs.iter().flat_map(|s| s.elems.iter()).filter_map(|e| match e {
                    GdsElement::GdsStructRef(r) => Some(r.name.as_str()), GdsElement::GdsArrayRef(r) => Some(r.name.as_str()), _ => None }).collect();
                let tops: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.contains(n)).collect();
                if tops.len() != 1 { bail!("{}: {} top cells ({:?}); name one", path.display(), tops.len(), tops); }
                tops[0].to_string()
            }
        };
        let mut out = Cell::new(&top);
        read_struct(&by_name, &top, &Xform { o: Orient::R0, dx: 0, dy: 0 }, &mut out, 0)
            .with_context(|| format!("flattening {} of {}", top, path.display()))?;
        Ok(out)
    }
}

/// The kit's standard-cell GDS (referenced at run time, never copied into the repo).
pub fn kit_stdcell_gds() -> std::path::PathBuf {
    crate::sim::pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
}
/// The kit's standard-cell CDL (for `verify::lvs::spice_to_cdl(.., &[&kit_stdcell_cdl()])`).
pub fn kit_stdcell_cdl() -> std::path::PathBuf {
    crate::sim::pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
}

/// A ghost: an empty cell named like a kit cell (e.g. `sg13g2_dfrbp_1`).  Instantiate it with `Cell::inst`; our GDS
/// then holds an empty structure of that name, and `merge_kit_cells` fills it from the kit GDS into a copy.
pub fn ghost(name: &str) -> Arc<Cell> { Arc::new(Cell::new(name)) }

/// Copy `gds_in` to `gds_out`, replacing every empty structure that the kit library `kit_gds` defines by the kit's
/// definition (with the structures it references).  Returns the names filled.  Errors if an empty structure is
/// referenced that the kit does not define.
pub fn merge_kit_cells(gds_in: &Path, kit_gds: &Path, gds_out: &Path) -> Result<Vec<String>> {
    let mut lib = GdsLibrary::load(gds_in).map_err(|e| anyhow!("reading {}: {e:?}", gds_in.display()))?;
    let kit = GdsLibrary::load(kit_gds).map_err(|e| anyhow!("reading {}: {e:?}", kit_gds.display()))?;
    let kit_by: BTreeMap<&str, &GdsStruct> = kit.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let empty: Vec<String> = lib.structs.iter().filter(|s| s.elems.is_empty()).map(|s| s.name.clone()).collect();
    let mut want: Vec<String> = vec![];
    for n in &empty {
        if !kit_by.contains_key(n.as_str()) { bail!("ghost cell {n} is not in {}", kit_gds.display()); }
        want.push(n.clone());
    }
    // the kit structures needed, children included
    let mut i = 0;
    while i < want.len() {
        let s = kit_by[want[i].as_str()];
        for e in &s.elems {
            let child = match e { GdsElement::GdsStructRef(r) => Some(&r.name), GdsElement::GdsArrayRef(r) => Some(&r.name), _ => None };
            if let Some(c) = child { if !want.contains(c) { want.push(c.clone()); } }
        }
        i += 1;
    }
    lib.structs.retain(|s| !want.contains(&s.name));
    for n in &want {
        if lib.structs.iter().any(|s| &s.name == n) { bail!("kit cell {n} clashes with a cell of ours"); }
        lib.structs.push(kit_by[n.as_str()].clone());
    }
    if let Some(d) = gds_out.parent() { std::fs::create_dir_all(d)?; }
    lib.save(gds_out).map_err(|e| anyhow!("writing {}: {e:?}", gds_out.display()))?;
    Ok(empty)
}

/// Net-name labels (x/25 text) of a kit cell, in its own coordinates, e.g. to label an instance's pins at top level.
pub fn kit_cell_labels(kit_gds: &Path, name: &str) -> Result<Vec<Label>> {
    Ok(Cell::from_gds(kit_gds, Some(name))?.labels.into_iter().filter(|l| l.layer.datatype == 25).collect())
}

fn read_struct(by: &BTreeMap<&str, &GdsStruct>, name: &str, t: &Xform, out: &mut Cell, depth: usize) -> Result<()> {
    if depth > 50 { bail!("hierarchy too deep at {name}"); }
    let s = by.get(name).ok_or_else(|| anyhow!("cell {name} not in the library"))?;
    for e in &s.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let layer = Layer { layer: b.layer, datatype: b.datatype };
                let mut pts: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                if pts.len() > 1 && pts.first() == pts.last() { pts.pop(); }
                let pts: Vec<(i64, i64)> = pts.iter().map(|(x, y)| t.apply(*x, *y)).collect();
                if let Some(r) = rect_of(&pts) { out.shapes.push(Shape { layer, rect: r }); } else { out.polys.push(Poly { layer, pts }); }
            }
            GdsElement::GdsTextElem(x) => {
                let (px, py) = t.apply(x.xy.x as i64, x.xy.y as i64);
                out.labels.push(Label { layer: Layer { layer: x.layer, datatype: x.texttype }, x: px, y: py, text: x.string.clone() });
            }
            GdsElement::GdsStructRef(r) => {
                let o = orient_of(&r.strans)?;
                read_struct(by, &r.name, &t.compose(&Xform { o, dx: r.xy.x as i64, dy: r.xy.y as i64 }), out, depth + 1)?;
            }
            GdsElement::GdsArrayRef(a) => {
                let o = orient_of(&a.strans)?;
                let (p0, pc, pr) = (&a.xy[0], &a.xy[1], &a.xy[2]);
                let (cx, cy) = ((pc.x - p0.x) as i64 / a.cols as i64, (pc.y - p0.y) as i64 / a.cols as i64);
                let (rx, ry) = ((pr.x - p0.x) as i64 / a.rows as i64, (pr.y - p0.y) as i64 / a.rows as i64);
                for i in 0..a.cols as i64 { for j in 0..a.rows as i64 {
                    let x = Xform { o, dx: p0.x as i64 + i * cx + j * rx, dy: p0.y as i64 + i * cy + j * ry };
                    read_struct(by, &a.name, &t.compose(&x), out, depth + 1)?;
                } }
            }
            GdsElement::GdsPath(p) => bail!("GDS paths are not supported (layer {}/{})", p.layer, p.datatype),
            _ => {}
        }
    }
    Ok(())
}

fn orient_of(s: &Option<GdsStrans>) -> Result<Orient> {
    let Some(s) = s else { return Ok(Orient::R0) };
    if s.mag.map(|m| (m - 1.0).abs() > 1e-9).unwrap_or(false) { bail!("magnified references are not supported"); }
    let a = s.angle.unwrap_or(0.0).rem_euclid(360.0).round() as i64;
    Ok(match (s.reflected, a) {
        (false, 0) => Orient::R0, (false, 90) => Orient::R90, (false, 180) => Orient::R180, (false, 270) => Orient::R270,
        (true, 0) => Orient::MX, (true, 180) => Orient::MY, (true, 90) => Orient::MXR90, (true, 270) => Orient::MXR270,
        (r, a) => bail!("unsupported reference orientation (reflected {r}, angle {a})"),
    })
}

fn rect_of(pts: &[(i64, i64)]) -> Option<Rect> {
    if pts.len() != 4 { return None; }
    let r = poly_bbox(pts);
    let corners = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)];
    if corners.iter().all(|c| pts.contains(c)) { Some(r) } else { None }
}

fn poly_bbox(pts: &[(i64, i64)]) -> Rect {
    let (mut a, mut b) = (pts[0], pts[0]);
    for (x, y) in pts { a.0 = a.0.min(*x); a.1 = a.1.min(*y); b.0 = b.0.max(*x); b.1 = b.1.max(*y); }
    Rect::new(a.0, a.1, b.0, b.1)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn transposed_references_flatten_and_round_trip() {
        let mut leaf = Cell::new("tl");
        leaf.rect(layers::M2, Rect::new(0, 0, 1000, 3000));
        let leaf = Arc::new(leaf);
        let mut top = Cell::new("tt");
        top.inst(&leaf, 0, 0, Orient::MXR90).inst(&leaf, 10_000, 0, Orient::MXR270);
        let f = top.flatten();
        assert_eq!(f.shapes[0].rect, Rect::new(0, 0, 3000, 1000));
        assert_eq!(f.shapes[1].rect, Rect::new(7000, -1000, 10_000, 0));
        // an MX inside an R90 is the transpose too
        let mut m = Cell::new("tm"); m.inst(&leaf, 0, 0, Orient::MX);
        let mut w = Cell::new("tw"); w.inst(&Arc::new(m), 0, 0, Orient::R90);
        assert_eq!(w.flatten().shapes[0].rect, Rect::new(0, 0, 3000, 1000));
        let p = std::env::temp_dir().join(format!("lobench_transpose_{}.gds", std::process::id()));
        top.write_gds(&p).unwrap();
        let back = Cell::from_gds(&p, Some("tt")).unwrap();
        let _ = std::fs::remove_file(&p);
        let mut a: Vec<Rect> = back.flatten().shapes.iter().map(|s| s.rect).collect();
        let mut b: Vec<Rect> = f.shapes.iter().map(|s| s.rect).collect();
        a.sort(); b.sort();
        assert_eq!(a, b);
    }
    #[test]
    fn gds_round_trip_flattens_references() {
        let mut leaf = Cell::new("leaf");
        leaf.rect(layers::M1, Rect::new(0, 0, 100, 200)).label(Metal::M1.text(), 50, 50, "a");
        let leaf = Arc::new(leaf);
        let mut top = Cell::new("top");
        top.inst(&leaf, 1000, 0, Orient::R0).inst(&leaf, 0, 0, Orient::R90).rect(layers::M2, Rect::new(-5, -5, 5, 5));
        let dir = std::env::temp_dir().join(format!("lobench_layout_{}", std::process::id()));
        let p = dir.join("t.gds");
        top.write_gds(&p).unwrap();
        let back = Cell::from_gds(&p, None).unwrap();
        let mut got: Vec<Rect> = back.shapes_on(layers::M1);
        got.sort();
        assert_eq!(got, vec![Rect::new(-200, 0, 0, 100), Rect::new(1000, 0, 1100, 200)]);
        assert_eq!(back.labels.len(), 2);
        assert!(back.labels.iter().any(|l| l.x == 1050 && l.y == 50));
        std::fs::remove_dir_all(dir).ok();
    }
    #[test]
    fn path_is_rects_with_filled_corners() {
        let mut c = Cell::new("p");
        c.path(layers::M1, &[(0, 0), (1000, 0), (1000, 500)], 200);
        assert_eq!(c.shapes[0].rect, Rect::new(-100, -100, 1100, 100));
        assert_eq!(c.shapes[1].rect, Rect::new(900, -100, 1100, 600));
    }
}
