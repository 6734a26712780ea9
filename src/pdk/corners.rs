//! The one definition of process, temperature and supply corners.
//!
//! A corner names one section of each of the kit's four corner libraries
//! (cornerMOSlv, cornerHBT, cornerRES, cornerCAP), a temperature and a supply.
//! Its canonical name is `mos_hbt_res_cap_T_V`, e.g. `ss_wcs_typ_typ_85_lo`,
//! so a deck's folder name says exactly which corner it ran.

use anyhow::{bail, Result};
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Mos { Tt, Ss, Ff, Sf, Fs }

/// HBT, resistor and capacitor corners share the kit's typ/bcs/wcs naming.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Tri { Typ, Bcs, Wcs }

/// Supply: nominal or +-10 % (the brief's supply corners).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Supply { Lo, Nom, Hi }

impl Supply {
    pub fn scale(self) -> f64 { match self { Supply::Lo => 0.9, Supply::Nom => 1.0, Supply::Hi => 1.1 } }
}

pub const TEMPS: [i32; 3] = [-40, 27, 85];
pub const MOS_ALL: [Mos; 5] = [Mos::Tt, Mos::Ss, Mos::Ff, Mos::Sf, Mos::Fs];
pub const TRI_ALL: [Tri; 3] = [Tri::Typ, Tri::Bcs, Tri::Wcs];
pub const SUPPLY_ALL: [Supply; 3] = [Supply::Lo, Supply::Nom, Supply::Hi];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Corner {
    pub mos: Mos,
    pub hbt: Tri,
    pub res: Tri,
    pub cap: Tri,
    pub temp_c: i32,
    pub supply: Supply,
}

impl Corner {
    pub const TYP: Corner = Corner { mos: Mos::Tt, hbt: Tri::Typ, res: Tri::Typ, cap: Tri::Typ, temp_c: 27, supply: Supply::Nom };

    pub fn name(&self) -> String { self.to_string() }

    /// The `.lib` lines, `.temp` and the supply scale for a deck.
    /// The hv MOS library (the fine-tuning varactor) follows the same MOS corner.
    /// With `mismatch` the `*_mismatch` sections are used (per-instance agauss);
    /// the kit allows mismatch on top of any process corner.
    pub fn spice_header(&self, mismatch: bool) -> String {
        let sfx = if mismatch { "_mismatch" } else { "" };
        format!(
            "* corner {name}\n.lib cornerMOSlv.lib mos_{m}{sfx}\n.lib cornerMOShv.lib mos_{m}{sfx}\n.lib cornerHBT.lib hbt_{h}{sfx}\n.lib cornerRES.lib res_{r}{sfx}\n.lib cornerCAP.lib cap_{c}{sfx}\n.temp {t}\n.param vscale={v}\n",
            name = self.name(), m = mos_str(self.mos), h = tri_str(self.hbt), r = tri_str(self.res),
            c = tri_str(self.cap), t = self.temp_c, v = self.supply.scale()
        )
    }

    pub fn parse(s: &str) -> Result<Corner> {
        let p: Vec<&str> = s.split('_').collect();
        if p.len() != 6 { bail!("corner '{s}': expected mos_hbt_res_cap_T_V, e.g. ss_wcs_typ_typ_85_lo"); }
        let mos = match p[0] { "tt" => Mos::Tt, "ss" => Mos::Ss, "ff" => Mos::Ff, "sf" => Mos::Sf, "fs" => Mos::Fs,
            x => bail!("corner '{s}': unknown MOS corner '{x}' (tt ss ff sf fs)") };
        let tri = |x: &str| -> Result<Tri> { Ok(match x { "typ" => Tri::Typ, "bcs" => Tri::Bcs, "wcs" => Tri::Wcs,
            _ => bail!("corner '{s}': unknown corner '{x}' (typ bcs wcs)") }) };
        let temp_c = match p[4] { "m40" | "-40" => -40, "27" => 27, "85" => 85,
            x => bail!("corner '{s}': temperature '{x}' is not one of m40 27 85") };
        let supply = match p[5] { "lo" => Supply::Lo, "nom" => Supply::Nom, "hi" => Supply::Hi,
            x => bail!("corner '{s}': supply '{x}' is not one of lo nom hi") };
        Ok(Corner { mos, hbt: tri(p[1])?, res: tri(p[2])?, cap: tri(p[3])?, temp_c, supply })
    }
}

pub fn mos_str(m: Mos) -> &'static str { match m { Mos::Tt => "tt", Mos::Ss => "ss", Mos::Ff => "ff", Mos::Sf => "sf", Mos::Fs => "fs" } }
pub fn tri_str(t: Tri) -> &'static str { match t { Tri::Typ => "typ", Tri::Bcs => "bcs", Tri::Wcs => "wcs" } }

impl fmt::Display for Corner {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let t = if self.temp_c < 0 { format!("m{}", -self.temp_c) } else { self.temp_c.to_string() };
        let v = match self.supply { Supply::Lo => "lo", Supply::Nom => "nom", Supply::Hi => "hi" };
        write!(f, "{}_{}_{}_{}_{}_{}", mos_str(self.mos), tri_str(self.hbt), tri_str(self.res), tri_str(self.cap), t, v)
    }
}

/// Which corner libraries a bench is sensitive to; the `full` set sweeps
/// those (others stay typ) over every temperature and supply.
#[derive(Clone, Copy, Debug, Default)]
pub struct Sensitivity { pub mos: bool, pub hbt: bool, pub res: bool, pub cap: bool }

/// Named corner sets.  `ci` lists come from `spec/corners.toml`, where the
/// hand analysis writes down the extremes chosen per bench.
pub fn full_set(s: Sensitivity) -> Vec<Corner> {
    let mos: Vec<Mos> = if s.mos { MOS_ALL.to_vec() } else { vec![Mos::Tt] };
    let tri = |on: bool| if on { TRI_ALL.to_vec() } else { vec![Tri::Typ] };
    let mut out = vec![];
    for &m in &mos { for &h in &tri(s.hbt) { for &r in &tri(s.res) { for &c in &tri(s.cap) {
        for &t in &TEMPS { for &v in &SUPPLY_ALL {
            out.push(Corner { mos: m, hbt: h, res: r, cap: c, temp_c: t, supply: v });
        } } } } } }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn name_round_trips() {
        for c in full_set(Sensitivity { mos: true, hbt: true, res: false, cap: true }) {
            assert_eq!(Corner::parse(&c.name()).unwrap(), c);
        }
    }
    #[test]
    fn full_set_size() {
        assert_eq!(full_set(Sensitivity { mos: true, ..Default::default() }).len(), 5 * 3 * 3);
        assert_eq!(full_set(Sensitivity::default()).len(), 9);
    }
    #[test]
    fn bad_corner_names_fail() {
        assert!(Corner::parse("xx_typ_typ_typ_27_nom").is_err());
        assert!(Corner::parse("tt_typ_typ_typ_30_nom").is_err());
        assert!(Corner::parse("tt_typ_typ_typ_27").is_err());
    }
    #[test]
    fn header_names_sections() {
        let c = Corner::parse("ss_wcs_bcs_typ_85_lo").unwrap();
        let h = c.spice_header(true);
        assert!(h.contains("mos_ss_mismatch") && h.contains("hbt_wcs_mismatch") && h.contains("res_bcs_mismatch"));
        assert!(h.contains(".temp 85") && h.contains("vscale=0.9"));
    }
}
