//! mirror: an sg13_lv nmos current mirror, the proof cell of the layout/verification flow.
//!
//! `ref` is diode-connected (drain = gate = `iref`), `out` copies its current to `out`; both sources and the
//! substrate tie go to `vss`.  From one `MirrorParams` we generate the SPICE subckt, the GDS, the CDL and the LEF;
//! `signoff` runs the kit's DRC and LVS, Magic extraction, and an operating-point bench on schematic and extracted
//! netlists (output current must agree within 1 %).
//!
//! Layout (nm, see `layout`): the two devices side by side, gates up into one Metal1 gate bar (the `iref` pin),
//! the reference drain strapped to the bar in Metal1, the output drain lifted to a Metal2 `out` pin above the bar,
//! sources down to one ptap strip (the `vss` pin) below both devices.

use crate::layout::devices::{nmos, ptap, GateContact, MosParams};
use crate::layout::lef::{Direction, LefPinSpec};
use crate::layout::{layers as ly, via, Cell, Metal, Rect};
use crate::pdk::corners::Corner;
use crate::sim::{build_root, run_all, Deck};
use crate::verify::{self, faults::{Checker, FaultCase}, lvs::spice_to_cdl, LayoutJob};
use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

/// Mirror sizing and bench conditions.
#[derive(Clone, Debug)]
pub struct MirrorParams {
    /// Width of each transistor [um], all fingers.  Default 4.0 (wide enough that Vgs - Vth stays ~0.1 V at 50 uA).
    pub w: f64,
    /// Gate length [um].  Default 1.0 (long, for output resistance and matching).
    pub l: f64,
    /// Fingers per transistor.  Default 2 (a square-ish footprint with the sources outside).
    pub ng: u32,
    /// Bench: reference current [uA].  Default 50.
    pub iref_ua: f64,
    /// Bench: output voltage [V].  Default 0.6 (about the diode voltage, so the copy is near 1:1).
    pub vout: f64,
}

impl Default for MirrorParams {
    fn default() -> Self { MirrorParams { w: 4.0, l: 1.0, ng: 2, iref_ua: 50.0, vout: 0.6 } }
}

pub const PORTS: [&str; 3] = ["iref", "out", "vss"];

/// The schematic: ports `iref out vss`.
pub fn subckt(p: &MirrorParams) -> String {
    format!(".subckt mirror iref out vss\n\
XMref iref iref vss vss sg13_lv_nmos w={w}u l={l}u ng={ng}\n\
XMout out iref vss vss sg13_lv_nmos w={w}u l={l}u ng={ng}\n.ends mirror\n", w = p.w, l = p.l, ng = p.ng)
}

/// The generated layout and its pins.
pub struct MirrorLayout {
    pub cell: Cell,
    pub pins: Vec<LefPinSpec>,
    /// The Via1 arrays that lift the output drain to Metal2 (the `out` net opens without them).
    pub out_vias: Vec<Rect>,
}

