//! VCO cell: cross-coupled npn13G2 LC oscillator with a switched cap_cmim bank, an
//! accumulation-MOS varactor (sg13_hv_svaricap) for the loop, an output buffer to 50 ohm, and
//! our own lumped model of the drawn spiral (`inductor`).
//!
//! Everything in the schematic is a kit device, except the spiral, which is a drawn layout
//! device represented by its R/L/C model (docs/inductor-model.md).
pub mod inductor;
pub mod bench;
pub mod va;
pub mod pnoise;
pub mod layout;
pub mod signoff_layout;
pub mod buffer_layout;
pub mod stability;


use inductor::Spiral;

/// The VCO's parameters. All sizes in metres unless stated.
#[derive(Clone, Debug)]
pub struct Vco {
    /// The tank spiral (one turn keeps Q up at 20-27 GHz; see the table in docs/inductor-model.md).
    pub spiral: Spiral,
    /// npn13G2 emitters per side of the cross-coupled pair (Nx); 3.5 mA max per emitter.
    pub pair_nx: u32,
    /// Tail: unit sg13_lv_nmos (width, length); the reference is one unit, the tail `tail_ratio`
    /// units. Long L for output resistance, wide so it stays saturated with about 0.3 V across it.
    pub tail_w: f64, pub tail_l: f64,
    /// Tail mirror ratio (tail / reference device); the reference current comes from the PLL's
    /// bias (in the bench an ideal current source).
    pub tail_ratio: u32,
    /// Reference current into the diode device [A].
    pub i_ref: f64,
    /// Bank: binary bits; bit k puts a series pair of cap_cmim (each `bank_lsb_side * 2^k` um on
    /// a side... area scales 2^k) with an sg13_lv_nmos switch between their bottom plates.
    pub bank_bits: u32,
    /// LSB MIM side length (square plate, per tank side).
    pub bank_lsb_side: f64,
    /// Switch width per LSB (scaled 2^k with the bit), length minimum.
    pub bank_sw_w: f64,
    /// Fixed MIM across the tank per side (sets the top band), 0 for none.
    pub fixed_side: f64,
    /// Varactor: one thin-oxide sg13_lv_nmos per side, gate on the tank, source/drain on vtune,
    /// body on ground (inversion-mode MOS varactor). Total width, length, fingers. The kit's
    /// sg13_hv_svaricap was measured first: with its gates at the tank's 1.2 V its C moves only
    /// 40 -> 37 fF over vtune 0.3-0.9 V (docs/vco-notes.md), too little for 4 bits.
    /// Its S-shaped C-V step sits at vtune = VDD - 0.5 V and fails the KVCO ratio at ss and ff
    /// (docs/vco-notes.md, "KVCO ratio"). `var_w` 0 leaves it out.
    pub var_w: f64, pub var_l: f64, pub var_ng: u32,
    /// Further fine-tuning groups per side beside the main varactor (empty: the main one alone, the
    /// design the layout draws). See `VarGroup` and docs/vco-notes.md, "KVCO ratio".
    pub var_groups: Vec<VarGroup>,
    /// Nominal supply [V]; decks use {vdd*vscale}.
    pub vdd: f64,
    /// Buffer: an npn differential pair (Nx per side), AC-coupled from the tank through MIMs
    /// (`buf_cc_side`, square) that with the base capacitance halve the swing; bases biased at
    /// `buf_vbb_frac * VDD` by an rppd divider through `buf_feed_l` long rppd feeds (w 0.5 um);
    /// tail from an nmos mirror (`buf_ratio` units of `buf_unit_w` x `buf_unit_l`, reference one
    /// unit on the 100 uA `ibias`). Load: a centre-tapped spiral to VDD (shunt L) and a series
    /// MIM per side (`buf_cs_side`, square) to the output: an L-match that presents about
    /// 100-150 ohm to the collectors from the 50 ohm load (docs/vco-notes.md, "Output power and current").
    pub buf_nx: u32, pub buf_cc_side: f64, pub buf_vbb_frac: f64, pub buf_feed_l: f64,
    pub buf_ratio: u32, pub buf_unit_w: f64, pub buf_unit_l: f64,
    /// Buffer load spiral (the L-match's shunt L).
    pub buf_spiral: Spiral,
    /// Series MIM side of the L-match (0: collectors drive the load directly).
    pub buf_cs_side: f64,
}

