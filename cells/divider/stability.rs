//! Stability of the divider's local loops (issue 13), as cells/cp/stability.rs does it for the
//! pump (src/sim/loopgain.rs):
//!
//! - `bias_s<n>`: the bias loop of CML stage n.  `ibias` takes the reference current into the
//!   diode-connected npn `Xbref` (collector = base = `ibias`, emitter resistor `Xbrefr`); `Xbline`
//!   carries `ibias` to `vb`, the base line of every sink.  Broken at `ibias`: the driver side is
//!   `Xbref`'s collector (it moves to `ibias_o`), the load side `Xbref`'s base, `Xbline` and the
//!   `ibias` pin (the reference current source of the bench).
//! - `interface_a`, `interface_b`: the CML-to-CMOS interface's self-biased inverters.  `g<s>` is
//!   the inverter's input: the feedback resistor `Xrf<s>` (from the output `y<s>`) and the AC
//!   coupling capacitor `Xcc<s>` drive it, the gates of `Xmn<s>`/`Xmp<s>` load it.  Broken at
//!   `g<s>`: `Xrf<s>`'s and `Xcc<s>`'s terminals on it move to `g<s>_o`.
//!
//! One deck per corner holds the whole analog part as the divider is assembled
//! (cells/divider/assembled.rs): the CML chain (`layout::chain_subckt`, the stages'
//! subcircuits) with a reference current source per stage as the divider's benches bias it
//! (`Ib<n>`, cells/divider/sens.rs), and the interface driven by the chain's last stage (its
//! emitter followers are the source impedance the coupling capacitors see: at 20 uA about
//! 1.3 kohm, against 3-8 kohm of the 96 fF coupling capacitor at the interface loops' crossover,
//! 0.2-0.5 GHz; an ideal source there would leave that out).  The counter is not in the deck: it
//! hangs on the interface's output behind two inverters (10 fF on `cin` moved interface_a's
//! margin by 0.01 deg), and with its flip-flops in the deck the operating point at typ ran for
//! minutes into NaN.  The clock input is held at DC, +-75 mV about the first stage's own `vcm`
//! (an ideal stimulus, as the sensitivity bench's sine).
//!
//! Operating point.  With a static clock each stage's holding latch is bistable, and ngspice's
//! operating point puts every latch at its balanced (symmetric, metastable) point; a `.nodeset`
//! into a held state is honoured at 27 and -40 C but lost at 85 C, where the operating point
//! needs gmin stepping.  The AC check therefore runs at the symmetric point at every corner: the
//! bias loops are common-mode loops of the tails and the interface is AC-coupled to the chain, and
//! at the corners where the held state could be set (tt_typ_typ_typ_27_nom,
//! ff_bcs_bcs_bcs_m40_hi) every margin moved by at most 0.8 deg between the two points.  The
//! kick, a transient, first puts the chain into a held state (`state_set`: every slave holding
//! `sp` high), 3 ns before the first kick; each kick deck checks that the latches kept it
//! (`state_s<n>`).
//!
//! Two checks:
//! 1. AC loop gain of all six loops by double injection: rows `loop_phase_margin`,
//!    `loop_gain_margin` per loop and corner (spec/corners.toml bench `divider_stability`).
//!    The sweep ends at 10 GHz (src/sim/loopgain.rs); no loop's phase reaches -180 deg there,
//!    so the gain margin is the bound -|T(10 GHz)|.  Swept by hand to 1 THz at typ, ss and ff,
//!    |T| stays below its 10 GHz value (the bias loops' phase never reaches -180 deg, the
//!    interface's does at 35-100 GHz at -52 dB): the bound is the smaller figure.
//! 2. A kick (10 uA for 20 ps) into each loop's net in turn, the ring of the net after it: row
//!    `loop_ring_decay` (the AC check's time-domain twin), at typ in the short form, at the
//!    `divider_stability` corners in the long form.

