//! Shared pieces of the PLL benches: the loop's numbers, the behavioural VCO + /N model,
//! the transistor pump's I-V table and the transistor PFD's reset pulse.
use crate::cells::cp::{self, ChargePump};
use crate::cells::pfd::{self, Pfd};
use crate::pdk::corners::Corner;
use crate::sim::{self, Deck, RunResult};
use anyhow::{anyhow, bail, Context, Result};
use std::path::PathBuf;

/// The loop of docs/hand-analysis.md ("Loop filter design"): design point of the 20 GHz band.
///
/// `kvco` is the VCO that was built (`Vco::default()`, cells/vco), measured: 20 GHz sits in band 10
/// at vtune 0.454 V, where the local slope of the schematic tuning curve at typ is 1.181 GHz/V
/// (tests/cases/vco_tuning_curves.csv, written by `lobench study vco-curves`; the
/// unit test `loop_kvco_matches_the_measured_vco` holds this value against that table).  The loop
/// was first designed for 366 MHz/V (a 6-bit bank that was not built).
#[derive(Clone, Copy, Debug)]
pub struct Loop {
    pub fref: f64,
    /// Divide ratio (16 x M).
    pub n: f64,
    /// KVCO at the design point [Hz/V].
    pub kvco: f64,
    /// Tune voltage at which the VCO sits on N x fref when locked [V] (mid window).
    pub v_lock: f64,
}

/// Measured KVCO of `Vco::default()` at the 20 GHz design point (band 10, vtune 0.454 V, typ) [Hz/V].
pub const KVCO_DESIGN: f64 = 1.181e9;

impl Default for Loop {
    fn default() -> Self { Loop { fref: 1.5625e6, n: 12800.0, kvco: KVCO_DESIGN, v_lock: 0.6 } }
}

impl Loop {
    pub fn f_target(&self) -> f64 { self.n * self.fref }
    pub fn tref(&self) -> f64 { 1.0 / self.fref }
}

/// The Verilog-A source of the behavioural VCO + /N.
pub const VA: &str = include_str!("vcodiv.va");

/// Compile the VCO model once into build/pll_va/ and return the absolute .osdi path.
pub fn osdi() -> Result<PathBuf> {
    let dir = sim::build_root().join("pll_va");
    std::fs::create_dir_all(&dir)?;
    let dir = dir.canonicalize()?;
    let va = dir.join("vcodiv.va");
    let out = dir.join("vcodiv.osdi");
    let same = std::fs::read_to_string(&va).map(|t| t == VA).unwrap_or(false);
    if same && out.exists() { return Ok(out); }
    // Another thread/process may compile at the same time: compile to a private name, then rename.
    let tag = format!("{}_{:?}", std::process::id(), std::thread::current().id()).replace(|c: char| !c.is_alphanumeric(), "");
    let va_t = dir.join(format!("vcodiv_{tag}.va"));
    std::fs::write(&va_t, VA)?;
    let o = crate::sim::openvaf(&va_t, &dir).output().context("run openvaf")?;
    if !o.status.success() { bail!("openvaf failed: {}", String::from_utf8_lossy(&o.stderr)); }
    std::fs::rename(dir.join(format!("vcodiv_{tag}.osdi")), &out)?;
    std::fs::rename(&va_t, &va)?;
    Ok(out)
}

/// `.model` card of the VCO + /N (OSDI parameters are model parameters).
pub fn vco_model(name: &str, l: &Loop, f0: f64, vdd: f64) -> String {
    format!(".model {name} pll_vcodiv f0={f0:e} kvco={:e} v0={} n={} fref={:e} vdd={vdd} ph0=0 sharp=200\n",
        l.kvco, l.v_lock, l.n, l.fref)
}

/// Transistor pump currents against the output voltage at one corner [V, A]:
/// `iup` with UP alone on (into the output), `idn` with DN alone on (out of the output,
/// positive), `ioff` with both off (into the output).
#[derive(Clone, Debug)]
pub struct PumpTable { pub corner: Corner, pub v: Vec<f64>, pub iup: Vec<f64>, pub idn: Vec<f64>, pub ioff: Vec<f64> }

