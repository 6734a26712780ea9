//! Stability of a circuit's local feedback loops in ngspice, which has no `stb` analysis.
//!
//! **AC, loop gain.**  The loop is broken at one net: the devices that DRIVE the net (whose
//! drain or source is on it: a booster's output devices) move to a new node `<net>_o`, and a
//! probe joins `<net>_o` back to the load side (the gates on the net):
//! `Vinj<k> <load> <net>_o dc 0 ac {vac<k>}` and `Iinj<k> 0 <net>_o dc 0 ac {iac<k>}`.  The
//! loop stays closed at DC (the bias point is the real one).  Two AC runs (Middlebrook's
//! double injection): voltage, `Tv = -v(<net>_o)/v(<load>)`; current,
//! `Ti = i_driver/i_load = -(1 + i(Vinj))/i(Vinj)`; the loop gain is
//! `T = (Tv*Ti - 1)/(Tv + Ti + 2)`, exact for a loop that is unilateral at the break (the
//! test `tests/loop_gain.rs` compares it with an analytic three-pole loop, whose driver and
//! load impedances are of the same order, where the voltage ratio alone is 6 dB off).
//! Phase margin `180 - |arg T|` at every |T| = 1 crossing (worst taken), gain margin
//! `-|T|dB` at every crossing of arg T through an odd multiple of 180 degrees (worst taken).
//!
//! **Time domain, kick.**  A small current pulse into the loop's net; the ring of the net's
//! voltage after it is measured as the amplitude ratio of successive same-sign extrema (one
//! period apart): the decay per cycle.  Above 1 the ring grows.
//!
//! Both work on a schematic and on Magic's RC-extracted netlist, whose nets are split into
//! pieces `<net>.t<i>` (the layout labels the loop nets so they keep their names).

use anyhow::{bail, Result};

/// AC sweep of the loop-gain decks: 1 kHz .. 10 GHz, 20 points per decade.
pub const F_START: f64 = 1e3;
pub const DECADES: usize = 7;
pub const PER_DEC: usize = 20;

pub fn n_points() -> usize { DECADES * PER_DEC + 1 }
pub fn freq(k: usize) -> f64 { F_START * 10f64.powf(k as f64 / PER_DEC as f64) }

/// Is `tok` the net `net` or one of its extracted pieces (`net.t3`)?
fn on_net(tok: &str, net: &str) -> bool {
    tok.eq_ignore_ascii_case(net) || (tok.len() > net.len() + 1 && tok[..net.len()].eq_ignore_ascii_case(net) && tok.as_bytes()[net.len()] == b'.')
}

/// Element lines of subckt `sub` in `netlist`: (start, end, indices of the element lines).
fn elements(lines: &[String], sub: &str) -> Result<(usize, usize, Vec<usize>)> {
    let start = lines.iter().position(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1].eq_ignore_ascii_case(sub)
    });
    let Some(start) = start else { bail!("no .subckt {sub} in the netlist") };
    let end = (start..lines.len()).find(|&i| lines[i].trim_start().to_ascii_lowercase().starts_with(".ends"));
    let Some(end) = end else { bail!("subckt {sub}: no .ends") };
    let el = (start + 1..end).filter(|&i| {
        let l = lines[i].trim_start();
        !l.is_empty() && !l.starts_with(['*', '.', '+'])
    }).collect();
    Ok((start, end, el))
}

/// The terminals of an element line: tokens 1.. up to the model or value (an `X` line's last
/// bare token before the `name=value` parameters is its model; R, C, V, I lines have two).
fn terminals(t: &[&str]) -> std::ops::Range<usize> {
    if t[0].starts_with(['X', 'x']) {
        let params = t.iter().position(|x| x.contains('=')).unwrap_or(t.len());
        1..params.saturating_sub(1).max(1)
    } else { 1..3.min(t.len()) }
}

/// Which terminals of a MOS line drive a net: drain and source (the gate is a load).
pub fn mos_drain_source(t: &[&str], pos: usize) -> bool {
    t.len() >= 6 && t[0].starts_with(['X', 'x']) && t[5].to_ascii_lowercase().contains("mos") && (pos == 1 || pos == 3)
}