/// How one varactor group meets the tank.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum VarKind {
    /// sg13_lv_nmos, gate on the tank (DC at VDD through the spiral), source/drain on vtune.
    NmosDirect,
    /// sg13_lv_nmos, gate AC-coupled to the tank through a cap_cmim (`cc_side` square) and fed
    /// through an rppd (0.5 x 40 um) from a bias node at `bias_frac` x VDD (an rppd divider
    /// vdd-vss of 24 kohm); source/drain on vtune.
    NmosAc,
    /// sg13_lv_nmos across the tank ("cross"): per side the gate on one tank node, the source/drain
    /// node AC-coupled to the other tank node through a cap_cmim (`cc_side` square) and held at vtune
    /// by an rppd feed (0.5 um wide, `bias_frac` x 10 um long; it carries no DC current). The device sees
    /// the full differential swing (twice a side's), which smooths its S-shaped C-V over the vtune window.
    NmosCross,
    /// sg13_lv_pmos, source/drain and n-well on the tank, gate on vtune (inversion mode: the channel
    /// inverts when vtune < VDD - |Vtp|, so C falls as vtune rises, like the nmos).
    PmosDirect,
}

/// One fine-tuning group, per side (the two sides mirror).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct VarGroup { pub kind: VarKind, pub w: f64, pub l: f64, pub ng: u32, pub bias_frac: f64, pub cc_side: f64 }

impl Default for Vco {
    /// The design: the varactor across the tank (docs/vco-notes.md, "KVCO ratio", variant V14; was
    /// `Vco::cross_candidate()`): a 23.5 um nmos across the tank per side (14.5 um MIM, 5.2 kohm feed from
    /// vtune), bank switches 9 um per LSB, tail 22 x, buffer load spiral 145 um, buffer coupling MIM 5.5 um.
    fn default() -> Self {
        let mut v = Vco::direct_varactor();
        v.var_w = 0.0;
        v.var_groups = vec![VarGroup { kind: VarKind::NmosCross, w: 23.46e-6, l: 0.13e-6, ng: 23, bias_frac: 1.0, cc_side: 14.5e-6 }];
        v.bank_sw_w = 9e-6;
        v.tail_ratio = 22;
        v.buf_spiral.outer = 145e-6;
        v.buf_cc_side = 5.5e-6;
        v
    }
}