use super::{counter::Interface, layout, Divider};
use crate::pdk::corners::Corner;
use crate::sim::{self, loopgain as lg, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{bail, Result};

/// One local loop: label (figures, echo keys), subckt, net broken.
#[derive(Clone, Debug, PartialEq)]
pub struct Loop { pub label: String, pub sub: String, pub net: String }

/// The interface's loops: (label, net) in `cml2cmos`.
pub const IF_LOOPS: [(&str, &str); 2] = [("interface_a", "ga"), ("interface_b", "gb")];

/// Every loop of `div`: the bias loop of each stage, then both interface sides.
pub fn loops(div: &Divider) -> Vec<Loop> {
    let mut v: Vec<Loop> = (1..=div.k).map(|n| Loop { label: format!("bias_s{n}"), sub: layout::stage_name(n), net: "ibias".into() }).collect();
    v.extend(IF_LOOPS.iter().map(|(l, n)| Loop { label: l.to_string(), sub: super::interface_layout::CELL.into(), net: n.to_string() }));
    v
}

/// The model (or value) token of an element line: an `X` line's last bare token before its
/// `name=value` parameters.
fn model<'a>(t: &[&'a str]) -> &'a str {
    let k = t.iter().position(|x| x.contains('=')).unwrap_or(t.len());
    t[k.saturating_sub(1).max(1).min(t.len() - 1)]
}

/// Driver side of a bias loop's break: an npn's collector (terminal 1).  Its base (terminal 2)
/// and everything else on the net are the load side.
pub fn npn_collector(t: &[&str], pos: usize) -> bool {
    t[0].starts_with(['X', 'x']) && model(t).eq_ignore_ascii_case("npn13G2") && pos == 1
}

/// Driver side of an interface break: every terminal on the net that is not a MOS gate (the
/// feedback resistor's and the coupling capacitor's ends).
pub fn not_mos_gate(t: &[&str], pos: usize) -> bool {
    !(t[0].starts_with(['X', 'x']) && model(t).to_ascii_lowercase().contains("mos") && pos == 2)
}

/// Break every loop of `loops` in `netlist` (probe k = index): the new netlist and each loop's
/// load-side node (inside its subckt).
pub fn break_all(netlist: &str, loops: &[Loop]) -> Result<(String, Vec<String>)> {
    let mut n = netlist.to_string();
    let mut loads = vec![];
    for (k, l) in loops.iter().enumerate() {
        let (m, load) = if l.net == "ibias" { lg::break_net_by(&n, &l.sub, &l.net, k, npn_collector)? }
            else { lg::break_net_by(&n, &l.sub, &l.net, k, not_mos_gate)? };
        n = m;
        loads.push(load);
    }
    Ok((n, loads))
}

/// Instance path of a loop's subckt in the bench (`xcml.x<n>` for stage n, `xif`), and the
/// vector of its load-side node: a pin's node is the outer net (`ib<n>`), an inner one
/// `<path>.<node>`.
fn path(l: &Loop) -> String {
    match l.sub.strip_prefix("cml_s") { Some(n) => format!("xcml.x{n}"), None => "xif".into() }
}
fn load_vec(l: &Loop, load: &str) -> String {
    match l.sub.strip_prefix("cml_s") { Some(n) if load == "ibias" => format!("ib{n}"), _ => format!("{}.{load}", path(l)) }
}

/// DC clock input of the first stage: +-`CLK_MV`/2 about its `vcm` (the divider's
/// required input, differential peak; the pair is switched).
pub const CLK_MV: f64 = 150.0;

/// The bench: header, the (broken) netlist of the chain and the interface, supplies, the
/// reference currents, the clock held at DC.
fn body(div: &Divider, corner: Corner, net: &str) -> String {
    let st = div.stages();
    let k = div.k;
    let mut s = format!("{}.include sg13g2_stdcell.spice\n.param vdd={{{}*vscale}} vddl={{1.2*vscale}}\n", corner.spice_header(false), st[0].vdd);
    s += net;
    s += "Vdd vdd 0 {vdd}\nVddl vddl 0 {vddl}\n* reference currents as the divider's benches bias the stages (the PLL's bias block supplies these)\n";
    for (i, x) in st.iter().enumerate() { s += &format!("Ib{n} vdd ib{n} {}u\n", x.ibias_ua, n = i + 1); }
    let ib: Vec<String> = (1..=k).map(|n| format!("ib{n}")).collect();
    s += &format!("* clock input held at DC (bench stimulus), one phase high\nVcp cp vcm {a}\nVcn cn vcm {na}\n", a = CLK_MV * 1e-3 / 2.0, na = -CLK_MV * 1e-3 / 2.0);
    s += &format!("Xcml vdd 0 cp cn {} o{k}p o{k}n vcm {}\n", ib.join(" "), layout::CELL);
    s += &format!("Xif o{k}p o{k}n vddl 0 cin {}\n", super::interface_layout::CELL);
    s
}