/// Break `net` of subckt `sub` with probe number `k` (see the module doc), the MOS drains and
/// sources on the net being the driver side.
pub fn break_net(netlist: &str, sub: &str, net: &str, k: usize) -> Result<(String, String)> {
    break_net_by(netlist, sub, net, k, mos_drain_source)
}

/// Break `net` of subckt `sub` with probe number `k`: every terminal on the net (or on one of
/// its extracted pieces) for which `driver(tokens, position)` holds moves to `<net>_o`.
/// Returns the new netlist and the load-side node (the net itself, or in an extracted netlist
/// the piece that the first driver sat on).  Fails if nothing drives the net or nothing else
/// is on it.
pub fn break_net_by(netlist: &str, sub: &str, net: &str, k: usize, driver: impl Fn(&[&str], usize) -> bool) -> Result<(String, String)> {
    let mut lines: Vec<String> = netlist.lines().map(String::from).collect();
    let (_, end, el) = elements(&lines, sub)?;
    let drv = format!("{net}_o");
    let mut load_node: Option<String> = None;
    let mut loads = 0;
    for &i in &el {
        let toks: Vec<&str> = lines[i].split_whitespace().collect();
        let mut t: Vec<String> = toks.iter().map(|x| x.to_string()).collect();
        let mut moved = false;
        for p in terminals(&toks) {
            if !on_net(toks[p], net) { continue; }
            if driver(&toks, p) {
                if load_node.is_none() { load_node = Some(toks[p].to_string()); }
                t[p] = drv.clone();
                moved = true;
            } else { loads += 1; }
        }
        if moved { lines[i] = t.join(" "); }
    }
    let Some(load) = load_node else { bail!("subckt {sub}: nothing drives net `{net}` (no driver terminal on it)") };
    // the subckt's own pin on the net counts as load side too
    let pin = lines.iter().any(|l| { let t: Vec<&str> = l.split_whitespace().collect();
        t.len() > 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1].eq_ignore_ascii_case(sub) && t[2..].iter().any(|x| x.eq_ignore_ascii_case(net)) });
    if loads == 0 && !pin { bail!("subckt {sub}: net `{net}` has nothing on the load side of the break") }
    lines.insert(end, format!("Vinj{k} {load} {drv} dc 0 ac {{vac{k}}}\nIinj{k} 0 {drv} dc 0 ac {{iac{k}}}"));
    Ok((lines.join("\n") + "\n", load))
}

/// Add a kick source `Ikick<k>` (current into `net`, a pulse of `ua` uA for `width_ns` from
/// `at_ns`) inside subckt `sub`; on an extracted netlist it goes into the first gate-side piece.
/// Returns the netlist and the node kicked.
pub fn add_kick(netlist: &str, sub: &str, net: &str, k: usize, ua: f64, at_ns: f64, width_ns: f64) -> Result<(String, String)> {
    add_kick_edges(netlist, sub, net, k, ua, at_ns, width_ns, 1.0)
}

/// `add_kick` with rise and fall times of `edge_ns` (`add_kick`: 1 ns).  A loop that rings
/// near 1 GHz needs edges well below its period: a 1 ns ramp has no content there.
#[allow(clippy::too_many_arguments)]
pub fn add_kick_edges(netlist: &str, sub: &str, net: &str, k: usize, ua: f64, at_ns: f64, width_ns: f64, edge_ns: f64) -> Result<(String, String)> {
    let mut lines: Vec<String> = netlist.lines().map(String::from).collect();
    let (_, end, el) = elements(&lines, sub)?;
    // kick the load side: a terminal on the net that is not a MOS drain or source
    let node = el.iter().find_map(|&i| {
        let t: Vec<&str> = lines[i].split_whitespace().collect();
        terminals(&t).find(|&p| on_net(t[p], net) && !mos_drain_source(&t, p)).map(|p| t[p].to_string())
    });
    let Some(node) = node else { bail!("subckt {sub}: net `{net}` has no load-side terminal to kick") };
    lines.insert(end, format!("Ikick{k} 0 {node} dc 0 pulse(0 {ua}u {at_ns}n {edge_ns}n {edge_ns}n {width_ns}n 1)"));
    Ok((lines.join("\n") + "\n", node))
}

