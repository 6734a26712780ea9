//! Charge pump: sg13_lv mirrors with short regulated (gain-boosted) cascodes, 100 uA
//! nominal, at 1.2 V.
//!
//! Topology (all devices from the kit, no ideal element inside the cell):
//!
//! ```text
//!   vdd --- p_reference (self-cascode, diode at pref, mirror drain pr) --- up_mirror (gate pref) -- pu2
//!           pu2 -- up cascode (gate gup) -- pu1 -+- up_switch (upb) --+
//!                                                +- up_dump (up) ---+ |
//!   bias: nmos copy of the reference (regulated cascode, gate gbb)  dump  | out
//!   iref --> reference (self-cascode, diode at iref, mirror drain nr)    | |
//!           nd2 -- dn cascode (gate gdn) -- nd1 -+- dn_dump (dnb) --+ |
//!                                                +- dn_switch (dn) ---+
//!   boosters: boost_p drives gup so that pu2 = pr; boost_n drives gdn so that nd2 = nr;
//!             a copy of boost_n drives gbb so that nb = nr.
//!   dump is held near mid-rail by hold_n / hold_p (diode-connected, in series)
//! ```
//!
//! Why regulated cascodes: each copy's mirror sees the reference mirror's drain voltage
//! whatever the output voltage, so Iup and Idn copy the reference exactly (up to mismatch
//! and the boosters' offsets) over 0.3-0.9 V, with 0.3-0.5 um cascodes.  The old pump
//! (self-cascodes with 8 um cascodes, 0.26 mm2) got its output resistance from channel
//! length.  The boosters' targets (`nr`, `pr`) come from the references' self-cascodes, so no
//! extra bias branch.  The pmos mirrors sit ~70 mV below vdd (the 0.18 V headroom at 1.08 V
//! and 0.9 V output), the nmos ~0.11 V above vss; when the output is near a rail the cascode
//! leaves saturation and its booster drives its gate towards the rail, so the current holds
//! down to a few tens of mV across cascode + switch.
//!
//! Benches: `cp_mismatch` (DC sweep of the held output, UP alone, DN alone) at the
//! corners and a fixed-seed mismatch Monte Carlo.  Mismatch definition (datasheet):
//! `|Iup - Idn| / 100 uA`, at every output voltage 0.3..0.9 V in 50 mV steps, worst case.

use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{bail, Result};

/// One transistor: total width and length in um, number of fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos { pub w: f64, pub l: f64, pub ng: u32 }

/// A mirror branch: `mirror` (bottom, sets the current) and `cascode` (top).  In the
/// references the cascode shares the mirror's gate (self-cascode, diode-connected at the
/// top), which sets the mirror's drain voltage (`nr`, `pr`); in the copies the cascode's
/// gate is driven by a booster amplifier that forces the copy's mirror drain to the
/// reference's (regulated cascode).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch { pub mirror: Mos, pub cascode: Mos }

/// A booster amplifier (symmetrical OTA: input pair, diode loads, two current mirrors
/// folding both halves onto the output).  `tail` is the pair's tail source; `load` the
/// diode loads and their mirror copies (same type as the tail), `fold` the mirror of the
/// other type that turns one half around onto the output.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Booster { pub tail: Mos, pub input: Mos, pub load: Mos, pub fold: Mos }

/// Every parameter of the pump.
#[derive(Clone, Debug, PartialEq)]
pub struct ChargePump {
    /// Nominal pump current [uA]; the bench's reference current.
    pub inom_ua: f64,
    /// nmos self-cascode reference that takes the reference current (diode at `iref`); its
    /// mirror drain `nr` is the target of the nmos boosters.
    pub reference: Branch,
    /// nmos copy of the reference that feeds the pmos reference (`bias` branch, regulated
    /// cascode, booster `boost_b`).
    pub bias: Branch,
    /// pmos self-cascode reference fed by `bias` (diode at `pref`); its mirror drain `pr`
    /// is the target of the pmos booster.
    pub p_reference: Branch,
    /// pmos output branch (UP current), regulated cascode (booster `boost_p`, gate `gup`).
    pub up_mirror: Branch,
    /// nmos output branch (DN current), regulated cascode (booster `boost_n`, gate `gdn`).
    pub dn_mirror: Branch,
    /// pmos switch, gate `upb` (active low).
    pub up_switch: Mos,
    /// nmos switch, gate `dn` (active high).
    pub dn_switch: Mos,
    /// Steering switches: while a branch is off its current flows into the `dump` node
    /// instead of stopping, so the cascode drains stay near mid-rail, the boosters stay in
    /// regulation and the current is already flowing when the output switch closes.
    pub up_dump: Mos,
    pub dn_dump: Mos,
    /// Holder of the dump node: diode-connected nmos and pmos in series.
    pub hold_n: Mos,
    pub hold_p: Mos,
    /// `None`: the self-cascode pump (every cascode on its mirror's gate, 8 um cascodes; the
    /// signed-off default).  `Some`: the compact pump, short cascodes regulated by boosters
    /// (`ChargePump::compact()`).
    pub regulated: Option<Regulation>,
}

