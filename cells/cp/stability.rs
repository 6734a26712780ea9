//! Stability of the pump's local loops (issue 13): the three boosters of the regulated
//! cascodes, each a feedback loop booster -> cascode gate -> cascode source -> booster input.
//!
//! - `boost_p` drives `gup` (up cascode) so that `pu2` = `pr`;
//! - `boost_n` drives `gdn` (dn cascode) so that `nd2` = `nr`;
//! - `boost_b` drives `gbb` (bias copy's cascode, feeding the pmos reference) so that `nb` = `nr`.
//!
//! Two independent checks (src/sim/loopgain.rs):
//! 1. AC loop gain by double injection at the booster's output, every loop in every pump
//!    state (idle: both switches off, the branch currents steered into `dump`, the state
//!    between PFD events; UP on; DN on; both on), with the output held at 0.3, 0.6 and 0.9 V:
//!    phase margin and gain margin, the worst over states and output voltages, per loop and
//!    corner (rows `loop_phase_margin`, `loop_gain_margin`).
//! 2. A small current kick (0.2 uA for 20 ns, a few mV on the gate) into each loop's net in
//!    turn, 4 us apart, output at 0.6 V, in every state: the ring's decay per cycle (row
//!    `loop_ring_decay`).  A 4 us window holds 20 periods of a 5 MHz ring, enough to see growth.
//!
//! Corners: spec/corners.toml's `cp_stability` set (the pump's ci corners plus ss and ff at
//! both temperatures and both supply extremes).

use super::{supply, ChargePump};
use crate::pdk::corners::Corner;
use crate::sim::{self, loopgain as lg, Deck, RunResult};
use crate::spec::{Figure, View};
use anyhow::{bail, Result};

/// The pump's local loops: (label, net the booster drives).
pub const LOOPS: [(&str, &str); 3] = [("boost_p", "gup"), ("boost_n", "gdn"), ("boost_b", "gbb")];

/// Pump states: which output switches are on.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum State { Idle, Up, Dn, Both }
pub const STATES: [State; 4] = [State::Idle, State::Up, State::Dn, State::Both];

impl State {
    pub fn name(self) -> &'static str { match self { State::Idle => "idle", State::Up => "up", State::Dn => "dn", State::Both => "both" } }
    /// (up, upb, dn, dnb) at supply `v`: up_sw's gate is upb (active low), dn_sw's dn.
    fn gates(self, v: f64) -> [f64; 4] {
        let (u, d) = match self { State::Idle => (false, false), State::Up => (true, false), State::Dn => (false, true), State::Both => (true, true) };
        [if u { v } else { 0.0 }, if u { 0.0 } else { v }, if d { v } else { 0.0 }, if d { 0.0 } else { v }]
    }
}

/// Output voltages of the AC check [V]: the ends and the middle of the mismatch row's window.
pub const VOUTS: [f64; 3] = [0.3, 0.6, 0.9];
/// Kick: current, width, first kick, spacing, sampling of the ring.
pub const KICK_UA: f64 = 0.2;
pub const KICK_NS: f64 = 20.0;
pub const KICK_AT_NS: f64 = 200.0;
pub const KICK_WINDOW_NS: f64 = 4000.0;
pub const KICK_STEP_NS: f64 = 5.0;
/// Deviations below this are numerical noise [V] (the kick moves a gate by a few mV).
pub const KICK_FLOOR_V: f64 = 2e-6;

/// The bench around a netlist `net` (subckt `cp`): reference current, switch gates of `state`,
/// output held at `vout`.
fn body(net: &str, inom_ua: f64, corner: Corner, state: State, vout: f64) -> String {
    let [u, ub, d, db] = state.gates(supply(corner));
    format!("{net}\nVdd vdd 0 {{1.2*vscale}}\nIref vdd iref {inom_ua}u\nVup up 0 {u}\nVupb upb 0 {ub}\nVdn dn 0 {d}\nVdnb dnb 0 {db}\nVo o 0 {vout}\nX1 vdd 0 iref up upb dn dnb o cp\n")
}

/// The loop-gain deck of every loop at one corner, state and output voltage.
pub fn ac_deck(netlist: &str, inom_ua: f64, corner: Corner, state: State, vout: f64, bench: &str) -> Result<Deck> {
    let mut n = netlist.to_string();
    let mut ctl = String::new();
    for (k, (label, net)) in LOOPS.iter().enumerate() {
        let (m, load) = lg::break_net(&n, "cp", net, k)?;
        n = m;
        ctl += &lg::ac_control("x1", net, &load, k, label, 2 * k);
    }
    let case = format!("{}_{}_{:.0}mV", corner.name(), state.name(), vout * 1e3);
    let text = format!("* cp_stability {case}: loop gain of the booster loops (double injection)\n{}{}{}\n.control\n{ctl}.endc\n.end\n",
        corner.spice_header(false), lg::probe_params(LOOPS.len()), body(&n, inom_ua, corner, state, vout));
    Ok(Deck::new(bench, &case, corner, text))
}