/// Current pulses that put the chain into a static state at the start of a transient: into
/// every stage's slave, 100 uA for 50 ps out of `sn`, so that the slave holds `sp` high (its
/// master, tracking, follows), the phase a high clock input gives.  The transient starts from
/// the symmetric operating point (every latch balanced, see the module doc), which the latches
/// would leave at an arbitrary time, a step of the chain's outputs that could land in a kick's
/// window.  (Holding the slaves with `.ic` instead made the held operating point singular at
/// some 85 C corners, where it needs gmin stepping.)  Bench stimuli, like the probes.
pub fn state_set(div: &Divider, net: &str) -> Result<String> {
    let mut s = net.to_string();
    for n in 1..=div.k {
        let end = format!(".ends {}\n", layout::stage_name(n));
        let Some(i) = s.find(&end) else { bail!("no `{}` in the netlist", end.trim()) };
        s.insert_str(i, "* bench: sets the slave's state at the start of a transient\nIset sn gnd dc 0 pulse(0 100u 0 10p 10p 50p 1)\n");
    }
    Ok(s)
}

/// After a transient: each stage's slave output (`sp` - `sn`), its smallest value from just
/// before the first kick to the end (`state_s<n>`, V): the chain held the state `state_set`
/// put it in throughout the kicks when every one is well above 0.
fn kick_state_control(div: &Divider, t_end_ns: f64) -> String {
    let mut c = String::new();
    for n in 1..=div.k {
        c += &format!("let d{n} = v(xcml.x{n}.sp)-v(xcml.x{n}.sn)\nmeas tran st{n} min d{n} from={:.3}n to={t_end_ns}n\necho LOBENCH state_s{n} $&st{n}\n", KICK_AT_NS - 0.2);
    }
    c
}

/// A stage's latch counts as held when its output is at least this far from balance [V].
pub const STATE_MIN_V: f64 = 0.1;

/// Err unless every stage of the kick run held its state (`kick_state_control`).
fn state_ok(r: &RunResult, k: usize) -> std::result::Result<(), String> {
    for n in 1..=k {
        match r.get(&format!("state_s{n}")) {
            Some(v) if v >= STATE_MIN_V => {}
            v => return Err(format!("stage {n} did not hold the state set at the start (smallest sp - sn over the kicks: {v:?} V): the kick windows are not clean")),
        }
    }
    Ok(())
}

/// The schematic netlist of the loops' deck: the chain and the interface, as the sign-off and
/// the assembled divider use them.
pub fn netlist(div: &Divider) -> String { layout::chain_subckt(div) + &Interface::default().subckt() }

/// The loop-gain deck of every loop at one corner.  `net`: the netlist to break (`netlist(div)`
/// or a planted variant).
pub fn ac_deck(div: &Divider, net: &str, corner: Corner, bench: &str) -> Result<Deck> {
    let ls = loops(div);
    let (n, loads) = break_all(net, &ls)?;
    let mut ctl = String::new();
    for (k, (l, load)) in ls.iter().zip(&loads).enumerate() {
        let p = path(l);
        ctl += &lg::ac_control_at(&format!("{p}.{}_o", l.net), &load_vec(l, load), &format!("{p}.vinj{k}"), k, &l.label, 2 * k);
    }
    let case = corner.name();
    let text = format!("* divider_stability {case}: loop gain of the CML bias loops and the interface (double injection)\n{}{}.control\n{ctl}.endc\n.end\n",
        lg::probe_params(ls.len()), body(div, corner, &n));
    Ok(Deck::new(bench, &case, corner, text))
}

/// Kick: current, width, edges, first kick.  The loops cross over at 0.14-1.2 GHz (AC check):
/// a 10 uA x 20 ps pulse with 10 ps edges moves a net by 3-9 mV and has its content there.
pub const KICK_UA: f64 = 10.0;
pub const KICK_NS: f64 = 0.02;
pub const KICK_EDGE_NS: f64 = 0.01;
pub const KICK_AT_NS: f64 = 3.0;
/// Deviations below this are numerical noise [V].
pub const KICK_FLOOR_V: f64 = 2e-6;

/// The kick's window per loop and the step of the ring's samples (also the max time step).
#[derive(Clone, Copy, Debug)]
pub struct KickOpts { pub window_ns: f64, pub step_ns: f64 }

