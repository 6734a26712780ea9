//! SG13G2 GDS layer numbers, from `libs.tech/klayout/tech/sg13g2.map` and
//! `sg13g2.lyp` of the kit.  Drawing is datatype 0; metal pins are datatype 2
//! and net-name text is datatype 25 (the LVS deck reads net names from x/25).

/// A GDS layer/datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer { pub layer: i16, pub datatype: i16 }

const fn l(layer: i16, datatype: i16) -> Layer { Layer { layer, datatype } }

pub const ACTIV: Layer = l(1, 0);
pub const GATPOLY: Layer = l(5, 0);
pub const NSD: Layer = l(7, 0);
pub const NSD_BLOCK: Layer = l(7, 21);
pub const CONT: Layer = l(6, 0);
pub const PSD: Layer = l(14, 0);
pub const SALBLOCK: Layer = l(28, 0);
pub const NWELL: Layer = l(31, 0);
pub const NBULAY: Layer = l(32, 0);
pub const MIM: Layer = l(36, 0);
pub const SUBSTRATE: Layer = l(40, 0);
pub const THICKGATEOX: Layer = l(44, 0);
pub const PWELL_BLOCK: Layer = l(46, 21);
pub const HEATTRANS: Layer = l(51, 0);
pub const HEATRES: Layer = l(52, 0);
/// Documentation text (ignored by LVS).
pub const TEXT: Layer = l(63, 0);
pub const EXTBLOCK: Layer = l(111, 0);
/// rppd resistor body marker (PolyRes).
pub const POLYRES: Layer = l(128, 0);
pub const VMIM: Layer = l(129, 0);
pub const PR_BOUNDARY: Layer = l(189, 4);

/// Routing metals, bottom to top.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal { M1, M2, M3, M4, M5, TM1, TM2 }

pub const METALS: [Metal; 7] = [Metal::M1, Metal::M2, Metal::M3, Metal::M4, Metal::M5, Metal::TM1, Metal::TM2];

impl Metal {
    pub fn gds(self) -> i16 {
        match self { Metal::M1 => 8, Metal::M2 => 10, Metal::M3 => 30, Metal::M4 => 50, Metal::M5 => 67, Metal::TM1 => 126, Metal::TM2 => 134 }
    }
    /// Drawing layer.
    pub fn draw(self) -> Layer { l(self.gds(), 0) }
    /// Pin layer (x/2).
    pub fn pin(self) -> Layer { l(self.gds(), 2) }
    /// Net-name text layer (x/25), read by the LVS deck.
    pub fn text(self) -> Layer { l(self.gds(), 25) }
    pub fn index(self) -> usize { METALS.iter().position(|m| *m == self).unwrap() }
    /// The metal above, if any.
    pub fn up(self) -> Option<Metal> { METALS.get(self.index() + 1).copied() }
    /// The via layer between this metal and the one above.
    pub fn via_up(self) -> Option<Layer> {
        Some(match self { Metal::M1 => l(19, 0), Metal::M2 => l(29, 0), Metal::M3 => l(49, 0), Metal::M4 => l(66, 0),
            Metal::M5 => l(125, 0), Metal::TM1 => l(133, 0), Metal::TM2 => return None })
    }
    /// Minimum width and spacing [nm] (M1.a/b, Mx.a/b, TM1.a/b, TM2.a/b).
    pub fn min_width(self) -> i64 { match self { Metal::M1 => 160, Metal::TM1 => 1640, Metal::TM2 => 2000, _ => 200 } }
    pub fn min_space(self) -> i64 { match self { Metal::M1 => 180, Metal::TM1 => 1640, Metal::TM2 => 2000, _ => 210 } }
    /// LEF layer name.
    pub fn lef_name(self) -> &'static str {
        match self { Metal::M1 => "Metal1", Metal::M2 => "Metal2", Metal::M3 => "Metal3", Metal::M4 => "Metal4",
            Metal::M5 => "Metal5", Metal::TM1 => "TopMetal1", Metal::TM2 => "TopMetal2" }
    }
    /// Which metal a GDS layer number belongs to.
    pub fn from_gds(layer: i16) -> Option<Metal> { METALS.iter().copied().find(|m| m.gds() == layer) }
}

pub const VIA1: Layer = l(19, 0);
pub const VIA2: Layer = l(29, 0);
pub const VIA3: Layer = l(49, 0);
pub const VIA4: Layer = l(66, 0);
pub const TOPVIA1: Layer = l(125, 0);
pub const TOPVIA2: Layer = l(133, 0);
pub const M1: Layer = l(8, 0);
pub const M2: Layer = l(10, 0);
pub const ACTIV_MASK: Layer = l(1, 20);
pub const EMWIND: Layer = l(33, 0);
pub const TRANS: Layer = l(26, 0);

/// Via and contact layers (a cut between two conductors).
pub fn is_cut(x: Layer) -> bool {
    x.datatype == 0 && matches!(x.layer, 6 | 19 | 29 | 49 | 66 | 125 | 133 | 129)
}