/// `.param` line that defines the probes' AC amplitudes (all off) for probes `0..n`.
pub fn probe_params(n: usize) -> String {
    let mut s = String::from(".param");
    for k in 0..n { s += &format!(" vac{k}=0 iac{k}=0"); }
    s + "\n"
}

/// Control lines that measure loop `k` (load node `load`, instance path `inst`, e.g. `x1`) and
/// print `LOBENCH <label>_db_<i>` and `<label>_ph_<i>` at every frequency point.  `plot` is the
/// number of AC plots run before in the deck (each loop adds two).
pub fn ac_control(inst: &str, net: &str, load: &str, k: usize, label: &str, plot: usize) -> String {
    ac_control_at(&format!("{inst}.{net}_o"), &format!("{inst}.{load}"), &format!("{inst}.vinj{k}"), k, label, plot)
}

/// `ac_control` with the vectors named in full: `drv` the driver-side node (`x1.gup_o`), `load`
/// the load-side node (`x1.gup`; when the broken net is a pin of the subckt, the net it is
/// connected to outside, e.g. `ib1`: ngspice names a pin's node after the outer net) and
/// `vinj` the probe's instance path (`x1.vinj0`; `xc.x1.vinj0` in a nested instance).
pub fn ac_control_at(drv: &str, load: &str, vinj: &str, k: usize, label: &str, plot: usize) -> String {
    let n = n_points();
    let mut c = format!("alterparam vac{k}=1\nalterparam iac{k}=0\nreset\nac dec {PER_DEC} {F_START} {}\n", F_START * 10f64.powi(DECADES as i32));
    c += &format!("let tv = -v({drv})/v({load})\n");
    c += &format!("alterparam vac{k}=0\nalterparam iac{k}=1\nreset\nac dec {PER_DEC} {F_START} {}\n", F_START * 10f64.powi(DECADES as i32));
    c += &format!("let iv = v.{vinj}#branch\nlet ti = -(1+iv)/iv\nlet tl = (ac{v}.tv*ti - 1)/(ac{v}.tv + ti + 2)\n", v = plot + 1);
    c += "let tdb = db(tl)\nlet tph = 180/pi*cph(tl)\n";
    for i in 0..n { c += &format!("let a = tdb[{i}]\nlet b = tph[{i}]\necho LOBENCH {label}_db_{i} $&a\necho LOBENCH {label}_ph_{i} $&b\n"); }
    c += &format!("alterparam iac{k}=0\n");
    c
}

/// Read back the loop gain printed by `ac_control`: (frequency, dB, phase in degrees).
pub fn read_ac(get: impl Fn(&str) -> Option<f64>, label: &str) -> Result<Vec<(f64, f64, f64)>> {
    (0..n_points()).map(|i| match (get(&format!("{label}_db_{i}")), get(&format!("{label}_ph_{i}"))) {
        (Some(d), Some(p)) => Ok((freq(i), d, p)),
        _ => bail!("loop {label}: point {i} missing"),
    }).collect()
}

/// Stability margins of one loop gain.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margins {
    /// |T| at the first frequency [dB].
    pub dc_db: f64,
    /// Lowest frequency where |T| falls through 1 [Hz].
    pub fc_hz: f64,
    /// Worst phase margin over every |T| = 1 crossing [deg].
    pub pm_deg: f64,
    /// Worst gain margin over every crossing of the phase through an odd multiple of 180 deg
    /// [dB]; when the phase never gets there in the sweep, -|T| at the sweep's end (a bound).
    pub gm_db: f64,
    /// The frequency of the worst gain margin [Hz] (the sweep's end when bounded).
    pub f180_hz: f64,
    /// False when `gm_db` is only a bound (the phase never reached 180 deg).
    pub gm_found: bool,
}