pub const TABLE_STEP: f64 = 0.02;

/// DC sweeps of the pump's held output from 0 to the supply (so the table shows the
/// current collapsing at the rails, which bounds the behavioural loop's tune voltage).
pub fn pump_table_deck(p: &ChargePump, corner: Corner, bench: &str, case: &str) -> Deck {
    pump_table_deck_net(&p.subckt("cp"), p.inom_ua, corner, bench, case)
}

/// As `pump_table_deck` for any pump netlist with the pump's pins (subckt `cp`): the
/// schematic, or the Magic extraction of the pump layout (issue 3 item 5: the behavioural
/// loop fed the extracted pump currents).
pub fn pump_table_deck_net(net: &str, inom_ua: f64, corner: Corner, bench: &str, case: &str) -> Deck {
    let vdd = cp::supply(corner);
    let n = (vdd / TABLE_STEP).floor() as usize;
    let vmax = n as f64 * TABLE_STEP;
    let mut c = String::new();
    // (upb, up, dn, dnb) per state: UP on, DN on, both off.
    for (tag, upb, up, dn, dnb, sign) in [("iup", 0.0, vdd, 0.0, vdd, 1.0), ("idn", vdd, 0.0, vdd, 0.0, -1.0), ("ioff", vdd, 0.0, 0.0, vdd, 1.0)] {
        c += &format!("alter Vupb dc={upb}\nalter Vup dc={up}\nalter Vdn dc={dn}\nalter Vdnb dc={dnb}\ndc Vo 0 {vmax:.4} {TABLE_STEP}\nlet t_{tag} = {sign}*i(Vo)\n");
        for k in 0..=n { c += &format!("let a_ = t_{tag}[{k}]\necho LOBENCH {tag}_{k} $&a_\n"); }
    }
    let text = format!("* pll pump table {case}: transistor pump, held output swept 0..vdd\n{}{}\n.control\n{c}.endc\n.end\n",
        corner.spice_header(false), cp::mismatch_body(net, inom_ua));
    Deck::new(bench, case, corner, text)
}

impl PumpTable {
    pub fn from_run(r: &RunResult) -> Result<PumpTable> {
        let mut t = PumpTable { corner: r.corner, v: vec![], iup: vec![], idn: vec![], ioff: vec![] };
        for k in 0.. {
            match (r.get(&format!("iup_{k}")), r.get(&format!("idn_{k}")), r.get(&format!("ioff_{k}"))) {
                (Some(a), Some(b), Some(c)) => { t.v.push(k as f64 * TABLE_STEP); t.iup.push(a); t.idn.push(b); t.ioff.push(c); }
                _ => break,
            }
        }
        if t.v.len() < 20 { bail!("pump table {}: {} points ({:?})", r.case, t.v.len(), r.outcome); }
        Ok(t)
    }
    /// Linear interpolation of a column at v.
    pub fn at(&self, col: &[f64], v: f64) -> f64 {
        let x = ((v / TABLE_STEP).max(0.0)).min((self.v.len() - 1) as f64);
        let k = (x.floor() as usize).min(self.v.len() - 2);
        let f = x - k as f64;
        col[k] * (1.0 - f) + col[k + 1] * f
    }
    /// `pwl(v(node), v0, i0, ...)` of one column, for a B-source.
    pub fn pwl(&self, node: &str, col: &[f64]) -> String {
        let pts: Vec<String> = self.v.iter().zip(col).map(|(v, i)| format!("{v:.3},{i:.6e}")).collect();
        format!("pwl(v({node}),{})", pts.join(","))
    }
    /// The bench pump as a B-source into `out`, weighted by the PFD's UP/DN outputs
    /// (0..vdd): I = Ioff + u (Iup - Ioff) - d (Idn + Ioff).
    pub fn bsource(&self, name: &str, out: &str, up: &str, dn: &str, vdd: f64) -> String {
        format!("{name} 0 {out} i = {off} + v({up})/{vdd}*({iu} - {off}) - v({dn})/{vdd}*({id} + {off})\n",
            off = self.pwl(out, &self.ioff), iu = self.pwl(out, &self.iup), id = self.pwl(out, &self.idn))
    }
}