/// Draw the mirror (flat cell `mirror`).
pub fn layout(p: &MirrorParams) -> Result<MirrorLayout> {
    let mp = MosParams { w: p.w, l: p.l, ng: p.ng, gate: GateContact::Top, tap: false, sources_to_tap: false };
    let a = nmos(&mp)?;
    // 1 um between the Activ of the two devices: room for the gate-bar joint, well over Act.b 0.21.
    let dx = a.activ.w() + 1000;
    let b = a.shifted(dx, 0);
    let mut c = Cell::new("mirror");
    c.add(&a.cell, 0, 0);
    c.add(&b.cell, 0, 0);

    // Substrate tie under both devices, 0.6 um below the Activ (0.42 clear of the gate ends).
    let x1 = b.activ.x1;
    let tap = ptap(Rect::new(0, a.activ.y0 - 960, x1, a.activ.y0 - 600))?;
    c.add(&tap.cell, 0, 0);
    for s in a.s.iter().chain(b.s.iter()) { c.rect(ly::M1, Rect::new(s.x0, tap.m1.y1 - 10, s.x1, s.y0 + 10)); }

    // One gate bar: join the two Metal1 bars.
    let (ga, gb) = (a.gate_m1.unwrap(), b.gate_m1.unwrap());
    c.rect(ly::M1, Rect::new(ga.x1 - 10, ga.y0, gb.x0 + 10, ga.y1));
    // Reference diode: its drain strips up into the bar.
    for d in &a.d { c.rect(ly::M1, Rect::new(d.x0, d.y1 - 10, d.x1, ga.y0 + 10)); }
    // Output drains: Via1 arrays, Metal2 up over the bar to the `out` pin.
    let top = ga.y1 + 700;
    let mut out_x = vec![];
    let mut out_vias = vec![];
    for d in &b.d {
        let r = Rect::new(d.cx() - 145, d.y0 + 200, d.cx() + 145, d.y1 - 200);
        via::via_stack(&mut c, Metal::M1, Metal::M2, r)?;
        out_vias.push(r);
        c.rect(Metal::M2.draw(), Rect::new(r.x0, r.y0, r.x1, top));
        out_x.push(d.cx());
    }
    if out_x.len() > 1 { c.rect(Metal::M2.draw(), Rect::new(out_x[0] - 145, top - 290, out_x[out_x.len() - 1] + 145, top)); }
    let out_pin = Rect::new(out_x[0] - 300, top, out_x[0] + 300, top + 600);
    let iref_pin = Rect::new(ga.x0, ga.y0, ga.x0 + 600.min(ga.w()), ga.y1);
    let vss_pin = Rect::new(tap.m1.x0, tap.m1.y0, tap.m1.x0 + 600, tap.m1.y1);
    c.pin(Metal::M2, out_pin, "out");
    c.pin(Metal::M1, iref_pin, "iref");
    c.pin(Metal::M1, vss_pin, "vss");
    c.boundary();
    let pins = vec![
        LefPinSpec { net: "iref".into(), metal: Metal::M1, rect: iref_pin, dir: Direction::Input },
        LefPinSpec { net: "out".into(), metal: Metal::M2, rect: out_pin, dir: Direction::Output },
        LefPinSpec { net: "vss".into(), metal: Metal::M1, rect: vss_pin, dir: Direction::Inout },
    ];
    Ok(MirrorLayout { cell: c, pins, out_vias })
}

/// Files of one generated view set.
pub struct Views { pub dir: PathBuf, pub gds: PathBuf, pub cdl: PathBuf, pub lef: PathBuf, pub spice: PathBuf }

/// Write GDS, CDL, LEF and SPICE to `dir`.  `cell` may be a (faulty) copy of the generated layout.
pub fn write_views_of(p: &MirrorParams, cell: &Cell, dir: &Path) -> Result<Views> {
    std::fs::create_dir_all(dir)?;
    let v = Views { dir: dir.into(), gds: dir.join("mirror.gds"), cdl: dir.join("mirror.cdl"), lef: dir.join("mirror.lef"), spice: dir.join("mirror.spice") };
    cell.write_gds(&v.gds)?;
    let sp = subckt(p);
    std::fs::write(&v.spice, &sp)?;
    std::fs::write(&v.cdl, spice_to_cdl(&sp, &[]))?;
    Ok(v)
}

/// Generate every view into `build/mirror/views`.
pub fn write_views(p: &MirrorParams) -> Result<Views> {
    let l = layout(p)?;
    let v = write_views_of(p, &l.cell, &build_root().join("mirror/views"))?;
    crate::layout::lef::write_lef(&l.cell, &l.pins, &v.lef)?;
    Ok(v)
}

/// Operating-point bench: `iref` from an ideal current source, `out` held at `vout`; prints `LOBENCH iout` [A]
/// (current into the out pin) and `LOBENCH vgs`.
pub fn op_deck(p: &MirrorParams, netlist: &str, case: &str, corner: Corner) -> Deck {
    let text = format!("* mirror op bench ({case})\n{hdr}\n{netlist}\n\
Xdut iref out 0 mirror\nIref 0 iref {i}u\nVout out 0 {v}\n\
.control\nop\nlet iout = -i(Vout)\nlet vgs = v(iref)\necho LOBENCH iout $&iout\necho LOBENCH vgs $&vgs\n.endc\n.end\n",
        hdr = corner.spice_header(false), i = p.iref_ua, v = p.vout);
    Deck::new("mirror_op", case, corner, text)
}

/// DRC + LVS + Magic extraction + the op bench on schematic and extracted netlists (typ corner; `short` changes
/// nothing: the whole flow is under a minute).  Prints every figure; Ok(false) if any check fails.
pub fn signoff(_short: bool) -> Result<bool> {
    let p = MirrorParams::default();
    let v = write_views(&p)?;
    let dir = build_root().join("mirror/verify");
    let s = verify::signoff_layout(&LayoutJob { cell: "mirror", gds: &v.gds, cdl: &v.cdl, ports: &PORTS, dir: &dir })?;
    println!("mirror: {}", s.drc.summary());
    println!("mirror: LVS {:?} ({:.1} s)", s.lvs.outcome, s.lvs.seconds);
    let mut ok = s.drc.clean() && s.lvs.outcome.is_match();
    let Some((_, ext)) = &s.extracted else {
        println!("mirror: extraction FAILED: {}", s.extract_error.unwrap_or_default());
        return Ok(false);
    };
    println!("mirror: Magic extraction ok ({:.1} s)", s.extract_seconds);
    let (sch, ext) = op_currents(&p, &subckt(&p), ext)?;
    let err = (ext - sch) / sch * 100.0;
    println!("mirror: iout schematic {:.3} uA, extracted {:.3} uA, difference {:+.3} % (limit 1 %)", sch * 1e6, ext * 1e6, err);
    ok &= err.abs() < 1.0;
    println!("mirror: signoff {}", if ok { "PASS" } else { "FAIL" });
    Ok(ok)
}

