//! Each device generator through the kit's DRC and LVS: pmos (with ntap, sources tied to the well), a minimum
//! nmos (with ptap), rppd and cap_cmim, every terminal a labelled pin.  LVS compares device sizes exactly.
use lobench::layout::devices::{cmim, nmos, npn13g2, pmos, rppd, CmimParams, GateContact, MosParams, NpnParams, RppdParams};
use lobench::layout::{via, Cell, Metal, Rect};
use lobench::verify::{drc::run_drc, lvs::{run_lvs, spice_to_cdl, LvsOutcome}};

fn pin_on(c: &mut Cell, m: Metal, r: Rect, net: &str) { c.rect(m.pin(), r); c.label(m.text(), r.cx(), r.cy(), net); }

pub fn device_zoo() -> (Cell, String) {
    let mut c = Cell::new("devzoo");
    let p = pmos(&MosParams { w: 2.0, l: 0.5, ng: 2, gate: GateContact::Top, tap: true, sources_to_tap: true }).unwrap();
    c.add(&p.cell, 0, 0);
    pin_on(&mut c, Metal::M1, p.d[0], "pd");
    pin_on(&mut c, Metal::M1, p.gate_m1.unwrap(), "pg");
    pin_on(&mut c, Metal::M1, p.tap_m1.unwrap(), "ps");
    let n = nmos(&MosParams { w: 0.15, l: 0.13, ng: 1, gate: GateContact::Top, tap: true, sources_to_tap: false }).unwrap().shifted(6000, 0);
    c.add(&n.cell, 0, 0);
    pin_on(&mut c, Metal::M1, n.d[0], "nd");
    pin_on(&mut c, Metal::M1, n.s[0], "ns");
    pin_on(&mut c, Metal::M1, n.gate_m1.unwrap(), "ng");
    pin_on(&mut c, Metal::M1, n.tap_m1.unwrap(), "vss");
    let r = rppd(&RppdParams { w: 0.5, l: 2.0 }).unwrap();
    c.add(&r.cell, 9000, 0);
    pin_on(&mut c, Metal::M1, r.a.shift(9000, 0), "ra");
    pin_on(&mut c, Metal::M1, r.b.shift(9000, 0), "rb");
    let k = cmim(&CmimParams { w: 5.0, l: 5.0 }).unwrap();
    c.add(&k.cell, 12000, 0);
    pin_on(&mut c, Metal::M5, Rect::new(12000 - 600, -600, 12000 - 100, 5600), "ca");
    pin_on(&mut c, Metal::TM1, k.a.shift(12000, 0), "cb");
    let q = npn13g2(&NpnParams { nx: 2, tie_ring: true }).unwrap();
    let (qx, qy) = (23000, 3000);
    c.add(&q.cell, qx, qy);
    pin_on(&mut c, Metal::M1, q.c.shift(qx, qy), "qc");
    pin_on(&mut c, Metal::M1, q.b.shift(qx, qy), "qb");
    pin_on(&mut c, Metal::M2, q.e.shift(qx, qy), "qe");
    pin_on(&mut c, Metal::M1, q.ring_m1.unwrap().shift(qx, qy), "vss");
    // bottom gate bar, tap on top, sources tied to it
    let n2 = nmos(&MosParams { w: 1.0, l: 0.13, ng: 2, gate: GateContact::Bottom, tap: true, sources_to_tap: true }).unwrap().shifted(0, 9000);
    c.add(&n2.cell, 0, 0);
    pin_on(&mut c, Metal::M1, n2.d[0], "n2d");
    pin_on(&mut c, Metal::M1, n2.gate_m1.unwrap(), "n2g");
    // via stacks (no device; DRC only): the full stack and a minimal single-cut M1..M5 stack
    via::via_stack(&mut c, Metal::M1, Metal::TM2, Rect::new(0, 14000, 3000, 17000)).unwrap();
    via::via_stack_at(&mut c, Metal::M1, Metal::M5, 5000, 15000);
    let sp = ".subckt devzoo pd pg ps nd ns ng vss ra rb ca cb qc qb qe n2d n2g\n\
XMn2 n2d n2g vss vss sg13_lv_nmos w=1u l=0.13u ng=2\n\
XQ1 qc qb qe vss npn13G2 Nx=2 le=0.9u we=0.07u\n\
XMp pd pg ps ps sg13_lv_pmos w=2u l=0.5u ng=2\n\
XMn nd ng ns vss sg13_lv_nmos w=0.15u l=0.13u ng=1\n\
XR1 ra rb vss rppd w=0.5u l=2u\n\
XC1 cb ca cap_cmim w=5u l=5u\n.ends\n".to_string();
    (c, sp)
}