/// Sign-off: 5 ns per loop (the slowest, stage 3's bias loop, falls to 4e-4 of its peak in
/// 4.6 ns at typ; a ring at the loops' crossovers, 0.14-1.2 GHz, would show 1-6 periods),
/// sampled every 5 ps (at 2 ps: the same ring figures, 2.7x the CPU time).
impl Default for KickOpts { fn default() -> Self { KickOpts { window_ns: 5.0, step_ns: 0.005 } } }

/// The kick deck: each loop of `ls` kicked in turn, `o.window_ns` apart; the kicked nodes'
/// waveforms (resampled every `o.step_ns`) go to `kick.txt`.
pub fn kick_deck(div: &Divider, net: &str, ls: &[Loop], corner: Corner, bench: &str, o: &KickOpts) -> Result<Deck> {
    let mut n = net.to_string();
    let mut nodes = vec![];
    for (k, l) in ls.iter().enumerate() {
        let (m, node) = lg::add_kick_edges(&n, &l.sub, &l.net, k, KICK_UA, KICK_AT_NS + o.window_ns * k as f64, KICK_NS, KICK_EDGE_NS)?;
        n = m;
        nodes.push(format!("v({})", load_vec(l, &node)));
    }
    let t_end = KICK_AT_NS + o.window_ns * ls.len() as f64;
    let case = corner.name();
    // gear, as the pump's kick deck (no ring of trapezoidal origin)
    let text = format!("* divider_kick {case}: {KICK_UA} uA x {KICK_NS} ns kicks into {} in turn\n{}.option method=gear\n.control\ntran {st}n {t_end}n 0 {st}n\n{}linearize {}\nwrdata kick.txt {}\necho LOBENCH t_end {t_end}\n.endc\n.end\n",
        ls.iter().map(|l| l.label.as_str()).collect::<Vec<_>>().join(", "), body(div, corner, &state_set(div, &n)?), kick_state_control(div, t_end), nodes.join(" "), nodes.join(" "), st = o.step_ns);
    Ok(Deck::new(bench, &case, corner, text))
}

/// One loop's margins at one corner (Err: the reason it has none).
#[derive(Clone, Debug)]
pub struct AcPoint { pub label: String, pub corner: Corner, pub margins: std::result::Result<lg::Margins, String> }

/// One loop's ring after its kick.
#[derive(Clone, Debug)]
pub struct KickPoint { pub label: String, pub corner: Corner, pub ring: std::result::Result<lg::Ring, String> }

/// The margins of every loop of an AC run.
pub fn read_ac(r: &RunResult, ls: &[Loop]) -> Vec<AcPoint> {
    ls.iter().map(|l| {
        let m = if r.ok() { lg::read_ac(|x| r.get(x), &l.label).and_then(|t| lg::margins(&t)).map_err(|e| format!("{e:#}")) }
            else { Err(format!("{:?}", r.outcome)) };
        AcPoint { label: l.label.clone(), corner: r.corner, margins: m }
    }).collect()
}

pub fn read_kick(r: &RunResult, ls: &[Loop], k: usize, o: &KickOpts) -> Vec<KickPoint> {
    let data = if r.ok() { state_ok(r, k).and_then(|_| std::fs::read_to_string(r.dir.join("kick.txt")).map_err(|e| format!("kick.txt: {e}"))) } else { Err(format!("{:?}", r.outcome)) };
    let rows: std::result::Result<Vec<Vec<f64>>, String> = data.and_then(|d| d.lines().filter(|l| !l.trim().is_empty())
        .map(|l| l.split_whitespace().map(|x| x.parse::<f64>().map_err(|e| format!("kick.txt: {e}"))).collect()).collect());
    ls.iter().enumerate().map(|(k, l)| {
        let ring = rows.clone().and_then(|rows| {
            // wrdata: t v0 t v1 ... per line
            let col = 2 * k + 1;
            let t0 = (KICK_AT_NS + KICK_NS + 2.0 * KICK_EDGE_NS + o.window_ns * k as f64) * 1e-9;
            let t1 = (KICK_AT_NS + o.window_ns * (k + 1) as f64) * 1e-9;
            let w: Vec<f64> = rows.iter().filter(|r| r.len() > col && r[0] >= t0 && r[0] < t1).map(|r| r[col]).collect();
            if w.len() < 100 { return Err(format!("kick window of {}: {} samples", l.label, w.len())); }
            let tail = &w[w.len() * 9 / 10..];
            let settled = tail.iter().sum::<f64>() / tail.len() as f64;
            let e: Vec<f64> = w.iter().map(|v| v - settled).collect();
            Ok(lg::ring(&e, o.step_ns * 1e-9, KICK_FLOOR_V))
        });
        KickPoint { label: l.label.clone(), corner: r.corner, ring }
    }).collect()
}