/// The boosters of the compact pump.
#[derive(Clone, Debug, PartialEq)]
pub struct Regulation {
    /// Tail bias of the pmos-input boosters: an nmos copy off `iref` into a pmos diode `ptb`.
    pub tail_bias_n: Mos,
    pub tail_bias_p: Mos,
    /// pmos-side booster (nmos input pair at ~vdd - 0.1 V; `pu2` against `pr`).
    pub boost_p: Booster,
    /// nmos-side boosters (pmos input pair at ~0.1 V): `boost_n` (`nd2` against `nr`) and the
    /// bias branch's (`nb` against `nr`), the same sizes so their offsets track.
    pub boost_n: Booster,
    /// `Some`: the dump node is driven by a unity-gain buffer from `out` (instead of the diode
    /// holder `hold_n`/`hold_p`), so a cascode drain sees the same voltage whether steered to
    /// `out` or to `dump` (docs/cp-notes.md, "Compact pump", dump buffer).
    pub dump_buffer: Option<DumpBuffer>,
    /// Compensation of the booster loops: MOS capacitors (kit devices, drain = source = bulk on
    /// a rail) on the booster outputs; `n_cap` (nmos to vss) on `gup`, `p_cap` (pmos to vdd) on
    /// `gdn` and `gbb`, each inverted at its gate's bias.  They set each loop's dominant pole:
    /// the crossover must sit well below the boosters' mirror poles (3-6 MHz), else the loop
    /// rings and grows (issue 13: 10/2 caps gave -5..+8 deg of phase margin, a 5.7 MHz ring);
    /// 70/2 on gup and 120/2 on gdn/gbb put it at 0.3-2.4 MHz with >= 62 deg at every corner
    /// (cells/cp/stability.rs, docs/cp-notes.md "Booster loop stability").
    pub comp: Option<(Mos, Mos)>,
}

/// Complementary-input unity-gain follower `out` -> `dump`: an nmos-input and a pmos-input
/// five-transistor OTA, each with its inverting input on `dump`, outputs summed on `dump`
/// (one pair covers 0.3-0.5 V, the other 0.5-0.9 V).  nmos OTA: tail `n_tail` off `iref`,
/// pair `n_input`, pmos mirror load `n_load`; pmos OTA: tail `p_tail` off `ptb`, pair
/// `p_input`, nmos mirror load `p_load`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DumpBuffer { pub n_tail: Mos, pub n_input: Mos, pub n_load: Mos, pub p_tail: Mos, pub p_input: Mos, pub p_load: Mos }

impl Default for ChargePump {
    /// The compact pump (`ChargePump::compact()`): regulated short cascodes with compensated
    /// boosters (docs/cp-notes.md, "Compact pump").  The self-cascode pump is
    /// `ChargePump::self_cascode()`.
    fn default() -> Self { Self::compact() }
}

impl ChargePump {
    /// The self-cascode pump (the default until 2026-12-16, 0.26 mm2; drawn by layout_sc.rs).  Sized by
    /// DC sweeps at tt/ss/ff/sf/fs (see docs/cp-notes.md): the mirror W/L sets
    /// the gate voltage (nmos W/L 20, pmos 400: pmos is weaker and has the tighter
    /// headroom); the cascode is 5-10x wider so it runs in weak inversion and the mirror
    /// sits in triode at ~0.15 V; the cascode's 8 um length gives the output resistance
    /// (the sweep's slope fell ~2x from L = 4 to 8 um).  Fingers of 10 um.
    pub fn self_cascode() -> Self {
        let n_mirror = Mos { w: 40.0, l: 2.0, ng: 4 };
        let n_cascode = Mos { w: 1600.0, l: 8.0, ng: 160 };
        let p_mirror = Mos { w: 800.0, l: 2.0, ng: 80 };
        let p_cascode = Mos { w: 3200.0, l: 8.0, ng: 320 };
        let n = Branch { mirror: n_mirror, cascode: n_cascode };
        let p = Branch { mirror: p_mirror, cascode: p_cascode };
        ChargePump {
            inom_ua: 100.0,
            reference: n,
            // The bias copy's drain sits at pref (~0.8 V at tt) while the reference's sits at
            // iref (~0.45 V): its output conductance makes it ~0.5 % strong, and every up
            // current inherits that.  It is drawn 0.2 % narrower to centre Iup - Idn over
            // the 0.3-0.9 V sweep (not fully: ss at 0.9 V is the other edge).
            bias: Branch { mirror: Mos { w: 39.92, ..n_mirror }, cascode: Mos { w: 1596.8, ..n_cascode } },
            p_reference: p, up_mirror: p, dn_mirror: n,
            up_switch: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_switch: Mos { w: 20.0, l: 0.13, ng: 2 },
            up_dump: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_dump: Mos { w: 20.0, l: 0.13, ng: 2 },
            hold_n: Mos { w: 8.0, l: 2.0, ng: 1 },
            hold_p: Mos { w: 80.0, l: 2.0, ng: 8 },
            regulated: None,
        }
    }
}