fn lerp_log(f0: f64, f1: f64, x: f64) -> f64 { (f0.ln() + (f1.ln() - f0.ln()) * x).exp() }

/// Margins of a loop gain given as (frequency, dB, continuous phase in degrees).  A loop whose
/// gain never reaches 1 (0 dB) regulates nothing: an error, not a pass.  Phase is taken
/// relative to the nearest multiple of 360 of the first point, so a loop that is negative
/// feedback at DC starts near 0 deg; one that starts near 180 deg (positive feedback with gain
/// above 1: it latches) is an error too.
pub fn margins(t: &[(f64, f64, f64)]) -> Result<Margins> {
    if t.len() < 3 { bail!("loop gain: {} points", t.len()); }
    let off = (t[0].2 / 360.0).round() * 360.0;
    let ph: Vec<f64> = t.iter().map(|p| p.2 - off).collect();
    let dc_db = t[0].1;
    if dc_db <= 0.0 { bail!("loop gain {dc_db:.1} dB at {:.0} Hz: the loop does not regulate", t[0].0); }
    if ph[0].abs() > 90.0 { bail!("loop gain phase {:.0} deg at {:.0} Hz: positive feedback at DC (latches)", ph[0], t[0].0); }
    let mut fc = None;
    let mut pm = f64::INFINITY;
    let mut gm = f64::INFINITY;
    let mut f180 = 0.0;
    for i in 1..t.len() {
        let (d0, d1) = (t[i - 1].1, t[i].1);
        if (d0 > 0.0) != (d1 > 0.0) {
            let x = d0 / (d0 - d1);
            let p = ph[i - 1] + (ph[i] - ph[i - 1]) * x;
            if d1 <= 0.0 && fc.is_none() { fc = Some(lerp_log(t[i - 1].0, t[i].0, x)); }
            pm = pm.min(180.0 - p.abs());
        }
        // phase crossing an odd multiple of 180 deg
        let (a, b) = (ph[i - 1], ph[i]);
        let (ka, kb) = (((a - 180.0) / 360.0).floor(), ((b - 180.0) / 360.0).floor());
        if ka != kb {
            let target = 180.0 + 360.0 * ka.max(kb);
            let x = (target - a) / (b - a);
            let g = -(d0 + (d1 - d0) * x);
            if g < gm { gm = g; f180 = lerp_log(t[i - 1].0, t[i].0, x); }
        }
    }
    let Some(fc_hz) = fc else { bail!("loop gain still {:.1} dB at {:.3e} Hz: no crossover in the sweep", t[t.len() - 1].1, t[t.len() - 1].0) };
    let gm_found = gm.is_finite();
    if !gm_found { gm = -t[t.len() - 1].1; f180 = t[t.len() - 1].0; }
    Ok(Margins { dc_db, fc_hz, pm_deg: pm, gm_db: gm, f180_hz: f180, gm_found })
}

/// The ring after a kick.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ring {
    /// Largest deviation from the settled value [V].
    pub peak: f64,
    /// Worst amplitude ratio of successive same-sign extrema (one period apart); 0 when the
    /// response does not swing back through its settled value above the noise floor.
    pub decay_per_cycle: f64,
    /// Period of the ring [s] (0 when no ring).
    pub period_s: f64,
    /// Extrema above the floor.
    pub extrema: usize,
}