impl Vco {
    /// The earlier design (until branch vco-cross): one 80 um inversion-mode nmos per side, gate on the tank,
    /// S/D on vtune. It fails the KVCO ratio at ss (6.31) and ff (2.80); kept for the KVCO study benches.
    pub fn direct_varactor() -> Vco {
        Vco {
            spiral: Spiral { turns: 1.0, width: 10e-6, spacing: 3e-6, outer: 126e-6, ..Spiral::default() },
            pair_nx: 2,
            tail_w: 10e-6, tail_l: 0.5e-6, tail_ratio: 20, i_ref: 300e-6,
            bank_bits: 4, bank_lsb_side: 4.6e-6, bank_sw_w: 12e-6, fixed_side: 0.0,
            var_w: 80e-6, var_l: 0.13e-6, var_ng: 80,
            var_groups: vec![],
            vdd: 1.2,
            buf_nx: 4, buf_cc_side: 5e-6, buf_vbb_frac: 0.97, buf_feed_l: 4e-6,
            buf_ratio: 80, buf_unit_w: 20e-6, buf_unit_l: 1.0e-6,
            buf_spiral: Spiral { turns: 2.0, width: 6e-6, spacing: 2e-6, outer: 140e-6, ..Spiral::default() },
            buf_cs_side: 8e-6,
        }
    }
    /// A variant of the default from a spec string `key=value,...` (dev and the measured variants of
    /// docs/vco-notes.md, "Re-centring"): `spiral` outer um, `lsb` bank MIM side um, `sw` switch um per LSB,
    /// `bits` bank bits, `var` cross varactor width um (fingers of about 1.02 um, on the 5 nm grid), `varcc` its
    /// coupling MIM side um, `tail` tail ratio, `pair` pair Nx, `bufcc` buffer coupling MIM side um, `bufsp` buffer
    /// load spiral outer um.  An unknown key is an error.
    pub fn variant(spec: &str) -> anyhow::Result<Vco> {
        let mut v = Vco::default();
        for kv in spec.split(',').map(str::trim).filter(|x| !x.is_empty()) {
            let (k, x) = kv.split_once('=').ok_or_else(|| anyhow::anyhow!("variant: {kv} is not key=value"))?;
            let x: f64 = x.parse()?;
            match k {
                "spiral" => v.spiral.outer = x * 1e-6,
                "lsb" => v.bank_lsb_side = x * 1e-6,
                "sw" => v.bank_sw_w = x * 1e-6,
                "bits" => v.bank_bits = x as u32,
                "var" => { let ng = (x / 1.02).round().max(1.0) as u32; v.var_groups[0].ng = ng; v.var_groups[0].w = ng as f64 * 1.02e-6; }
                "varcc" => v.var_groups[0].cc_side = x * 1e-6,
                "tail" => v.tail_ratio = x as u32,
                "pair" => v.pair_nx = x as u32,
                "bufcc" => v.buf_cc_side = x * 1e-6,
                "bufsp" => v.buf_spiral.outer = x * 1e-6,
                _ => anyhow::bail!("variant: unknown key {k}"),
            }
        }
        Ok(v)
    }
    /// The KVCO candidate, now the default (kept as a name for the benches and notes that use it).
    pub fn cross_candidate() -> Vco { Vco::default() }
}

fn um(x: f64) -> String { format!("{:.4}u", x * 1e6) }

impl Vco {
    pub fn bands(&self) -> u32 { 1 << self.bank_bits }

    /// The VCO core subcircuit:
    /// `.subckt vco_core tp tm vtune b0..b{n-1} iref vdd vss`
    /// tp/tm are the tank nodes (collectors), vtune the varactor well, b* the band bits (1 = on).
    pub fn core_subckt(&self) -> String { self.core_subckt_with(false) }