impl ChargePump {
    /// Sized by DC sweeps at the ci corners (docs/cp-notes.md, "Compact pump"): the
    /// mirrors keep the matched areas of the old pump (nmos 40/2, pmos 800/2); cascodes are
    /// short (0.3-0.5 um).  The reference self-cascodes put the mirrors' drains at ~0.11 V
    /// (nmos) and ~0.07 V below vdd (pmos) so the mirrors sit near saturation and the
    /// boosters' offsets move the current little.  Booster devices are long (the fold
    /// mirrors' drain voltages differ by ~0.5 V between diode and copy; at L = 2 um the
    /// weak-inversion DIBL gave ~20 % current error there, i.e. ~10 mV systematic offset).
    pub fn compact() -> Self {
        let n_mirror = Mos { w: 40.0, l: 2.0, ng: 4 };
        let p_mirror = Mos { w: 800.0, l: 2.0, ng: 32 };
        let n_cascode = Mos { w: 100.0, l: 0.5, ng: 10 };
        let p_cascode = Mos { w: 200.0, l: 0.5, ng: 20 };
        ChargePump {
            inom_ua: 100.0,
            reference: Branch { mirror: n_mirror, cascode: Mos { w: 400.0, l: 0.5, ng: 40 } },
            bias: Branch { mirror: n_mirror, cascode: n_cascode },
            p_reference: Branch { mirror: p_mirror, cascode: Mos { w: 4000.0, l: 0.3, ng: 400 } },
            up_mirror: Branch { mirror: p_mirror, cascode: p_cascode },
            dn_mirror: Branch { mirror: n_mirror, cascode: n_cascode },
            up_switch: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_switch: Mos { w: 20.0, l: 0.13, ng: 2 },
            up_dump: Mos { w: 80.0, l: 0.13, ng: 8 },
            dn_dump: Mos { w: 20.0, l: 0.13, ng: 2 },
            hold_n: Mos { w: 8.0, l: 2.0, ng: 1 },
            hold_p: Mos { w: 80.0, l: 2.0, ng: 8 },
            regulated: Some(Regulation {
            tail_bias_n: Mos { w: 2.0, l: 2.0, ng: 1 },
            tail_bias_p: Mos { w: 10.0, l: 2.0, ng: 1 },
            boost_p: Booster { tail: Mos { w: 2.0, l: 2.0, ng: 1 }, input: Mos { w: 8.0, l: 8.0, ng: 1 },
                load: Mos { w: 40.0, l: 2.0, ng: 4 }, fold: Mos { w: 2.0, l: 16.0, ng: 1 } },
            boost_n: Booster { tail: Mos { w: 10.0, l: 2.0, ng: 1 }, input: Mos { w: 20.0, l: 4.0, ng: 2 },
                load: Mos { w: 2.0, l: 16.0, ng: 1 }, fold: Mos { w: 20.0, l: 4.0, ng: 2 } },
            dump_buffer: None,
            comp: Some((Mos { w: 70.0, l: 2.0, ng: 7 }, Mos { w: 120.0, l: 2.0, ng: 12 })),
            }),
        }
    }
}

/// Largest finger count drawn in one row; larger devices become parallel rows.
pub const ROW_FINGERS: u32 = 80;

/// Subcircuit pin order of the pump.
pub const PINS: &str = "vdd vss iref up upb dn dnb out";

pub fn mos_line(name: &str, d: &str, g: &str, s: &str, b: &str, pmos: bool, m: &Mos) -> String {
    let model = if pmos { "sg13_lv_pmos" } else { "sg13_lv_nmos" };
    format!("X{name} {d} {g} {s} {b} {model} w={}u l={}u ng={}\n", fmt_um(m.w), fmt_um(m.l), m.ng)
}