/// The AC check of `net` at `corners`.
pub fn run_ac(div: &Divider, net: &str, corners: &[Corner], bench: &str) -> Result<Vec<AcPoint>> {
    let decks: Vec<Deck> = corners.iter().map(|&c| ac_deck(div, net, c, bench)).collect::<Result<_>>()?;
    let ls = loops(div);
    Ok(sim::run_all(&decks).iter().flat_map(|r| read_ac(r, &ls)).collect())
}

/// The kick check of the loops `ls` of `net` at `corners`.
pub fn run_kick(div: &Divider, net: &str, ls: &[Loop], corners: &[Corner], bench: &str, o: &KickOpts) -> Result<Vec<KickPoint>> {
    let decks: Vec<Deck> = corners.iter().map(|&c| kick_deck(div, net, ls, c, bench, o)).collect::<Result<_>>()?;
    Ok(sim::run_all(&decks).iter().flat_map(|r| read_kick(r, ls, div.k, o)).collect())
}

/// Figures per loop and corner: phase margin and gain margin (a loop with no margins, e.g. no
/// gain or no run, gives -inf: a failure printed with its reason).  `bench`: the figures'
/// bench prefix (`divider_stability`).
pub fn ac_figures(pts: &[AcPoint], view: View, bench: &str) -> Vec<Figure> {
    lg::margin_figures(pts.iter().map(|p| (p.label.as_str(), p.corner, &p.margins)), view, bench)
}

/// Figures per loop and corner: the ring's decay per cycle (a failed run: +inf).
pub fn kick_figures(pts: &[KickPoint], view: View, bench: &str) -> Vec<Figure> {
    lg::ring_figures(pts.iter().map(|p| (p.label.as_str(), p.corner, &p.ring)), view, bench)
}

pub fn print_ac(pts: &[AcPoint], tag: &str) {
    for p in pts {
        let d = p.margins.as_ref().map(|m| m.describe()).unwrap_or_else(|e| format!("FAILED: {e}"));
        println!("  {tag} {:<12} {:<24} {d}", p.label, p.corner.name());
    }
}

pub fn print_kick(pts: &[KickPoint], tag: &str) {
    for p in pts {
        let d = p.ring.as_ref().map(|r| r.describe()).unwrap_or_else(|e| format!("FAILED: {e}"));
        println!("  {tag} {:<12} {:<24} {d}", p.label, p.corner.name());
    }
}

/// The corners of the AC check (spec/corners.toml, bench `divider_stability`).
pub fn corners() -> Result<Vec<Corner>> { crate::spec::corner_set("divider_stability", "ci") }

/// The short form's corners: of `all`, the divider's own ci corners (divider_sens, and
/// counter_speed for the interface) and the extremes at -40 C.  Every loop had its lowest phase
/// margin at -40 C in the 64-corner survey (mean over the other libraries: interface_b 72.6 deg
/// at -40 C against 81.5 at 85 C, interface_a 82.5 / 90.7, the bias loops 0.7-1.1 deg lower);
/// the gain margins' lowest values (15-20 dB) are far from the 10 dB limit.  An operating point
/// at 85 C costs ngspice's gmin stepping (npn13G2 at 70 C and above: the direct Newton solve
/// fails even for one diode-connected npn), 7-8 s per deck against 2.2 s: the long form runs
/// the 85 C extremes.
pub fn short_corners(all: &[Corner]) -> Vec<Corner> {
    let own: Vec<Corner> = ["divider_sens", "counter_speed"].iter().flat_map(|b| super::ci_corners(b)).collect();
    all.iter().filter(|c| c.temp_c < 0 || own.contains(c)).copied().collect()
}