/// Decay per cycle of the deviation `e` (volts, sampled every `dt` seconds from the end of the
/// kick; settled value already subtracted).  Extrema below `floor` (absolute) or below 1 % of
/// the largest deviation are noise.  A response whose largest deviation lies in its last
/// quarter is growing: its decay is the ratio of the last quarter's peak to the first
/// quarter's (>= 1).
pub fn ring(e: &[f64], dt: f64, floor: f64) -> Ring {
    let peak = e.iter().fold(0.0f64, |m, x| m.max(x.abs()));
    let n = e.len();
    let fl = floor.max(0.01 * peak);
    let mut ext: Vec<(usize, f64)> = vec![];
    for i in 1..n.saturating_sub(1) {
        let (a, b, c) = (e[i - 1], e[i], e[i + 1]);
        let is_max = b > a && b >= c && b > 0.0;
        let is_min = b < a && b <= c && b < 0.0;
        if (is_max || is_min) && b.abs() > fl { ext.push((i, b)); }
    }
    let mut decay = 0.0f64;
    let mut period = 0.0;
    for w in ext.windows(3) {
        // the sign alternates across a swing through zero; same sign two extrema apart
        if w[0].1.signum() == w[2].1.signum() && w[0].1.signum() != w[1].1.signum() {
            let r = w[2].1.abs() / w[0].1.abs();
            if r > decay { decay = r; period = (w[2].0 - w[0].0) as f64 * dt; }
        }
    }
    if n >= 8 {
        let q = n / 4;
        let first = e[..q].iter().fold(0.0f64, |m, x| m.max(x.abs()));
        let last = e[n - q..].iter().fold(0.0f64, |m, x| m.max(x.abs()));
        if last > fl && last >= peak * 0.999 && first > 0.0 { decay = decay.max(last / first).max(1.0); }
    }
    Ring { peak, decay_per_cycle: decay, period_s: period, extrema: ext.len() }
}

impl Margins {
    /// One line: DC gain, crossover, phase margin, gain margin (">=" when only a bound).
    pub fn describe(&self) -> String {
        format!("T(0) {:5.1} dB  fc {:7.3} MHz  PM {:6.1} deg  GM {}{:5.1} dB at {:7.2} MHz",
            self.dc_db, self.fc_hz / 1e6, self.pm_deg, if self.gm_found { "" } else { ">=" }, self.gm_db, self.f180_hz / 1e6)
    }
}

impl Ring {
    pub fn describe(&self) -> String {
        format!("peak {:7.3} mV  decay per cycle {:.3}  period {:6.1} ns  extrema {}", self.peak * 1e3, self.decay_per_cycle, self.period_s * 1e9, self.extrema)
    }
}

/// The rows `loop_phase_margin` and `loop_gain_margin` per (loop, corner): the worst over every
/// point given for it (states, bias points).  A point with no margins (a loop with no gain, a
/// failed run) gives -inf: a failure, printed with its reason where the point is printed.
/// Bench name `<bench> <loop>`; figures in (corner, loop) order.
pub fn margin_figures<'a>(pts: impl IntoIterator<Item = (&'a str, crate::pdk::corners::Corner, &'a std::result::Result<Margins, String>)>,
        view: crate::spec::View, bench: &str) -> Vec<crate::spec::Figure> {
    let mut worst: std::collections::BTreeMap<(crate::pdk::corners::Corner, &str), (f64, f64)> = Default::default();
    for (label, c, m) in pts {
        let (pm, gm) = m.as_ref().map(|m| (m.pm_deg, m.gm_db)).unwrap_or((f64::NEG_INFINITY, f64::NEG_INFINITY));
        let w = worst.entry((c, label)).or_insert((f64::INFINITY, f64::INFINITY));
        *w = (w.0.min(pm), w.1.min(gm));
    }
    worst.into_iter().flat_map(|((c, label), (pm, gm))| {
        let fig = |row: &str, value: f64| crate::spec::Figure { row: row.into(), bench: format!("{bench} {label}"), corner: c.name(), view, value };
        [fig("loop_phase_margin", pm), fig("loop_gain_margin", gm)]
    }).collect()
}