/// Output current of the schematic and of an extracted netlist (typ corner).
pub fn op_currents(p: &MirrorParams, schematic: &str, extracted: &str) -> Result<(f64, f64)> {
    let r = run_all(&[op_deck(p, schematic, "schematic", Corner::TYP), op_deck(p, extracted, "extracted", Corner::TYP)]);
    let (Some(a), Some(b)) = (r[0].get("iout"), r[1].get("iout")) else { bail!("mirror op bench failed: {:?} / {:?}", r[0].outcome, r[1].outcome) };
    Ok((a, b))
}


/// The mirror's faults for the fault table (`crate::faults::run_all`): each closure plants one fault in a copy of
/// the generated layout (never in the sources) and runs the checker that must catch it; Ok(true) = caught.
/// reference device widened 20 nm per finger (+1 %), iref/out shorted on Metal5, the `out` island's cuts removed
/// (open_net), the out drain's Via1 removed -> LVS mismatch; a Metal1 pair brought to 0.15 um (M1.b 0.18) -> DRC.
/// Copies and runs go to `build/mirror/faults_table/<fault>`.
pub fn faults() -> Vec<crate::faults::Fault> {
    use crate::faults::Fault;
    let mk = |name: &'static str, checker: &'static str| Fault::new(name, "mirror", checker, move || {
        let p = MirrorParams::default();
        let l = layout(&p)?;
        let root = build_root().join("mirror/faults_table");
        let v = write_views_of(&p, &l.cell, &root.join(format!("source_{name}")))?;
        let case = mirror_fault_cases(&l)?.into_iter().find(|c| c.name == name).expect("known fault");
        let caught = crate::verify::faults::check_one(&case, &v.cdl, "mirror", &root)?.caught;
        if name != "widen_device" { return Ok(caught); }
        // caught for the right reason: the widened copy really is the +1 % device beside the
        // untouched 4 um one (and not some other breakage)
        let ext = std::fs::read_to_string(root.join("widen_device/lvs/mirror_extracted.cir"))?;
        let plus_1pct = ext.contains("W=4.04u") && ext.contains("W=4u");
        if !plus_1pct { eprintln!("mirror widen_device: extracted copy is not the +1 % device:\n{ext}"); }
        Ok(caught && plus_1pct)
    });
    vec![mk("widen_device", "LVS"), mk("short_nets", "LVS"), mk("open_net", "LVS"), mk("remove_via", "LVS"), mk("cut_spacing", "DRC")]
}

fn mirror_fault_cases(l: &MirrorLayout) -> Result<Vec<FaultCase>> {
    use crate::layout::faults;
    let mut region = l.out_vias[0];
    for r in &l.out_vias { region = region.union(r); }
    // the generic set (widen_device on channel 0 = the reference device, short_nets out/iref, open_net out,
    // cut_spacing Metal1) plus the mirror's own via removal under the out riser
    let mut cases = crate::verify::faults::standard_faults(&l.cell, "out", "iref");
    cases.push(FaultCase { name: "remove_via".into(), checker: Checker::Lvs, cell: faults::remove_via(&l.cell, ly::VIA1, region)? });
    Ok(cases)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn schematic_and_layout_come_from_the_params() {
        let p = MirrorParams { w: 2.0, l: 0.5, ng: 1, ..Default::default() };
        let s = subckt(&p);
        assert!(s.contains("XMout out iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1"));
        let l = layout(&p).unwrap();
        let labels: Vec<&str> = l.cell.labels.iter().filter(|x| x.layer.datatype == 25).map(|x| x.text.as_str()).collect();
        for port in PORTS { assert!(labels.contains(&port), "{port} not labelled"); }
        // two channels of 2 um width (Activ height) each
        let acts: Vec<Rect> = l.cell.shapes_on(ly::ACTIV).into_iter().filter(|r| r.h() == 2000).collect();
        assert_eq!(acts.len(), 2);
    }
}