/// The stability checks of `div`'s schematic: the AC check at every `divider_stability` corner
/// (long form) or at `short_corners` (short form); the kick at typ (short form) or at every
/// corner (long form).
pub fn check(div: &Divider, short: bool) -> Result<Vec<Figure>> {
    let all = corners()?;
    let cs = if short { short_corners(&all) } else { all.clone() };
    if cs.is_empty() { bail!("divider_stability: no corners"); }
    let net = netlist(div);
    let t0 = std::time::Instant::now();
    let ac = run_ac(div, &net, &cs, "divider_stability")?;
    print_ac(&ac, "divider_stability");
    println!("  divider_stability: {} AC decks, {:.1} s", cs.len(), t0.elapsed().as_secs_f64());
    let t1 = std::time::Instant::now();
    let kcs = if short { vec![Corner::TYP] } else { all.clone() };
    let kick = run_kick(div, &net, &loops(div), &kcs, "divider_kick", &KickOpts::default())?;
    print_kick(&kick, "divider_kick");
    println!("  divider_kick: {} decks, {:.1} s", kcs.len(), t1.elapsed().as_secs_f64());
    let mut figs = ac_figures(&ac, View::Schematic, "divider_stability");
    figs.extend(kick_figures(&kick, View::Schematic, "divider_kick"));
    Ok(figs)
}

#[cfg(test)]
mod tests {
    use super::*;
    fn broken_sub(div: &Divider, name: &str) -> (String, Vec<String>) {
        let (b, loads) = break_all(&netlist(div), &loops(div)).unwrap();
        let s = b.find(&format!(".subckt {name} ")).unwrap();
        let e = s + b[s..].find(".ends").unwrap();
        (b[s..e].to_string(), loads)
    }

    /// Each stage's bias loop: the reference npn's collector moves to `ibias_o` (driver side);
    /// its base, the bias line and the pin stay on `ibias` (load side).
    #[test]
    fn bias_loop_break() {
        let div = Divider::default();
        for n in 1..=div.k {
            let (s, loads) = broken_sub(&div, &format!("cml_s{n}"));
            assert_eq!(loads[n - 1], "ibias");
            assert!(s.contains("Xbref ibias_o ibias brefe gnd npn13G2"), "stage {n}:\n{s}");
            assert!(s.contains("Xbline ibias vb gnd rppd"), "stage {n}");
            assert!(s.contains(&format!("Vinj{k} ibias ibias_o dc 0 ac {{vac{k}}}", k = n - 1)) && s.contains(&format!("Iinj{} 0 ibias_o", n - 1)), "stage {n}");
            // nothing else moved: the sinks' bases stay on vb
            assert_eq!(s.matches("ibias_o").count(), 3, "stage {n}:\n{s}");
            assert!(s.lines().next().unwrap().contains(" ibias "), "the pin stays");
            assert!(s.matches(" vb ").count() >= 3, "stage {n}: sinks on vb");
        }
        assert!(npn_collector(&["Xq", "c", "b", "e", "gnd", "npn13G2", "Nx=1"], 1) && !npn_collector(&["Xq", "c", "b", "e", "gnd", "npn13G2", "Nx=1"], 2));
        assert!(!npn_collector(&["Xr", "a", "b", "gnd", "rppd", "w=1u"], 1));
    }

    /// Both interface sides: the feedback resistor's and the coupling capacitor's ends move to
    /// `g<s>_o` (driver side); the inverter's gates stay on `g<s>` (load side).
    #[test]
    fn interface_break() {
        let div = Divider::default();
        let (s, loads) = broken_sub(&div, "cml2cmos");
        assert_eq!(&loads[div.k..], &["ga".to_string(), "gb".to_string()]);
        for (k, side, inp) in [(4, "a", "ip"), (5, "b", "in")] {
            assert!(s.contains(&format!("Xcc{side} {inp} g{side}_o cap_cmim")), "{s}");
            assert!(s.contains(&format!("Xrf{side} g{side}_o y{side} vss rhigh")), "{s}");
            assert!(s.contains(&format!("Xmn{side} y{side} g{side} vss vss sg13_lv_nmos")), "{s}");
            assert!(s.contains(&format!("Xmp{side} y{side} g{side} vdd vdd sg13_lv_pmos")), "{s}");
            assert!(s.contains(&format!("Vinj{k} g{side} g{side}_o dc 0 ac {{vac{k}}}")) && s.contains(&format!("Iinj{k} 0 g{side}_o")), "{s}");
            assert_eq!(s.matches(&format!("g{side}_o")).count(), 4, "{s}");
        }
        // the stdcell inverters and the outputs are untouched
        assert!(s.contains("Xia outb ya vdd vss sg13g2_inv_2") && s.contains("Xib dum yb vdd vss sg13g2_inv_2"));
        assert!(!not_mos_gate(&["Xm", "d", "g", "s", "b", "sg13_lv_nmos", "w=1u"], 2) && not_mos_gate(&["Xr", "g", "y", "vss", "rhigh", "w=1u"], 1));
        // the element count is the same as before the breaks plus the probes
        let (b, _) = break_all(&netlist(&div), &loops(&div)).unwrap();
        assert_eq!(netlist(&div).lines().filter(|l| l.starts_with('X')).count(), b.lines().filter(|l| l.starts_with('X')).count());
    }