fn fmt_um(x: f64) -> String {
    let s = format!("{x:.4}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

impl ChargePump {
    /// The planted fault of the brief: the up mirror's width halved (mirror and cascode).
    /// Half the fingers at the same finger width: the kit's sg13_lv_pmos current depends on the
    /// finger width (at one bias, 800 um in 32 fingers gave 100 uA, 400 um in 32 fingers 96 uA,
    /// 400 um in 16 fingers 50 uA), so halving `w` alone would not halve the device.
    /// (The self-cascode pump's fault halves `w` only, as it was signed off: 48.9 % at typ.)
    /// The compact pump with the dump buffer (`DumpBuffer`) in place of the diode holder.
    pub fn compact_buffered() -> Self {
        let mut c = Self::compact();
        if let Some(rg) = c.regulated.as_mut() {
            rg.dump_buffer = Some(DumpBuffer {
                n_tail: Mos { w: 2.0, l: 2.0, ng: 1 }, n_input: Mos { w: 4.0, l: 1.0, ng: 1 }, n_load: Mos { w: 4.0, l: 1.0, ng: 1 },
                p_tail: Mos { w: 10.0, l: 2.0, ng: 1 }, p_input: Mos { w: 8.0, l: 1.0, ng: 1 }, p_load: Mos { w: 2.0, l: 1.0, ng: 1 },
            });
        }
        c
    }

    /// A pump whose booster loops are unstable on purpose: the compensation removed (the
    /// stability checks must fail it; tests/cp_stability.rs).
    pub fn with_booster_comp_removed(&self) -> ChargePump {
        let mut c = self.clone();
        if let Some(rg) = c.regulated.as_mut() { rg.comp = None; }
        c
    }

    pub fn with_up_mirror_halved(&self) -> ChargePump {
        let mut c = self.clone();
        let compact = c.regulated.is_some();
        for m in [&mut c.up_mirror.mirror, &mut c.up_mirror.cascode] {
            m.w /= 2.0;
            if compact { m.ng = (m.ng / 2).max(1); }
        }
        c
    }

    /// Every transistor as (name, d, g, s, b, pmos, device) in netlist order; a device of more
    /// than `ROW_FINGERS` fingers is split into equal parallel rows (`_r0`, `_r1`, ...), which
    /// is how the layout draws it (same finger geometry, so the same model).
    pub fn instances(&self) -> Vec<(String, &'static str, &'static str, &'static str, &'static str, bool, Mos)> {
        type I = (String, &'static str, &'static str, &'static str, &'static str, bool, Mos);
        let mut list: Vec<I> = vec![];
        let mut add = |n: &str, d: &'static str, g: &'static str, s: &'static str, b: &'static str, p: bool, m: Mos| list.push((n.to_string(), d, g, s, b, p, m));
        if self.regulated.is_none() {
            add("nref_m", "nr", "iref", "vss", "vss", false, self.reference.mirror);
            add("nref_c", "iref", "iref", "nr", "vss", false, self.reference.cascode);
            add("nbias_m", "nb", "iref", "vss", "vss", false, self.bias.mirror);
            add("nbias_c", "pref", "iref", "nb", "vss", false, self.bias.cascode);
            add("pref_m", "pr", "pref", "vdd", "vdd", true, self.p_reference.mirror);
            add("pref_c", "pref", "pref", "pr", "vdd", true, self.p_reference.cascode);
            add("up_m", "pu2", "pref", "vdd", "vdd", true, self.up_mirror.mirror);
            add("up_c", "pu1", "pref", "pu2", "vdd", true, self.up_mirror.cascode);
            add("up_sw", "out", "upb", "pu1", "vdd", true, self.up_switch);
            add("dn_m", "nd2", "iref", "vss", "vss", false, self.dn_mirror.mirror);
            add("dn_c", "nd1", "iref", "nd2", "vss", false, self.dn_mirror.cascode);
            add("dn_sw", "out", "dn", "nd1", "vss", false, self.dn_switch);
            add("up_dump", "dump", "up", "pu1", "vdd", true, self.up_dump);
            add("dn_dump", "dump", "dnb", "nd1", "vss", false, self.dn_dump);
            add("hold_n", "dump", "dump", "vss", "vss", false, self.hold_n);
            add("hold_p", "dump", "dump", "vdd", "vdd", true, self.hold_p);
        }
        if let Some(rg) = &self.regulated {
            add("nref_m", "nr", "iref", "vss", "vss", false, self.reference.mirror);
            add("nref_c", "iref", "iref", "nr", "vss", false, self.reference.cascode);
            add("nbias_m", "nb", "iref", "vss", "vss", false, self.bias.mirror);
            add("nbias_c", "pref", "gbb", "nb", "vss", false, self.bias.cascode);
            add("pref_m", "pr", "pref", "vdd", "vdd", true, self.p_reference.mirror);
            add("pref_c", "pref", "pref", "pr", "vdd", true, self.p_reference.cascode);
            add("up_m", "pu2", "pref", "vdd", "vdd", true, self.up_mirror.mirror);
            add("up_c", "pu1", "gup", "pu2", "vdd", true, self.up_mirror.cascode);
            add("up_sw", "out", "upb", "pu1", "vdd", true, self.up_switch);
            add("dn_m", "nd2", "iref", "vss", "vss", false, self.dn_mirror.mirror);
            add("dn_c", "nd1", "gdn", "nd2", "vss", false, self.dn_mirror.cascode);
            add("dn_sw", "out", "dn", "nd1", "vss", false, self.dn_switch);
            add("up_dump", "dump", "up", "pu1", "vdd", true, self.up_dump);
            add("dn_dump", "dump", "dnb", "nd1", "vss", false, self.dn_dump);
            if let Some(db) = &rg.dump_buffer {
                add("db_nt", "dbnt", "iref", "vss", "vss", false, db.n_tail);
                add("db_n1", "dbna", "out", "dbnt", "vss", false, db.n_input);
                add("db_n2", "dump", "dump", "dbnt", "vss", false, db.n_input);
                add("db_nla", "dbna", "dbna", "vdd", "vdd", true, db.n_load);
                add("db_nlb", "dump", "dbna", "vdd", "vdd", true, db.n_load);
                add("db_pt", "dbpt", "ptb", "vdd", "vdd", true, db.p_tail);
                add("db_p1", "dbpa", "out", "dbpt", "vdd", true, db.p_input);
                add("db_p2", "dump", "dump", "dbpt", "vdd", true, db.p_input);
                add("db_pla", "dbpa", "dbpa", "vss", "vss", false, db.p_load);
                add("db_plb", "dump", "dbpa", "vss", "vss", false, db.p_load);
            } else {
                add("hold_n", "dump", "dump", "vss", "vss", false, self.hold_n);
                add("hold_p", "dump", "dump", "vdd", "vdd", true, self.hold_p);
            }
            if let Some((cn, cpm)) = rg.comp {
                add("cc_up", "vss", "gup", "vss", "vss", false, cn);
                add("cc_dn", "vdd", "gdn", "vdd", "vdd", true, cpm);
                add("cc_bb", "vdd", "gbb", "vdd", "vdd", true, cpm);
            }
            add("tb_n", "ptb", "iref", "vss", "vss", false, rg.tail_bias_n);
            add("tb_p", "ptb", "ptb", "vdd", "vdd", true, rg.tail_bias_p);
            // booster P: nmos pair (tail off iref), pmos diode loads and copies, nmos fold mirror
            let b = &rg.boost_p;
            add("bp_t", "bpt", "iref", "vss", "vss", false, b.tail);
            add("bp_1", "bpa", "pu2", "bpt", "vss", false, b.input);
            add("bp_2", "bpb", "pr", "bpt", "vss", false, b.input);
            add("bp_la", "bpa", "bpa", "vdd", "vdd", true, b.load);
            add("bp_lb", "bpb", "bpb", "vdd", "vdd", true, b.load);
            add("bp_ma", "bpc", "bpa", "vdd", "vdd", true, b.load);
            add("bp_mb", "gup", "bpb", "vdd", "vdd", true, b.load);
            add("bp_fc", "bpc", "bpc", "vss", "vss", false, b.fold);
            add("bp_fd", "gup", "bpc", "vss", "vss", false, b.fold);
            // boosters N (dn) and B (bias): pmos pair (tail off ptb), nmos loads, pmos fold mirror
            let b = &rg.boost_n;
            for (t, inp, out, nets) in [("bn", "nd2", "gdn", ["bnt", "bna", "bnb", "bnc"]), ("bb", "nb", "gbb", ["bbt", "bba", "bbb", "bbc"])] {
                let [nt, na, nb, nc] = nets;
                add(&format!("{t}_t"), nt, "ptb", "vdd", "vdd", true, b.tail);
                add(&format!("{t}_1"), na, inp, nt, "vdd", true, b.input);
                add(&format!("{t}_2"), nb, "nr", nt, "vdd", true, b.input);
                add(&format!("{t}_la"), na, na, "vss", "vss", false, b.load);
                add(&format!("{t}_lb"), nb, nb, "vss", "vss", false, b.load);
                add(&format!("{t}_ma"), nc, na, "vss", "vss", false, b.load);
                add(&format!("{t}_mb"), out, nb, "vss", "vss", false, b.load);
                add(&format!("{t}_fc"), nc, nc, "vdd", "vdd", true, b.fold);
                add(&format!("{t}_fd"), out, nc, "vdd", "vdd", true, b.fold);
            }
        }
        let mut out = vec![];
        for (n, d, g, s, b, p, m) in list {
            let rows = m.ng.div_ceil(ROW_FINGERS);
            if rows <= 1 || m.ng % rows != 0 { out.push((n, d, g, s, b, p, m)); continue; }
            let part = Mos { w: m.w / rows as f64, l: m.l, ng: m.ng / rows };
            for k in 0..rows { out.push((format!("{n}_r{k}"), d, g, s, b, p, part)); }
        }
        out
    }

    /// The SPICE subcircuit `name` with pins `PINS`.
    pub fn subckt(&self, name: &str) -> String {
        let mut s = format!(".subckt {name} {PINS}\n");
        s += "* self-cascoded reference, bias copy, pmos reference, up and dn branches, switches,\n* steering into the held dump node (see the module doc)\n";
        for (n, d, g, src, b, p, m) in self.instances() { s += &mos_line(&n, d, g, src, b, p, &m); }
        s += &format!(".ends {name}\n");
        s
    }

    /// Gate area sum [um2] (the layout adds spacing).
    pub fn gate_area_um2(&self) -> f64 { self.instances().iter().map(|x| x.6.w * x.6.l).sum() }

}

/// Output voltages of the mismatch sweep [V]: 0.3..0.9 in 50 mV (13 points).
pub fn sweep_points() -> Vec<f64> { (0..13).map(|k| 0.3 + 0.05 * k as f64).collect() }

/// Index of 0.6 V in `sweep_points`.
pub const I_06: usize = 6;

/// Circuit part of the mismatch bench: the pump netlist (`cell_netlist`, a subckt named
/// `cp` with `PINS`) and the ideal bench stimuli (reference source, held output).
pub fn mismatch_body(cell_netlist: &str, inom_ua: f64) -> String {
    format!("{cell_netlist}\nVdd vdd 0 {{1.2*vscale}}\nIref vdd iref {inom_ua}u\nVup up 0 0\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 0\nVo o 0 0.6\nX1 vdd 0 iref up upb dn dnb o cp\n")
}

/// Control part: UP alone (upb=0, dn=0), then DN alone (upb=vdd, dn=vdd), sweep of the
/// held output; prints every point's currents in uA.
pub fn mismatch_control(vdd: f64) -> String {
    let n = sweep_points().len();
    // The switch gates swing rail to rail, as the PFD drives them.
    let mut c = format!("alter Vup dc={vdd}\nalter Vdnb dc={vdd}\ndc Vo 0.3 0.9 0.05\nlet iup = i(Vo)*1e6\n");
    for k in 0..n { c += &format!("let a{k} = iup[{k}]\necho LOBENCH iup_{k} $&a{k}\n"); }
    c += &format!("alter Vupb dc={vdd}\nalter Vdn dc={vdd}\nalter Vup dc=0\nalter Vdnb dc=0\ndc Vo 0.3 0.9 0.05\nlet idn = -i(Vo)*1e6\n");
    for k in 0..n { c += &format!("let b{k} = idn[{k}]\necho LOBENCH idn_{k} $&b{k}\n"); }
    c
}

pub fn mismatch_deck(cell_netlist: &str, inom_ua: f64, corner: Corner, bench: &str, case: &str) -> Deck {
    let text = format!("* cp_mismatch {case}\n{}{}\n.control\n{}\n.endc\n.end\n",
        corner.spice_header(false), mismatch_body(cell_netlist, inom_ua), mismatch_control(supply(corner)));
    Deck::new(bench, case, corner, text)
}

/// The supply of a corner [V].
pub fn supply(c: Corner) -> f64 { 1.2 * c.supply.scale() }

/// Figures of one mismatch run.
#[derive(Clone, Debug)]
pub struct Sweep {
    pub vout: Vec<f64>,
    pub iup_ua: Vec<f64>,
    pub idn_ua: Vec<f64>,
}

impl Sweep {
    pub fn from_run(r: &RunResult) -> Result<Sweep> {
        let v = sweep_points();
        let mut up = vec![];
        let mut dn = vec![];
        for k in 0..v.len() {
            match (r.get(&format!("iup_{k}")), r.get(&format!("idn_{k}"))) {
                (Some(a), Some(b)) => { up.push(a); dn.push(b); }
                _ => bail!("cp_mismatch {}: point {k} missing ({:?})", r.case, r.outcome),
            }
        }
        Ok(Sweep { vout: v, iup_ua: up, idn_ua: dn })
    }
    /// Mismatch in % of `inom` at each point.
    pub fn mismatch_pct(&self, inom_ua: f64) -> Vec<f64> {
        self.iup_ua.iter().zip(&self.idn_ua).map(|(u, d)| (u - d).abs() / inom_ua * 100.0).collect()
    }
    /// Worst mismatch [%] and the output voltage where it occurs.
    pub fn worst(&self, inom_ua: f64) -> (f64, f64) {
        let m = self.mismatch_pct(inom_ua);
        let (k, w) = m.iter().enumerate().fold((0, -1.0), |a, (k, &x)| if x > a.1 { (k, x) } else { a });
        (w, self.vout[k])
    }
}

/// The corners of the pump benches: spec/corners.toml's `ci` set if it lists the bench,
/// else typ plus the extremes (ss hot low, ff cold high) and the skewed sf/fs at hot/low,
/// where the headroom is the tightest.
pub fn corners(bench: &str, set: &str) -> Vec<Corner> {
    if let Ok(c) = crate::spec::corner_set(bench, set) { return c; }
    let names: &[&str] = if set == "typ" { &["tt_typ_typ_typ_27_nom"] } else {
        &["tt_typ_typ_typ_27_nom", "ss_typ_typ_typ_85_lo", "ff_typ_typ_typ_m40_hi", "sf_typ_typ_typ_85_lo", "fs_typ_typ_typ_85_lo"]
    };
    names.iter().map(|n| Corner::parse(n).expect("corner name")).collect()
}

/// Result of the mismatch bench at one corner.
#[derive(Clone, Debug)]
pub struct CornerResult { pub corner: Corner, pub sweep: Sweep, pub worst_pct: f64, pub worst_at_v: f64 }

/// Run the mismatch bench for `cell_netlist` (subckt `cp`) at `corners`.
pub fn run_mismatch(cell_netlist: &str, inom_ua: f64, corners: &[Corner], bench: &str) -> Result<Vec<CornerResult>> {
    let decks: Vec<Deck> = corners.iter().map(|c| mismatch_deck(cell_netlist, inom_ua, *c, bench, &c.name())).collect();
    let res = sim::run_all(&decks);
    let mut out = vec![];
    for r in &res {
        let s = Sweep::from_run(r)?;
        let (w, v) = s.worst(inom_ua);
        out.push(CornerResult { corner: r.corner, sweep: s, worst_pct: w, worst_at_v: v });
    }
    Ok(out)
}

/// Figures (pump_current for up and down at 0.6 V, pump_mismatch) of corner results.
pub fn figures(rs: &[CornerResult], view: View) -> Vec<Figure> {
    let mut f = vec![];
    for r in rs {
        let c = r.corner.name();
        let fig = |row: &str, v: f64| Figure { row: row.into(), bench: "cp_mismatch".into(), corner: c.clone(), view, value: v };
        f.push(fig("pump_current", r.sweep.iup_ua[I_06]));
        f.push(fig("pump_current", r.sweep.idn_ua[I_06]));
        f.push(fig("pump_mismatch", r.worst_pct));
    }
    f
}

pub mod mc;
pub mod events;
pub mod stability;
pub mod plots;
pub mod layout;
mod layout_sc;
pub mod ties;

/// DRC, LVS and Magic extraction of the pump layout; (pass, extracted netlist).
pub fn layout_signoff(cp: &ChargePump) -> Result<(bool, Option<String>)> { layout_signoff_in(cp, "cp") }

/// As `layout_signoff`, with views and runs under build/<sub>/.
pub fn layout_signoff_in(cp: &ChargePump, sub: &str) -> Result<(bool, Option<String>)> {
    let (gds, cdl) = layout::write_views_of(cp, &layout::layout(cp)?, &sim::build_root().join(sub).join("views"))?;
    if let Some(bb) = layout::layout(cp)?.cell.bbox() {
        println!("  cp layout: bounding box {:.1} x {:.1} um = {:.4} mm2", bb.w() as f64 / 1e3, bb.h() as f64 / 1e3, bb.area() as f64 * 1e-12);
    }
    let dir = sim::build_root().join(sub).join("verify");
    let s = crate::verify::signoff_layout(&crate::verify::LayoutJob { cell: layout::CELL, gds: &gds, cdl: &cdl, ports: &layout::PORTS, dir: &dir })?;
    println!("  cp layout: {}", s.drc.summary());
    println!("  cp layout: LVS {:?} ({:.1} s)", s.lvs.outcome, s.lvs.seconds);
    if let Some(e) = &s.extract_error { println!("  cp layout: extraction FAILED: {e}"); }
    let ties = ties::check_ties(cp, &gds, &dir.join("ties"))?;
    println!("  cp layout: substrate-tie script {}", if ties.is_empty() { "clean".to_string() } else { format!("{} violations: {ties:?}", ties.len()) });
    let ok = s.pass() && ties.is_empty();
    Ok((ok, s.extracted.map(|x| x.1)))
}
pub mod table;

/// Sign-off of the pump: mismatch bench at the corners (schematic), the Monte Carlo
/// (40 samples short, 200 long), figures checked against the spec and saved.
pub fn signoff(short: bool) -> Result<bool> { signoff_of(&ChargePump::default(), short, "cp") }

/// `lobench signoff cp_compact`: the same sign-off for `ChargePump::compact()` (the default since
/// aa2991a, so this repeats `signoff cp`; kept for variant studies).  Views, runs and results under
/// the name `cp_compact`.
pub fn signoff_compact(short: bool) -> Result<bool> { signoff_of(&ChargePump::compact(), short, "cp_compact") }

pub fn signoff_of(cp: &ChargePump, short: bool, name: &str) -> Result<bool> {
    let cp = cp.clone();
    let net = cp.subckt("cp");
    let set = "ci";
    let cs = corners("cp_mismatch", set);
    let t0 = std::time::Instant::now();
    let rs = run_mismatch(&net, cp.inom_ua, &cs, "cp_mismatch")?;
    for r in &rs {
        println!("  cp_mismatch {:<24} Iup {:7.2} uA  Idn {:7.2} uA at 0.6 V, worst mismatch {:.3} % at {:.2} V",
            r.corner.name(), r.sweep.iup_ua[I_06], r.sweep.idn_ua[I_06], r.worst_pct, r.worst_at_v);
    }
    println!("  cp_mismatch corners: {:.1} s", t0.elapsed().as_secs_f64());
    let mut figs = figures(&rs, View::Schematic);
    // Layout: DRC, LVS, extraction, and the mismatch bench again on the extracted netlist.
    let t1 = std::time::Instant::now();
    let (lay_ok, ext) = layout_signoff_in(&cp, name)?;
    let mut layout_ok = lay_ok;
    match &ext {
        Some(ext) => {
            let re = run_mismatch(&ext, cp.inom_ua, &cs, "cp_mismatch_ext")?;
            for (a, b) in rs.iter().zip(&re) {
                println!("  cp_mismatch extracted {:<24} Iup {:7.2} uA  Idn {:7.2} uA at 0.6 V, worst {:.3} % at {:.2} V (schematic {:.3} %, delta {:+.3} %)",
                    b.corner.name(), b.sweep.iup_ua[I_06], b.sweep.idn_ua[I_06], b.worst_pct, b.worst_at_v, a.worst_pct, b.worst_pct - a.worst_pct);
            }
            figs.extend(figures(&re, View::Extracted));
            // The extracted pump's I-V and reset-pulse transient, for the behavioural loop.
            // Long form only: the extracted transient costs about four minutes.
            let view = if name == "cp" { "extracted".to_string() } else { format!("{name}_extracted") };
            if !short { match table::write(ext, cp.inom_ua, &view) {
                Ok(p) => println!("  cp table (extracted view): {}", p.display()),
                Err(e) => { println!("  cp table (extracted view) FAILED: {e:#}"); layout_ok = false; }
            } }
        }
        None => layout_ok = false,
    }
    println!("  cp layout + extracted mismatch: {:.1} s", t1.elapsed().as_secs_f64());
    // Stability of the booster loops (AC loop gain and a kick), schematic and extracted.
    let t2 = std::time::Instant::now();
    figs.extend(stability::check(&cp, ext.as_deref(), short, name)?);
    println!("  cp stability: {:.1} s", t2.elapsed().as_secs_f64());
    let n = if short { 40 } else { 200 };
    let y = mc::run(&cp, Corner::TYP, mc::BASE_SEED, n, &format!("{name}_mc"))?;
    y.print();
    // the datasheet's plots come from the long form (`make`); CI's short form writes only under
    // its own run folder
    if name == "cp" && !short {
        plots::write_mismatch_plot(&rs, cp.inom_ua).ok();
        plots::write_histogram(&y).ok();
    }
    let mut ok = crate::spec::check(&figs)? && layout_ok;
    // The yield is not a spec row; the MC must at least not be dominated by failures.
    if y.yield_lo < 0.5 { println!("  cp_mc yield lower bound {:.3} < 0.5: FAIL", y.yield_lo); ok = false; }
    mc::save(&y, &format!("{name}_mc")).ok();
    crate::spec::save_figures(name, &figs).ok();
    Ok(ok)
}

/// `make yield`: the Monte Carlo with `samples` samples at typ; returns the result.
pub fn yield_run(samples: usize) -> Result<mc::Yield> {
    let cp = ChargePump::default();
    let y = mc::run(&cp, Corner::TYP, mc::BASE_SEED, samples, "cp_yield")?;
    y.print();
    mc::save(&y, "cp_yield")?;
    plots::write_histogram(&y).ok();
    Ok(y)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn subckt_has_only_kit_devices() {
        let s = ChargePump::self_cascode().subckt("cp");
        for l in s.lines() {
            let l = l.trim();
            if l.is_empty() || l.starts_with('*') || l.starts_with(".subckt") || l.starts_with(".ends") { continue; }
            assert!(l.starts_with('X') && (l.contains("sg13_lv_nmos") || l.contains("sg13_lv_pmos")), "{l}");
        }
        assert_eq!(s.lines().filter(|l| l.starts_with('X')).count(), 16 + 3 * 1 + 2 * 3 + 0);
        // compact: 45 devices + 3 booster compensation MOS caps; the pmos reference cascode (400
        // fingers) is drawn as 5 rows of 80
        let s = ChargePump::compact().subckt("cp");
        assert_eq!(s.lines().filter(|l| l.starts_with('X')).count(), 48 + 4);
        assert!(s.lines().all(|l| !l.starts_with('X') || l.contains("sg13_lv_nmos") || l.contains("sg13_lv_pmos")));
    }
    #[test]
    fn fault_halves_up_mirror_only() {
        for a in [ChargePump::self_cascode(), ChargePump::compact()] {
            let b = a.with_up_mirror_halved();
            assert_eq!(b.up_mirror.mirror.w, a.up_mirror.mirror.w / 2.0);
            assert_eq!(b.dn_mirror, a.dn_mirror);
            assert_ne!(a.subckt("cp"), b.subckt("cp"));
        }
    }
    #[test]
    fn worst_mismatch_picks_max() {
        let s = Sweep { vout: vec![0.3, 0.6, 0.9], iup_ua: vec![100.0, 99.0, 97.0], idn_ua: vec![100.5, 100.0, 100.0] };
        let (w, v) = s.worst(100.0);
        assert!((w - 3.0).abs() < 1e-9 && v == 0.9);
    }
}

/// The pump's generic layout faults (copies of the generated layout, never the sources): `out`
/// strapped to `iref` on Metal5 and the `out` island's cuts removed (LVS), a Metal1 pair brought to
/// 150 nm (DRC M1.b).  The mis-sized device is the up mirror halved (`layout_fault_up_mirror_halved`).
pub fn layout_faults() -> Result<Vec<crate::verify::faults::FaultResult>> {
    let p = ChargePump::default();
    let l = layout::layout(&p)?;
    let dir = sim::build_root().join("cp/faults");
    let (_, cdl) = layout::write_views_of(&p, &l, &dir.join("good"))?;
    let cases: Vec<_> = crate::verify::faults::standard_faults(&l.cell, "out", "iref").into_iter()
        .filter(|c| c.name != "widen_device").collect();
    if cases.len() != 3 { bail!("cp layout faults: expected short_nets, open_net and cut_spacing, got {}", cases.len()); }
    crate::verify::faults::check_faults(&cases, &cdl, layout::CELL, &dir)
}

/// Planted layout fault: the layout drawn from a copy of the parameters with the up mirror's
/// width halved (never in the sources).  LVS against the good netlist must fail, and the
/// mismatch bench on the faulty layout's extraction must fail the row (typ).
/// Returns (lvs_caught, extracted worst mismatch %).
pub fn layout_fault_up_mirror_halved() -> Result<(bool, f64)> {
    let good = ChargePump::default();
    let bad = good.with_up_mirror_halved();
    let dir = sim::build_root().join("cp/fault_up_mirror_halved");
    let l = layout::layout(&bad)?;
    let (gds, _) = layout::write_views_of(&bad, &l, &dir)?;
    let (_, good_cdl) = layout::write_views_of(&good, &layout::layout(&good)?, &dir.join("good"))?;
    let lvs = crate::verify::lvs::run_lvs(&gds, &good_cdl, &dir.join("lvs"), Some(layout::CELL))?;
    let (_, ext) = crate::verify::extract::extract(&gds, layout::CELL, &layout::PORTS, &dir.join("ext"))?;
    let r = run_mismatch(&ext, good.inom_ua, &[Corner::TYP], "cp_fault_ext")?;
    Ok((!lvs.outcome.is_match(), r[0].worst_pct))
}