/// The kick deck: each loop's net kicked in turn, `KICK_WINDOW_NS` apart, output at 0.6 V.
/// The waveforms of the kicked nodes are written (resampled every `KICK_STEP_NS`) to
/// `kick.txt` beside the deck.
pub fn kick_deck(netlist: &str, inom_ua: f64, corner: Corner, state: State, bench: &str) -> Result<Deck> {
    let mut n = netlist.to_string();
    let mut nodes = vec![];
    for (k, (_, net)) in LOOPS.iter().enumerate() {
        let (m, node) = lg::add_kick(&n, "cp", net, k, KICK_UA, KICK_AT_NS + KICK_WINDOW_NS * k as f64, KICK_NS)?;
        n = m;
        nodes.push(format!("v(x1.{node})"));
    }
    let t_end = KICK_AT_NS + KICK_WINDOW_NS * LOOPS.len() as f64;
    let case = format!("{}_{}", corner.name(), state.name());
    // gear: the oscillator-free pump has no ringing of trapezoidal origin to hide (issue 13 saw
    // the same ring with trap at 0.25 ns); max step 1 ns resolves a ring up to ~100 MHz
    let text = format!("* cp_kick {case}: {KICK_UA} uA x {KICK_NS} ns kicks into {} in turn\n{}{}\n.option method=gear\n.control\ntran {KICK_STEP_NS}n {t_end}n 0 1n\nlinearize {}\nwrdata kick.txt {}\necho LOBENCH t_end {t_end}\n.endc\n.end\n",
        LOOPS.iter().map(|l| l.1).collect::<Vec<_>>().join(", "), corner.spice_header(false), body(&n, inom_ua, corner, state, 0.6), nodes.join(" "), nodes.join(" "));
    Ok(Deck::new(bench, &case, corner, text))
}