    /// With `static_pair` the pair's bases go to a port `vb` instead of the other collector:
    /// the same devices at the same bias, but no loop gain, so `.noise` has a stable point
    /// (used to size the transient noise sources).
    pub fn core_subckt_with(&self, static_pair: bool) -> String {
        let bits: Vec<String> = (0..self.bank_bits).map(|k| format!("b{k}")).collect();
        let mut s = String::new();
        if !static_pair { s += &self.spiral.lumped().subckt_ct("vco_spiral"); }
        let (name, extra, b1, b2) = if static_pair { ("vco_core_static", " vb", "vb", "vb") } else { ("vco_core", "", "tm", "tp") };
        s += &format!(".subckt {name} tp tm vtune {}{extra} iref vdd vss\n", bits.join(" "));
        s += "* tank spiral, centre tap to the supply\nXind tp tm vdd vss vco_spiral\n";
        s += &format!("* cross-coupled pair: base of each side on the other collector\nXq1 tp {b1} tail vss npn13G2 Nx={n}\nXq2 tm {b2} tail vss npn13G2 Nx={n}\n", n = self.pair_nx);
        s += &format!("* tail mirror: diode device takes iref, tail copies it x{r}\nXmr iref iref vss vss sg13_lv_nmos w={w} l={l} ng=1\nXmt tail iref vss vss sg13_lv_nmos w={w} l={l} ng=1 m={r}\n",
            w = um(self.tail_w), l = um(self.tail_l), r = self.tail_ratio);
        for k in 0..self.bank_bits {
            let m = 1u32 << k;
            s += &format!("* bank bit {k}: MIM pair with a switch between the bottom plates; pull-downs tie the plates to ground when on\n");
            s += &format!("Xc{k}p tp a{k} cap_cmim w={a} l={a} m={m}\nXc{k}m tm c{k} cap_cmim w={a} l={a} m={m}\n", a = um(self.bank_lsb_side));
            s += &format!("Xs{k} a{k} b{k} c{k} vss sg13_lv_nmos w={w} l=0.13u ng={ng}\n", w = um(self.bank_sw_w * m as f64), ng = m.max(1));
            s += &format!("Xd{k}p a{k} b{k} vss vss sg13_lv_nmos w={w} l=0.13u ng=1\nXd{k}m c{k} b{k} vss vss sg13_lv_nmos w={w} l=0.13u ng=1\n", w = um(0.5e-6 * m as f64));
            // when off, a high-value rppd keeps the floating plates at a defined DC level
            s += &format!("Xr{k}p a{k} vss vss rppd w=0.5u l=20u b=0\nXr{k}m c{k} vss vss rppd w=0.5u l=20u b=0\n");
        }
        if self.fixed_side > 0.0 {
            s += &format!("* fixed MIM across the tank (differential: two in series through a mid node)\nXcfp tp fx cap_cmim w={a} l={a}\nXcfm tm fx cap_cmim w={a} l={a}\n", a = um(self.fixed_side));
        }
        if self.var_w > 0.0 { s += &format!("* varactor: gate on the tank, source/drain on vtune (inversion mode)\nXvp vtune tp vtune vss sg13_lv_nmos w={w} l={l} ng={g}\nXvm vtune tm vtune vss sg13_lv_nmos w={w} l={l} ng={g}\n", w = um(self.var_w), l = um(self.var_l), g = self.var_ng); }
        s += &self.var_groups_text();
        s += &format!(".ends {name}\n");
        s
    }