#[test]
fn device_generators_pass_kit_drc_and_lvs() {
    let (c, sp) = device_zoo();
    let dir = lobench::sim::build_root().join("verify_devices");
    let gds = dir.join("devzoo.gds");
    c.write_gds(&gds).unwrap();
    let cdl = dir.join("devzoo.cdl");
    std::fs::write(&cdl, spice_to_cdl(&sp, &[])).unwrap();
    let (d, l) = std::thread::scope(|s| {
        let a = s.spawn(|| run_drc(&gds, &dir.join("drc")));
        let b = s.spawn(|| run_lvs(&gds, &cdl, &dir.join("lvs"), Some("devzoo")));
        (a.join().unwrap().unwrap(), b.join().unwrap().unwrap())
    });
    println!("{}\nLVS {:?}", d.summary(), l.outcome);
    assert!(d.clean(), "{}", d.summary());
    assert_eq!(l.outcome, LvsOutcome::Match);
}

/// Magic on the same zoo: every device comes out, and the npn13G2 fixes turn Magic's npn line into the drawn
/// device (le/we swapped back, the dangling emitter joined to `qe`, Nx restored).
#[test]
fn magic_extraction_of_the_zoo_with_npn_fixes() {
    use lobench::verify::extract::{extract, fix_npn_emitters, fix_npn_nx};
    let (c, _) = device_zoo();
    let dir = lobench::sim::build_root().join("verify_devices_ext");
    let gds = dir.join("devzoo.gds");
    c.write_gds(&gds).unwrap();
    let ports = ["pd", "pg", "ps", "nd", "ns", "ng", "vss", "ra", "rb", "ca", "cb", "qc", "qb", "qe", "n2d", "n2g"];
    let (_, text) = extract(&gds, "devzoo", &ports, &dir.join("ext")).unwrap();
    assert!(text.contains(".subckt devzoo pd pg ps nd ns ng vss ra rb ca cb qc qb qe n2d n2g\n"), "{text}");
    for dev in ["sg13_lv_pmos", "sg13_lv_nmos", "rppd", "cap_cmim"] { assert!(text.contains(dev), "{dev} missing:\n{text}"); }
    let npn = |t: &str| t.lines().find(|l| l.contains("npn13g2") || l.contains("npn13G2")).unwrap().to_string();
    assert!(npn(&text).contains("le=0.9u") && npn(&text).contains("we=70n"), "{}", npn(&text));
    let (t2, n) = fix_npn_emitters(&text, &|c, _| (c == "qc").then(|| "qe".to_string())).unwrap();
    assert_eq!(n, 1, "Magic left the emitter dangling before; if it no longer does, drop the fix");
    let (t3, k) = fix_npn_nx(&t2, &|c, _| (c == "qc").then_some(2));
    assert_eq!(k, 1);
    let l = npn(&t3);
    let toks: Vec<&str> = l.split_whitespace().collect();
    assert_eq!(&toks[1..5], &["qc", "qb", "qe", "vss"], "{l}");
    assert!(l.ends_with("Nx=2"), "{l}");
}
