//! LEF abstract of a cell with lef21: size from the cell's bounding box (origin moved to the lower-left),
//! one pin per port on its metal, obstructions over every metal the cell uses.
//! lef21 0.2 writes `MACRO NAME ;` (a stray semicolon its own parser rejects); we post-fix the text.

use super::{layers::METALS as METALS_USED, Cell, Metal, Rect};
use anyhow::{anyhow, Result};
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPoint, LefPort, LefShape};
use std::path::Path;

/// Pin direction, as in LEF.
#[derive(Clone, Copy, Debug)]
pub enum Direction { Input, Output, Inout }

/// One LEF pin: net name, metal and shape (cell coordinates, nm).
#[derive(Clone, Debug)]
pub struct LefPinSpec { pub net: String, pub metal: Metal, pub rect: Rect, pub dir: Direction }

fn dec(nm: i64) -> LefDecimal { LefDecimal::new(nm, 3) }

/// The LEF text of `cell` with `pins`.
pub fn lef_text(cell: &Cell, pins: &[LefPinSpec]) -> Result<String> {
    let bb = cell.bbox().ok_or_else(|| anyhow!("lef: cell {} is empty", cell.name))?;
    let pt = |x: i64, y: i64| LefPoint::new(dec(x - bb.x0), dec(y - bb.y0));
    let rect = |r: &Rect| LefGeometry::Shape(LefShape::Rect(pt(r.x0, r.y0), pt(r.x1, r.y1)));
    let mut m = LefMacro::new(&cell.name);
    m.class = Some(LefMacroClass::Block { tp: None });
    m.origin = Some(LefPoint::new(dec(0), dec(0)));
    m.size = Some((dec(bb.w()), dec(bb.h())));
    for p in pins {
        let mut pin = LefPin::default();
        pin.name = p.net.clone();
        pin.direction = Some(match p.dir { Direction::Input => LefPinDirection::Input, Direction::Output => LefPinDirection::Output { tristate: false }, Direction::Inout => LefPinDirection::Inout });
        let mut lg = LefLayerGeometries::default();
        lg.layer_name = p.metal.lef_name().into();
        lg.geometries.push(rect(&p.rect));
        let mut port = LefPort::default();
        port.layers.push(lg);
        pin.ports.push(port);
        m.pins.push(pin);
    }
    let flat = cell.flatten();
    for metal in METALS_USED {
        if let Some(b) = flat.bbox_of(metal.draw()) {
            let mut lg = LefLayerGeometries::default();
            lg.layer_name = metal.lef_name().into();
            lg.geometries.push(rect(&b));
            m.obs.push(lg);
        }
    }
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(m);
    let text = lib.to_string().map_err(|e| anyhow!("lef21: {e:?}"))?;
    Ok(fix_macro_semicolon(&text))
}

/// lef21 writes `MACRO NAME ;`; LEF wants `MACRO NAME`.
pub fn fix_macro_semicolon(text: &str) -> String {
    text.lines().map(|l| {
        let t = l.trim_start();
        if t.starts_with("MACRO ") && t.trim_end().ends_with(';') { l.trim_end().trim_end_matches(';').trim_end().to_string() } else { l.to_string() }
    }).collect::<Vec<_>>().join("\n") + "\n"
}

/// Write the LEF of `cell` to `path`.
pub fn write_lef(cell: &Cell, pins: &[LefPinSpec], path: &Path) -> Result<()> {
    if let Some(d) = path.parent() { std::fs::create_dir_all(d)?; }
    std::fs::write(path, lef_text(cell, pins)?)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn macro_line_is_fixed() {
        assert_eq!(fix_macro_semicolon("MACRO mirror ;\n  CLASS BLOCK ;\nEND mirror\n"), "MACRO mirror\n  CLASS BLOCK ;\nEND mirror\n");
    }
    #[test]
    fn lef_has_pins_and_size() {
        let mut c = Cell::new("t");
        c.pin(Metal::M2, Rect::new(0, 0, 1000, 500), "a");
        let t = lef_text(&c, &[LefPinSpec { net: "a".into(), metal: Metal::M2, rect: Rect::new(0, 0, 1000, 500), dir: Direction::Input }]).unwrap();
        assert!(t.contains("MACRO t\n"), "{t}");
        assert!(t.contains("PIN a"));
        assert!(t.contains("Metal2"));
    }
}