    /// The short form's corners: the divider's own ci corners and the -40 C extremes.
    #[test]
    fn short_corners_are_own_ci_and_cold() {
        let all = corners().unwrap();
        assert_eq!(all.len(), 21);
        let s = short_corners(&all);
        let names: Vec<String> = s.iter().map(|c| c.name()).collect();
        assert_eq!(s.len(), 13, "{names:?}");
        for c in ["tt_typ_typ_typ_27_nom", "ss_wcs_wcs_wcs_85_lo", "ff_bcs_bcs_bcs_m40_hi", "ss_typ_typ_typ_85_lo", "ff_typ_typ_typ_m40_hi"] {
            assert!(names.iter().any(|n| n == c), "{c}");
        }
        assert!(s.iter().all(|c| c.temp_c < 0 || names[..5].contains(&c.name())));
    }

    /// The kick deck sets the chain's state before the first kick and checks it after.
    #[test]
    fn kick_deck_sets_the_state() {
        let div = Divider::default();
        let k = kick_deck(&div, &netlist(&div), &loops(&div), Corner::TYP, "t", &KickOpts::default()).unwrap();
        assert_eq!(k.text.matches("Iset sn gnd dc 0 pulse(0 100u 0 10p 10p 50p 1)").count(), div.k);
        assert!(k.text.contains("Ikick0 0 ibias dc 0 pulse(0 10u 3n 0.01n 0.01n 0.02n 1)"), "{}", k.text);
        assert!(k.text.contains("Ikick5 0 gb dc 0 pulse(0 10u 28n "));
        assert!(k.text.contains("meas tran st4 min d4 from=2.800n to=33n"));
    }

    /// The deck names the vectors of each loop where ngspice puts them (the pin `ibias` is the
    /// bench's `ib<n>`; the interface's `g<s>` is inside `xif`).
    #[test]
    fn deck_vectors() {
        let div = Divider::default();
        let d = ac_deck(&div, &netlist(&div), Corner::TYP, "t").unwrap();
        assert!(d.text.contains("let tv = -v(xcml.x1.ibias_o)/v(ib1)"), "{}", &d.text[..2000]);
        assert!(d.text.contains("let iv = v.xcml.x4.vinj3#branch"));
        assert!(d.text.contains("let tv = -v(xif.gb_o)/v(xif.gb)"));
        let k = kick_deck(&div, &netlist(&div), &loops(&div), Corner::TYP, "t", &KickOpts::default()).unwrap();
        assert!(k.text.contains("wrdata kick.txt v(ib1) v(ib2) v(ib3) v(ib4) v(xif.ga) v(xif.gb)"), "{}", k.text);
    }

    /// Planted: interface side a with its feedback resistor split in two halves and a 12 um MIM
    /// from the middle to vss, and a 15 um MIM on its output `ya` (kit devices): two poles more in
    /// the loop.
    pub(super) fn plant_interface(net: &str) -> String {
        let rf = net.lines().find(|l| l.starts_with("Xrfa ")).unwrap().to_string();
        let t: Vec<&str> = rf.split_whitespace().collect();
        let l: f64 = t[6].trim_start_matches("l=").trim_end_matches('u').parse().unwrap();
        let new = format!("Xrfa ga ym vss rhigh w=0.5u l={h:.2}u b=0 m=1\nXrfa2 ym ya vss rhigh w=0.5u l={h:.2}u b=0 m=1\nXcma ym vss cap_cmim w=12u l=12u\nXcya ya vss cap_cmim w=15u l=15u", h = l / 2.0);
        net.replacen(&rf, &new, 1)
    }
    /// Planted: stage 1's reference npn takes its base through a 26 kohm rppd with a 20 um MIM
    /// at the base, and a 20 um MIM on `ibias` (kit devices): a second pole beside the first.
    pub(super) fn plant_bias(net: &str) -> String {
        let s = net.find(".subckt cml_s1 ").unwrap();
        let e = s + net[s..].find(".ends cml_s1").unwrap();
        let sub = net[s..e].replacen("Xbref ibias ibias brefe", "Xbref ibias bq brefe", 1).replacen("Xbline ibias vb",
            "Xbf ibias bq gnd rppd w=1u l=100u b=0 m=1\nXcf bq gnd cap_cmim w=20u l=20u\nXci ibias gnd cap_cmim w=20u l=20u\nXbline ibias vb", 1);
        format!("{}{sub}{}", &net[..s], &net[e..])
    }