    /// The extra varactor groups (`var_groups`) as netlist lines inside `vco_core`.
    pub fn var_groups_text(&self) -> String {
        let mut s = String::new();
        for (i, g) in self.var_groups.iter().enumerate() {
            let i = i + 1;
            let (w, l, n) = (um(g.w), um(g.l), g.ng);
            match g.kind {
                VarKind::NmosDirect => {
                    s += &format!("* varactor group {i}: nmos, gate on the tank, S/D on vtune\nXv{i}p vtune tp vtune vss sg13_lv_nmos w={w} l={l} ng={n}\nXv{i}m vtune tm vtune vss sg13_lv_nmos w={w} l={l} ng={n}\n");
                }
                VarKind::PmosDirect => {
                    s += &format!("* varactor group {i}: pmos, S/D and n-well on the tank, gate on vtune\nXv{i}p tp vtune tp tp sg13_lv_pmos w={w} l={l} ng={n}\nXv{i}m tm vtune tm tm sg13_lv_pmos w={w} l={l} ng={n}\n");
                }
                VarKind::NmosCross => {
                    let fl = (g.bias_frac * 10.0 * 100.0).round() / 100.0;
                    s += &format!("* varactor group {i}: nmos across the tank, gate on one side, S/D AC-coupled to the other and fed from vtune\n");
                    s += &format!("Xv{i}p x{i}p tp x{i}p vss sg13_lv_nmos w={w} l={l} ng={n}\nXv{i}m x{i}m tm x{i}m vss sg13_lv_nmos w={w} l={l} ng={n}\n");
                    // top plate (first terminal, TopMetal1) on the tank node, bottom plate (Metal5) on the S/D node as drawn
                    // (the kit model is a 55 mohm + C in series: the order changes nothing in simulation)
                    s += &format!("Xcx{i}p tm x{i}p cap_cmim w={a} l={a}\nXcx{i}m tp x{i}m cap_cmim w={a} l={a}\n", a = um(g.cc_side));
                    s += &format!("Xrx{i}p vtune x{i}p vss rppd w=0.5u l={fl:.2}u b=0\nXrx{i}m vtune x{i}m vss rppd w=0.5u l={fl:.2}u b=0\n");
                }
                VarKind::NmosAc => {
                    // divider vdd-vb-vss, 24 kohm of rppd w 0.5 um (about 130 ohm/um), lengths on the 10 nm grid
                    let g10 = |r: f64| (r / 520.0 * 100.0).round() / 100.0;
                    let (rt, rb) = (24e3 * (1.0 - g.bias_frac), 24e3 * g.bias_frac);
                    s += &format!("* varactor group {i}: nmos, gate AC-coupled (MIM) and biased at {:.2} VDD through rppd, S/D on vtune\n", g.bias_frac);
                    s += &format!("Xlt{i} vdd vb{i} vss rppd w=0.5u l={:.2}u b=0\nXlb{i} vb{i} vss vss rppd w=0.5u l={:.2}u b=0\n", g10(rt), g10(rb));
                    s += &format!("Xcv{i}p tp g{i}p cap_cmim w={a} l={a}\nXcv{i}m tm g{i}m cap_cmim w={a} l={a}\n", a = um(g.cc_side));
                    s += &format!("Xrv{i}p vb{i} g{i}p vss rppd w=0.5u l=40u b=0\nXrv{i}m vb{i} g{i}m vss rppd w=0.5u l=40u b=0\n");
                    s += &format!("Xv{i}p vtune g{i}p vtune vss sg13_lv_nmos w={w} l={l} ng={n}\nXv{i}m vtune g{i}m vtune vss sg13_lv_nmos w={w} l={l} ng={n}\n");
                }
            }
        }
        s
    }

    /// Output buffer `.subckt vco_buf tp tm op om ibias vdd vss`; op/om drive the 50 ohm load.
    pub fn buffer_subckt(&self) -> String {
        let mut s = self.buf_spiral.lumped().subckt_ct("vco_buf_spiral");
        s += ".subckt vco_buf tp tm op om ibias vdd vss\n";
        s += &format!("* AC coupling from the tank\nXcc1 tp bp cap_cmim w={a} l={a}\nXcc2 tm bm cap_cmim w={a} l={a}\n", a = um(self.buf_cc_side));
        // divider vdd-vbb-vss of rppd at w 1 um (260 ohm/sq): r_top + r_bot = 12 kohm
        let (rt, rb) = (12e3 * (1.0 - self.buf_vbb_frac), 12e3 * self.buf_vbb_frac);
        // lengths on the 10 nm grid (drawn as netlisted)
        let g = |r: f64| (r / 260.0 * 100.0).round() / 100.0;
        s += &format!("* base bias divider and feeds\nXrt vdd vbb vss rppd w=1u l={:.2}u b=0\nXrb vbb vss vss rppd w=1u l={:.2}u b=0\n", g(rt), g(rb));
        s += &format!("Xrbp vbb bp vss rppd w=0.5u l={f} b=0\nXrbm vbb bm vss rppd w=0.5u l={f} b=0\n", f = um(self.buf_feed_l));
        // without the series MIM the collectors are the outputs
        let (cp, cm) = if self.buf_cs_side > 0.0 { ("cp", "cm") } else { ("op", "om") };
        s += &format!("* switching pair and the L-match: shunt spiral to VDD, series MIM to the load\nXb1 {cm} bp be vss npn13G2 Nx={n}\nXb2 {cp} bm be vss npn13G2 Nx={n}\nXld {cp} {cm} vdd vss vco_buf_spiral\n", n = self.buf_nx);
        if self.buf_cs_side > 0.0 {
            s += &format!("Xcs1 cp op cap_cmim w={a} l={a}\nXcs2 cm om cap_cmim w={a} l={a}\n", a = um(self.buf_cs_side));
            // DC return of the AC-coupled outputs (10 kohm each; 0.5 % of the 50 ohm load's conductance)
            s += "Xro1 op vss vss rppd w=0.5u l=20u b=0\nXro2 om vss vss rppd w=0.5u l=20u b=0\n";
        }
        s += &format!("* tail mirror from the 100 uA reference\nXmr ibias ibias vss vss sg13_lv_nmos w={w} l={l} ng=1\nXmt be ibias vss vss sg13_lv_nmos w={w} l={l} ng=1 m={r}\n",
            w = um(self.buf_unit_w), l = um(self.buf_unit_l), r = self.buf_ratio);
        s += ".ends vco_buf\n";
        s
    }
}