/// One loop's margins at one corner, state and output voltage (Err: the reason it has none).
#[derive(Clone, Debug)]
pub struct AcPoint { pub label: &'static str, pub corner: Corner, pub state: State, pub vout: f64, pub margins: std::result::Result<lg::Margins, String> }

/// One loop's ring after its kick.
#[derive(Clone, Debug)]
pub struct KickPoint { pub label: &'static str, pub corner: Corner, pub state: State, pub ring: std::result::Result<lg::Ring, String> }

fn read_ac(r: &RunResult, state: State, vout: f64) -> Vec<AcPoint> {
    LOOPS.iter().map(|(label, _)| {
        let m = if r.ok() { lg::read_ac(|k| r.get(k), label).and_then(|t| lg::margins(&t)).map_err(|e| format!("{e:#}")) }
            else { Err(format!("{:?}", r.outcome)) };
        AcPoint { label, corner: r.corner, state, vout, margins: m }
    }).collect()
}

fn read_kick(r: &RunResult, state: State) -> Vec<KickPoint> {
    let data = if r.ok() { std::fs::read_to_string(r.dir.join("kick.txt")).map_err(|e| format!("kick.txt: {e}")) } else { Err(format!("{:?}", r.outcome)) };
    let rows: std::result::Result<Vec<Vec<f64>>, String> = data.and_then(|d| d.lines().filter(|l| !l.trim().is_empty())
        .map(|l| l.split_whitespace().map(|x| x.parse::<f64>().map_err(|e| format!("kick.txt: {e}"))).collect()).collect());
    LOOPS.iter().enumerate().map(|(k, (label, _))| {
        let ring = rows.clone().and_then(|rows| {
            // wrdata: t v0 t v1 t v2 per line
            let col = 2 * k + 1;
            let t0 = (KICK_AT_NS + KICK_NS + 2.0 + KICK_WINDOW_NS * k as f64) * 1e-9;
            let t1 = (KICK_AT_NS + KICK_WINDOW_NS * (k + 1) as f64) * 1e-9;
            let w: Vec<f64> = rows.iter().filter(|r| r.len() > col && r[0] >= t0 && r[0] < t1).map(|r| r[col]).collect();
            if w.len() < 100 { return Err(format!("kick window of {label}: {} samples", w.len())); }
            let tail = &w[w.len() * 9 / 10..];
            let settled = tail.iter().sum::<f64>() / tail.len() as f64;
            let e: Vec<f64> = w.iter().map(|v| v - settled).collect();
            Ok(lg::ring(&e, KICK_STEP_NS * 1e-9, KICK_FLOOR_V))
        });
        KickPoint { label, corner: r.corner, state, ring }
    }).collect()
}

/// The AC check of `netlist` at `corners`, every state and output voltage.
pub fn run_ac(netlist: &str, inom_ua: f64, corners: &[Corner], vouts: &[f64], bench: &str) -> Result<Vec<AcPoint>> {
    run_ac_in(netlist, inom_ua, corners, &STATES, vouts, bench)
}

/// The AC check of `netlist` at `corners` in `states` and output voltages `vouts`.
pub fn run_ac_in(netlist: &str, inom_ua: f64, corners: &[Corner], states: &[State], vouts: &[f64], bench: &str) -> Result<Vec<AcPoint>> {
    let mut decks = vec![];
    let mut keys = vec![];
    for &c in corners { for &s in states { for &v in vouts { decks.push(ac_deck(netlist, inom_ua, c, s, v, bench)?); keys.push((s, v)); } } }
    let res = sim::run_all(&decks);
    Ok(res.iter().zip(&keys).flat_map(|(r, &(s, v))| read_ac(r, s, v)).collect())
}

/// The kick check of `netlist` at `corners`, every state.
pub fn run_kick(netlist: &str, inom_ua: f64, corners: &[Corner], bench: &str) -> Result<Vec<KickPoint>> {
    run_kick_in(netlist, inom_ua, corners, &STATES, bench)
}

/// The kick check of `netlist` at `corners` in `states`.
pub fn run_kick_in(netlist: &str, inom_ua: f64, corners: &[Corner], states: &[State], bench: &str) -> Result<Vec<KickPoint>> {
    let mut decks = vec![];
    let mut keys = vec![];
    for &c in corners { for &s in states { decks.push(kick_deck(netlist, inom_ua, c, s, bench)?); keys.push(s); } }
    let res = sim::run_all(&decks);
    Ok(res.iter().zip(&keys).flat_map(|(r, &s)| read_kick(r, s)).collect())
}

/// Figures: per loop and corner the worst phase margin and gain margin over states and output
/// voltages (src/sim/loopgain.rs `margin_figures`).
pub fn ac_figures(pts: &[AcPoint], view: View) -> Vec<Figure> {
    lg::margin_figures(pts.iter().map(|p| (p.label, p.corner, &p.margins)), view, "cp_stability")
}

/// Figures: per loop and corner the worst decay per cycle over states (`ring_figures`).
pub fn kick_figures(pts: &[KickPoint], view: View) -> Vec<Figure> {
    lg::ring_figures(pts.iter().map(|p| (p.label, p.corner, &p.ring)), view, "cp_kick")
}

/// Print the AC check: every loop, corner, state and output voltage.
pub fn print_ac(pts: &[AcPoint], tag: &str) {
    for p in pts {
        let d = p.margins.as_ref().map(|m| m.describe()).unwrap_or_else(|e| format!("FAILED: {e}"));
        println!("  {tag} {:<8} {:<24} {:<5} {:.1} V  {d}", p.label, p.corner.name(), p.state.name(), p.vout);
    }
}

pub fn print_kick(pts: &[KickPoint], tag: &str) {
    for p in pts {
        let d = p.ring.as_ref().map(|r| r.describe()).unwrap_or_else(|e| format!("FAILED: {e}"));
        println!("  {tag} {:<8} {:<24} {:<5} {d}", p.label, p.corner.name(), p.state.name());
    }
}

/// The corners of the stability checks (spec/corners.toml, bench `cp_stability`).
pub fn corners() -> Result<Vec<Corner>> { crate::spec::corner_set("cp_stability", "ci") }

/// Schematic and (given) extracted stability checks of `cp`: figures of both views.
/// Schematic: the AC check in every state at 0.3, 0.6 and 0.9 V (short form: 0.3 and 0.9 V;
/// the margins move by less than 2 degrees over the window) and the kick in every state (short
/// form: idle, where the pump spends all but a few ns of each reference period), at every
/// corner.  Extracted (an AC deck costs ~25 s and a kick ~3 min on the RC netlist, 25x the
/// schematic): AC idle and both-on at 0.6 V at every corner, kick idle at the pump's ci corners
/// (short form: AC idle at the ci corners, kick idle at typ).
pub fn check(cp: &ChargePump, extracted: Option<&str>, short: bool, name: &str) -> Result<Vec<Figure>> {
    let cs = corners()?;
    if cs.is_empty() { bail!("cp_stability: no corners"); }
    let ci = super::corners("cp_mismatch", "ci");
    let vouts: Vec<f64> = if short { vec![0.3, 0.9] } else { VOUTS.to_vec() };
    let kick_states: &[State] = if short { &[State::Idle] } else { &STATES };
    let net = cp.subckt("cp");
    let ac = run_ac(&net, cp.inom_ua, &cs, &vouts, &format!("{name}_stability"))?;
    print_ac(&ac, "cp_stability");
    let kick = run_kick_in(&net, cp.inom_ua, &cs, kick_states, &format!("{name}_kick"))?;
    print_kick(&kick, "cp_kick");
    let mut figs = ac_figures(&ac, View::Schematic);
    figs.extend(kick_figures(&kick, View::Schematic));
    if let Some(ext) = extracted {
        let (acs, ast): (&[Corner], &[State]) = if short { (&ci, &[State::Idle]) } else { (&cs, &[State::Idle, State::Both]) };
        let ac = run_ac_in(ext, cp.inom_ua, acs, ast, &[0.6], &format!("{name}_stability_ext"))?;
        print_ac(&ac, "cp_stability extracted");
        figs.extend(ac_figures(&ac, View::Extracted));
        let kcs: Vec<Corner> = if short { vec![Corner::TYP] } else { ci.clone() };
        let kick = run_kick_in(ext, cp.inom_ua, &kcs, &[State::Idle], &format!("{name}_kick_ext"))?;
        print_kick(&kick, "cp_kick extracted");
        figs.extend(kick_figures(&kick, View::Extracted));
    }
    Ok(figs)
}