    fn figs_of<'a>(figs: &'a [Figure], label: &str) -> Vec<Figure> { figs.iter().filter(|f| f.bench.ends_with(&format!(" {label}"))).cloned().collect() }

    /// The planted changes are where they are meant to be, and the breaks still find the nets.
    #[test]
    fn plants_break() {
        let div = Divider::default();
        let (b, _) = break_all(&plant_interface(&netlist(&div)), &loops(&div)).unwrap();
        assert!(b.contains("Xrfa ga_o ym vss rhigh") && b.contains("Xrfa2 ym ya vss rhigh") && b.contains("Xcca ip ga_o cap_cmim"), "{b}");
        let (b, _) = break_all(&plant_bias(&netlist(&div)), &loops(&div)).unwrap();
        assert!(b.contains("Xbref ibias_o bq brefe") && b.contains("Xbf ibias bq gnd rppd") && b.contains("Xci ibias gnd cap_cmim"), "{b}");
    }

    /// An interface loop made unstable on purpose fails both rows (AC), and its kick rings
    /// (decay per cycle above the 0.1 limit); the other loops pass.
    #[test]
    fn unstable_interface_fails_the_rows() {
        let div = Divider::default();
        let t = crate::spec::table().unwrap();
        let net = plant_interface(&netlist(&div));
        let ac = run_ac(&div, &net, &[Corner::TYP], "divider_stability_fault").unwrap();
        print_ac(&ac, "planted");
        let figs = ac_figures(&ac, View::Schematic, "divider_stability");
        let bad = figs_of(&figs, "interface_a");
        assert!(bad.iter().all(|f| !t.row(&f.row).unwrap().passes(f.value)), "PM and GM must both fail: {bad:?}");
        assert!(!crate::spec::check_with(&t, &bad).unwrap());
        let good: Vec<Figure> = figs.iter().filter(|f| !f.bench.ends_with(" interface_a")).cloned().collect();
        assert!(crate::spec::check_with(&t, &good).unwrap(), "the untouched loops must pass");
        // the kick on the planted loop alone, in a window that holds 3 periods of its ring (about
        // 10 ns: slower than the sign-off's windows); at the sign-off's 5 ps step (at 50 ps the
        // deck rang at 1.25 GHz, a numerical ring of the step, not the circuit's)
        let l: Vec<Loop> = loops(&div).into_iter().filter(|l| l.label == "interface_a").collect();
        let k = run_kick(&div, &net, &l, &[Corner::TYP], "divider_kick_fault", &KickOpts { window_ns: 30.0, ..KickOpts::default() }).unwrap();
        print_kick(&k, "planted");
        let kf = kick_figures(&k, View::Schematic, "divider_kick");
        assert!(kf[0].value > 0.1 && !crate::spec::check_with(&t, &kf).unwrap(), "{kf:?}");
    }

    /// A bias loop made unstable on purpose fails the phase-margin row; the other loops pass.
    #[test]
    fn unstable_bias_loop_fails_the_rows() {
        let div = Divider::default();
        let t = crate::spec::table().unwrap();
        let ac = run_ac(&div, &plant_bias(&netlist(&div)), &[Corner::TYP], "divider_stability_fault_bias").unwrap();
        print_ac(&ac, "planted");
        let figs = ac_figures(&ac, View::Schematic, "divider_stability");
        let bad = figs_of(&figs, "bias_s1");
        let pm = bad.iter().find(|f| f.row == "loop_phase_margin").unwrap().value;
        assert!(pm < 45.0, "planted PM {pm}");
        assert!(!crate::spec::check_with(&t, &bad).unwrap());
        let good: Vec<Figure> = figs.iter().filter(|f| !f.bench.ends_with(" bias_s1")).cloned().collect();
        assert!(crate::spec::check_with(&t, &good).unwrap(), "the untouched loops must pass");
    }
}