/// Run the VCO benches (typ or ci corners) and check the figures; see bench.rs.
pub fn signoff(short: bool) -> anyhow::Result<bool> {
    let benches = bench::signoff(short)?;
    // layout: DRC, LVS, extraction and the guard-ring rule script (cells/vco/signoff_layout.rs)
    let layout = signoff_layout::run()?;
    // the output buffer's layout (spiral not drawn): DRC + LVS (cells/vco/buffer_layout.rs)
    let buf_layout = buffer_layout::run()?;
    // the extracted core's bands 0/7/8/15 at typ against the schematic and the tuning rows (short and
    // long form: CI holds the extracted view too; its failures are rows of spec/unmet.toml)
    let post = signoff_layout::post_layout_check()?;
    Ok(benches && layout && buf_layout && post)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn write_dev_deck() {
        let v = Vco::default();
        let d = bench::tuning_deck(&v, &crate::pdk::corners::Corner::TYP, 0, &[0.3, 0.6, 0.9], &bench::TranOpts::default(), "dev");
        let p = d.write().unwrap();
        assert!(std::fs::read_to_string(p.join("deck.sp")).unwrap().contains("vco_core"));
    }
}

#[cfg(test)]
mod dev {
    use super::*;
    /// Writes the phase-noise static deck (dev aid; runs nothing).
    #[test]
    fn write_static_noise_deck() {
        let v = Vco::default();
        let d = pnoise::static_deck(&v, &crate::pdk::corners::Corner::TYP, &pnoise::PnOpts::default(), 21.3e9, 0.0);
        assert!(d.write().unwrap().join("deck.sp").exists());
    }
}