/// Run the pump table at each corner.
pub fn pump_tables(p: &ChargePump, corners: &[Corner], bench: &str) -> Result<Vec<PumpTable>> {
    pump_tables_net(&p.subckt("cp"), p.inom_ua, corners, bench)
}

/// Pump tables of any pump netlist (subckt `cp`) at each corner.
pub fn pump_tables_net(net: &str, inom_ua: f64, corners: &[Corner], bench: &str) -> Result<Vec<PumpTable>> {
    let decks: Vec<Deck> = corners.iter().map(|c| pump_table_deck_net(net, inom_ua, *c, bench, &c.name())).collect();
    sim::run_all(&decks).iter().map(PumpTable::from_run).collect()
}

/// Reset pulse of the transistor PFD (with the transistor pump) at zero phase error
/// [s] (dn, up), from cells/pfd's own dead-zone deck at d = 0.
pub fn pfd_reset(corners: &[Corner], bench: &str) -> Result<Vec<(f64, f64)>> {
    let (pf, p) = (Pfd::default(), ChargePump::default());
    let decks: Vec<Deck> = corners.iter()
        .map(|c| pfd::deadzone_deck(&pf.subckt("pfd"), &p.subckt("cp"), p.inom_ua, *c, 0.0, bench, &c.name())).collect();
    sim::run_all(&decks).iter().map(|r| {
        let g = |n: &str| r.get(n).ok_or_else(|| anyhow!("pfd reset {}: no {n} ({:?})", r.case, r.outcome));
        Ok((g("wdn")?, g("wup")?))
    }).collect()
}

/// Read an ngspice `wrdata` file: columns (t, y1, t, y2, ...) -> (t, [y1, y2, ...]).
pub fn read_wrdata(path: &std::path::Path) -> Result<(Vec<f64>, Vec<Vec<f64>>)> {
    let s = std::fs::read_to_string(path).with_context(|| format!("read {}", path.display()))?;
    let mut t = vec![];
    let mut ys: Vec<Vec<f64>> = vec![];
    for l in s.lines() {
        let x: Vec<f64> = l.split_whitespace().filter_map(|w| w.parse().ok()).collect();
        if x.len() < 2 { continue; }
        if ys.is_empty() { ys = vec![vec![]; x.len() / 2]; }
        if x.len() / 2 != ys.len() { continue; }
        t.push(x[0]);
        for (k, y) in ys.iter_mut().enumerate() { y.push(x[2 * k + 1]); }
    }
    if t.len() < 10 { bail!("{}: only {} rows", path.display(), t.len()); }
    Ok((t, ys))
}

/// Node names of a subckt's instance lines except `skip` (for `.ic` of every filter node).
pub fn subckt_nodes(sub: &str, skip: &[&str]) -> Vec<String> {
    let mut v: Vec<String> = vec![];
    for l in sub.lines().filter(|l| l.starts_with('X')) {
        let w: Vec<&str> = l.split_whitespace().collect();
        // X name n1 n2 [n3] model ...: nodes are the tokens before the first model token
        for tok in &w[1..] {
            if tok.contains('=') || tok.starts_with("rppd") || tok.starts_with("cap_cmim") { break; }
            if !skip.contains(tok) && !v.iter().any(|x| x == tok) { v.push(tok.to_string()); }
        }
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn table_interpolates_and_nodes_parse() {
        let t = PumpTable { corner: Corner::TYP, v: vec![0.0, 0.02, 0.04], iup: vec![1.0, 3.0, 5.0], idn: vec![0.0; 3], ioff: vec![0.0; 3] };
        assert!((t.at(&t.iup, 0.01) - 2.0).abs() < 1e-12);
        assert_eq!(t.at(&t.iup, 9.0), 5.0);
        let s = "Xr1_0 cp r1_1 vss rppd w=0.5u l=1u b=0 m=1\nXc1_0 x1 vss cap_cmim w=3u l=3u\n";
        assert_eq!(subckt_nodes(s, &["vss", "cp"]), vec!["r1_1", "x1"]);
    }
}