/// The row `loop_ring_decay` per (loop, corner): the worst decay per cycle over the points given
/// (a failed run: +inf).  Bench name `<bench> <loop>`; figures in (corner, loop) order.
pub fn ring_figures<'a>(pts: impl IntoIterator<Item = (&'a str, crate::pdk::corners::Corner, &'a std::result::Result<Ring, String>)>,
        view: crate::spec::View, bench: &str) -> Vec<crate::spec::Figure> {
    let mut worst: std::collections::BTreeMap<(crate::pdk::corners::Corner, &str), f64> = Default::default();
    for (label, c, r) in pts {
        let d = r.as_ref().map(|r| r.decay_per_cycle).unwrap_or(f64::INFINITY);
        let w = worst.entry((c, label)).or_insert(0.0);
        *w = w.max(d);
    }
    worst.into_iter().map(|((c, label), d)| crate::spec::Figure { row: "loop_ring_decay".into(), bench: format!("{bench} {label}"), corner: c.name(), view, value: d }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    fn damped(zeta: f64, f: f64, dt: f64, n: usize, a: f64) -> Vec<f64> {
        let w = 2.0 * std::f64::consts::PI * f;
        (0..n).map(|i| { let t = i as f64 * dt; a * (-zeta * w * t).exp() * (w * (1.0 - zeta * zeta).sqrt() * t).cos() }).collect()
    }
    #[test]
    fn ring_decay_of_a_damped_cosine() {
        for zeta in [0.05, 0.2, 0.4] {
            let r = ring(&damped(zeta, 5e6, 1e-9, 4000, 1e-3), 1e-9, 1e-7);
            let want = (-2.0 * std::f64::consts::PI * zeta / (1.0 - zeta * zeta).sqrt()).exp();
            assert!((r.decay_per_cycle - want).abs() < 0.02 * want.max(0.05), "zeta {zeta}: {} vs {want}", r.decay_per_cycle);
            assert!((r.period_s * 5e6 * (1.0 - zeta * zeta).sqrt() - 1.0).abs() < 0.02, "{}", r.period_s);
        }
        // growing: the ratio is above 1, swapped sign of zeta must not pass
        let g = ring(&damped(-0.02, 5e6, 1e-9, 4000, 1e-3), 1e-9, 1e-7);
        assert!(g.decay_per_cycle > 1.0, "{g:?}");
        // overdamped: no ring
        let o: Vec<f64> = (0..1000).map(|i| 1e-3 * (-(i as f64) / 100.0).exp()).collect();
        assert_eq!(ring(&o, 1e-9, 1e-7).decay_per_cycle, 0.0);
    }
    /// Three real poles: the margins found match the analytic ones.
    #[test]
    fn margins_of_an_analytic_loop() {
        // T = A / ((1 + s/p1)(1 + s/p2)(1 + s/p3))
        let (a, p1, p2, p3) = (1000.0, 1e4, 2e6, 5e6);
        let t: Vec<(f64, f64, f64)> = (0..n_points()).map(|k| {
            let f = freq(k);
            let mag = a / ((1.0 + (f / p1).powi(2)).sqrt() * (1.0 + (f / p2).powi(2)).sqrt() * (1.0 + (f / p3).powi(2)).sqrt());
            let ph = -((f / p1).atan() + (f / p2).atan() + (f / p3).atan()).to_degrees();
            (f, 20.0 * mag.log10(), ph)
        }).collect();
        let m = margins(&t).unwrap();
        // exact by bisection
        let magf = |f: f64| a / ((1.0 + (f / p1).powi(2)).sqrt() * (1.0 + (f / p2).powi(2)).sqrt() * (1.0 + (f / p3).powi(2)).sqrt());
        let phf = |f: f64| -((f / p1).atan() + (f / p2).atan() + (f / p3).atan()).to_degrees();
        let bis = |g: &dyn Fn(f64) -> f64| { let (mut lo, mut hi) = (1e3f64, 1e10f64); for _ in 0..200 { let m = (lo * hi).sqrt(); if g(m) > 0.0 { lo = m } else { hi = m } } lo };
        let fc = bis(&|f| magf(f) - 1.0);
        let f180 = bis(&|f| phf(f) + 180.0);
        assert!((m.fc_hz / fc - 1.0).abs() < 0.01, "{} {fc}", m.fc_hz);
        assert!((m.pm_deg - (180.0 + phf(fc))).abs() < 1.0, "{} {}", m.pm_deg, 180.0 + phf(fc));
        assert!((m.gm_db + 20.0 * magf(f180).log10()).abs() < 0.3, "{} {}", m.gm_db, -20.0 * magf(f180).log10());
        assert!(m.gm_found);
        // unstable: 10x the gain gives a negative phase margin and gain margin
        let u: Vec<_> = t.iter().map(|&(f, d, p)| (f, d + 20.0, p)).collect();
        let mu = margins(&u).unwrap();
        assert!(mu.pm_deg < 0.0 && mu.gm_db < 0.0, "{mu:?}");
        // no gain: not a pass
        let z: Vec<_> = t.iter().map(|&(f, d, p)| (f, d - 80.0, p)).collect();
        assert!(margins(&z).is_err());
        // positive feedback at DC (phase 180): an error, never a margin
        for sh in [180.0, -180.0, 540.0] {
            let pf: Vec<_> = t.iter().map(|&(f, d, p)| (f, d, p + sh)).collect();
            assert!(margins(&pf).is_err());
        }
    }
    #[test]
    fn break_moves_drivers_only() {
        let n = ".subckt c a b\nXd1 g x vss vss sg13_lv_nmos w=1u l=1u\nXd2 vdd y g vdd sg13_lv_pmos w=1u l=1u\nXl1 d g s vss sg13_lv_nmos w=1u l=1u\n.ends c\n";
        let (b, load) = break_net(n, "c", "g", 0).unwrap();
        assert_eq!(load, "g");
        assert!(b.contains("Xd1 g_o x vss vss") && b.contains("Xd2 vdd y g_o vdd") && b.contains("Xl1 d g s vss"), "{b}");
        assert!(b.contains("Vinj0 g g_o dc 0 ac {vac0}") && b.contains("Iinj0 0 g_o"));
        // extracted pieces
        let e = ".subckt c a b\nX0 g.t1 x vss vss sg13_lv_nmos w=1u l=1u\nX1 d g.t4 s vss sg13_lv_nmos w=1u l=1u\nR0 g.t1 g.t4 3.2\n.ends\n";
        let (b, load) = break_net(e, "c", "g", 2).unwrap();
        assert_eq!(load, "g.t1");
        assert!(b.contains("X0 g_o x vss") && b.contains("R0 g.t1 g.t4") && b.contains("Vinj2 g.t1 g_o"), "{b}");
        // a net with no driver, or no load, is an error
        assert!(break_net(n, "c", "x", 0).is_err());
        assert!(break_net(n, "c", "vdd", 0).is_err() || break_net(n, "c", "y", 0).is_err());
        assert!(break_net(n, "nosub", "g", 0).is_err());
        // g.t10 is a piece of g, gx is not
        assert!(on_net("g.t10", "g") && !on_net("gx", "g") && !on_net("g_o", "g"));
    }
    /// The full-path and edge-time forms give the original text for the original arguments.
    #[test]
    fn generalised_forms_match() {
        assert_eq!(ac_control("x1", "gup", "gup", 2, "l", 4), ac_control_at("x1.gup_o", "x1.gup", "x1.vinj2", 2, "l", 4));
        let c = ac_control_at("xc.x1.ibias_o", "ib1", "xc.x1.vinj0", 0, "b", 0);
        assert!(c.contains("let tv = -v(xc.x1.ibias_o)/v(ib1)") && c.contains("let iv = v.xc.x1.vinj0#branch"));
        let n = ".subckt c a b\nXl1 d g s vss sg13_lv_nmos w=1u l=1u\n.ends c\n";
        let (k, node) = add_kick(n, "c", "g", 1, 0.2, 200.0, 20.0).unwrap();
        assert_eq!(node, "g");
        assert!(k.contains("Ikick1 0 g dc 0 pulse(0 0.2u 200n 1n 1n 20n 1)"), "{k}");
        assert_eq!(add_kick_edges(n, "c", "g", 1, 0.2, 200.0, 20.0, 1.0).unwrap().0, k);
        assert!(add_kick_edges(n, "c", "g", 1, 10.0, 3.0, 0.02, 0.01).unwrap().0.contains("pulse(0 10u 3n 0.01n 0.01n 0.02n 1)"));
    }
}