#[cfg(test)]
mod var_groups_tests {
    use super::*;
    fn with(kind: VarKind) -> Vco {
        let mut v = Vco::direct_varactor();
        v.var_groups.push(VarGroup { kind, w: 30e-6, l: 0.13e-6, ng: 30, bias_frac: 1.0, cc_side: 14e-6 });
        v
    }
    /// Lines of the core subcircuit after the main varactor (the groups' text).
    fn group_lines(v: &Vco) -> Vec<String> {
        let s = v.core_subckt();
        let start = s.find("* varactor group 1").expect("group text");
        s[start..].lines().filter(|l| !l.starts_with('*') && !l.starts_with(".ends")).map(|l| l.to_string()).collect()
    }
    #[test]
    fn default_is_the_cross_varactor_alone() {
        let v = Vco::default();
        assert_eq!(v.var_w, 0.0);
        assert_eq!(v.var_groups.len(), 1);
        assert_eq!(v.var_groups[0].kind, VarKind::NmosCross);
        assert!(!v.core_subckt().contains("Xvp "));
        assert!(Vco::direct_varactor().var_groups.is_empty());
    }
    #[test]
    fn every_group_kind_is_kit_devices_only() {
        for (kind, n) in [(VarKind::NmosDirect, 2), (VarKind::PmosDirect, 2), (VarKind::NmosAc, 8), (VarKind::NmosCross, 6)] {
            let ls = group_lines(&with(kind));
            assert_eq!(ls.len(), n, "{kind:?}: {ls:?}");
            for l in &ls {
                assert!(l.starts_with('X'), "{kind:?}: not a subcircuit instance: {l}");
                let dev = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"];
                assert!(dev.iter().any(|d| l.contains(d)), "{kind:?}: not a kit device: {l}");
            }
        }
    }
    #[test]
    fn cross_group_couples_each_side_to_the_other() {
        let ls = group_lines(&with(VarKind::NmosCross));
        // gate of the p device on tp, its S/D node coupled to tm (and the mirror), fed from vtune
        assert!(ls.iter().any(|l| l.starts_with("Xv1p x1p tp x1p vss sg13_lv_nmos")));
        assert!(ls.iter().any(|l| l.starts_with("Xcx1p tm x1p cap_cmim")));
        assert!(ls.iter().any(|l| l.starts_with("Xv1m x1m tm x1m vss sg13_lv_nmos")));
        assert!(ls.iter().any(|l| l.starts_with("Xcx1m tp x1m cap_cmim")));
        assert!(ls.iter().any(|l| l.starts_with("Xrx1p vtune x1p vss rppd")));
    }
    /// The layout generator draws the main varactor or one cross group (not both, nor any other group): for
    /// anything else it must refuse (so a schematic with devices the layout lacks cannot ship undrawn).
    #[test]
    fn layout_refuses_groups_it_does_not_draw() {
        assert!(layout::layout(&Vco::default()).is_ok());
        assert!(layout::layout(&Vco::direct_varactor()).is_ok());
        for k in [VarKind::NmosCross, VarKind::NmosDirect, VarKind::PmosDirect, VarKind::NmosAc] {
            let e = layout::layout(&with(k)).err().expect("layout must refuse undrawn varactor groups");
            assert!(format!("{e:#}").contains("no place in the floor plan"), "{e:#}");
        }
    }
}

#[cfg(test)]
mod variant_tests {
    use super::*;
    #[test]
    fn variant_sets_the_named_fields_and_refuses_unknown_keys() {
        let v = Vco::variant("bits=5,lsb=3.9,sw=7,spiral=101,tail=30,var=30").unwrap();
        assert_eq!(v.bank_bits, 5);
        assert!((v.bank_lsb_side - 3.9e-6).abs() < 1e-12 && (v.bank_sw_w - 7e-6).abs() < 1e-12);
        assert!((v.spiral.outer - 101e-6).abs() < 1e-12);
        assert_eq!(v.tail_ratio, 30);
        // the cross device keeps fingers of about 1.02 um (on the 5 nm grid): 29 x 1.02 = 29.58 um
        assert_eq!(v.var_groups[0].ng, 29);
        assert!((v.var_groups[0].w - 29.58e-6).abs() < 1e-12);
        assert_eq!(Vco::variant("").unwrap().core_subckt(), Vco::default().core_subckt());
        assert!(Vco::variant("spirl=100").is_err());
        assert!(Vco::variant("spiral").is_err());
    }
}

#[cfg(test)]
mod cross_candidate_tests {
    use super::*;
    #[test]
    fn cross_candidate_has_no_main_varactor_and_one_cross_group() {
        let s = Vco::cross_candidate().core_subckt();
        assert!(!s.contains("Xvp "), "main varactor must be left out");
        assert!(s.contains("Xv1p x1p tp x1p vss sg13_lv_nmos w=23.4600u"));
        assert!(s.contains("Xrx1p vtune x1p vss rppd w=0.5u l=10.00u"));
        assert!(s.contains("m=22"), "tail 22 x");
    }
}
