//! CML-to-CMOS interface and the programmable 11-bit counter (sg13g2_stdcell, 1.2 V).
//!
//! Why this architecture: at the slow corner only a lone sg13g2_dfrbp_1
//! T flip-flop keeps up with the counter input (27.5 GHz / 16 = 1.72 GHz;
//! stdcell_speed measures ~1.9 GHz at ss/85 C/1.08 V); even a 2-bit
//! synchronous counter does not (toolchain-facts: 1.58 GHz).  So exactly one
//! flop runs at the full rate and nothing else sits in a full-rate loop:
//!
//! - `b0`: T flip-flop on the input clock, through a latch clock gate
//!   (sg13g2_lgcp_1); `X = Q0` is the half-rate clock of everything else.
//! - `u1..u10`: a ripple up-counter on X whose logical bits are
//!   `L_i = Q_i xor p_i`: clearing every flop loads the program P, and each
//!   flop is clocked by `xnor(Q_i, p_i)` (the fall of the logical bit below).
//!   Up-counting ripple clears low bits before it sets a high one, so the
//!   all-ones decode `TC` never glitches; it rises once, one X period wide.
//! - `s1`: samples TC on X (one X period for ripple + decode) and clears the
//!   ripple counter for one X period: the restart edge is set by X, not by
//!   gate delays, so the ratio is the same at every corner.  `s1.Q` in the
//!   decode keeps the pulse one X period long.  `s1.Q` (buffered) is the
//!   divider output (one pulse per M inputs).
//! - odd M: `s2` (s1 one X period later) & odd requests a swallow; two
//!   flops on the input clock (f1, f2) turn it into a gate-low window exactly
//!   one input period long, aligned to input edges, and the clock gate
//!   suppresses exactly one edge of b0: one X period lasts 3 input cycles.
//!   (A first version toggled an XOR between Q0 and Q0_N from the X domain;
//!   at ss the toggle came 110 ps after the next input edge, which lengthened
//!   instead of shortened the period: ratio M+2 at ss, M at ff.  The clock
//!   gate makes the swallow independent of delays.)
//!
//! Ratio: N X periods per output cycle with N = 1025 - P, M = 2N + odd.
//! M = 750..1100 and 747..1097 give N = 373..550, P = 475..652.

use super::cml::CmlStage;
use crate::pdk::corners::Corner;
use crate::sim::{run_all, Deck, RunResult};
use anyhow::{bail, Result};

/// Program for ratio M: (P bits, odd).
pub fn program(m: u32) -> Result<(u32, bool)> {
    let odd = m % 2 == 1;
    let n = (m - odd as u32) / 2;
    if !(3..=1025).contains(&n) { bail!("ratio {m} out of range (M = 5..2049)"); }
    Ok((1025 - n, odd))
}

/// CML-to-CMOS interface parameters (1.2 V domain).
#[derive(Clone, Debug)]
pub struct Interface {
    /// Coupling capacitor side [um] (cap_cmim, ~1.5 fF/um2): blocks the
    /// 2.5 V CML common mode; 8 um gives ~100 fF, >> the inverter's gate.
    pub cc_um: f64,
    /// Self-bias feedback resistor [kohm] (rhigh): holds the inverter at its
    /// own trip point at every corner; with Cc the high-pass corner is well
    /// below the 1.17 GHz minimum input.
    pub rfb_k: f64,
    /// Self-biased inverter widths [um] (L = 0.13 um).
    pub wn_um: f64,
    pub wp_um: f64,
}

impl Default for Interface {
    fn default() -> Self { Interface { cc_um: 8.0, rfb_k: 20.0, wn_um: 2.0, wp_um: 4.0 } }
}

impl Interface {
    /// `.subckt cml2cmos ip in vdd vss out`: both CML phases see the same load;
    /// `ip` is squared by a self-biased inverter then a stdcell inverter.
    pub fn subckt(&self) -> String {
        let mut s = String::from("* CML-to-CMOS: AC coupling + self-biased inverter + stdcell inverter\n.subckt cml2cmos ip in vdd vss out\n");
        for (side, inp) in [("a", "ip"), ("b", "in")] {
            s += &format!("Xcc{side} {inp} g{side} cap_cmim w={c}u l={c}u\n", c = self.cc_um);
            // rhigh ~1360 ohm/sq: w 0.5 um, l for rfb
            s += &format!("Xrf{side} g{side} y{side} vss rhigh w=0.5u l={l:.2}u b=0 m=1\n", l = self.rfb_k * 1e3 / 1360.0 * 0.5);
            s += &format!("Xmn{side} y{side} g{side} vss vss sg13_lv_nmos w={}u l=0.13u ng=1 m=1\n", self.wn_um);
            s += &format!("Xmp{side} y{side} g{side} vdd vdd sg13_lv_pmos w={}u l=0.13u ng=2 m=1\n", self.wp_um);
        }
        s += "Xia outb ya vdd vss sg13g2_inv_2\nXib dum yb vdd vss sg13g2_inv_2\nXo out outb vdd vss sg13g2_inv_2\n";
        s += ".ends cml2cmos\n";
        s
    }
}

/// The counter subcircuit: `.subckt div_counter cin rst_n odd p1 .. p10 out vdd vss`.
pub fn counter_subckt() -> String {
    let mut s = String::from("* programmable counter: T flip-flop + phase switch + XOR-programmed ripple counter + retimed reload\n");
    s += ".subckt div_counter cin rst_n odd p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 out vdd vss\n";
    // full-rate part: clock gate + T flip-flop; X = Q0
    s += "Xg gclk cin gate vdd vss sg13g2_lgcp_1\n";
    s += "Xb0 x q0n gclk q0n vdd vdd vss sg13g2_dfrbp_1\n";
    // ripple: u1 on X, u(i+1) on xn_i = xnor(Q_i, p_i) = not(logical bit i)
    for i in 1..=10 {
        let clk = if i == 1 { "x".to_string() } else { format!("xn{}", i - 1) };
        s += &format!("Xu{i} q{i} qn{i} {clk} qn{i} rstb vdd vss sg13g2_dfrbp_1\n");
        s += &format!("Xxn{i} xn{i} q{i} p{i} vdd vss sg13g2_xnor2_1\n");
    }
    // all-ones decode of the logical bits.  Only L1 changes on the step into
    // all-ones (1022 -> 1023): bits 2..10 were set one X period earlier, so
    // their decode (hA, hB, hC) is ready and only q1 -> xor -> and4 is timing-
    // critical (a nor4 in that path missed s1's setup at ss by ~100 ps).
    // s1.Q in hC keeps s1 high for exactly one X period whatever the
    // reset-to-decode delay.
    s += "Xl1 l1 q1 p1 vdd vss sg13g2_xor2_1\n";
    s += "Xta ha xn2 xn3 xn4 xn5 vdd vss sg13g2_nor4_1\nXtb hb xn6 xn7 xn8 xn9 vdd vss sg13g2_nor4_1\nXtc hc xn10 s1q vdd vss sg13g2_nor2_1\n";
    s += "Xt4 tc11 l1 ha hb hc vdd vss sg13g2_and4_1\n";
    s += "Xs1 s1q s1n x tc11 rst_n vdd vss sg13g2_dfrbp_1\n";
    s += "Xr rstb s1n rst_n vdd vss sg13g2_and2_1\n";
    // phase switch for odd M
    // odd M: swallow one input edge per output cycle
    s += "Xs2 s2q s2n x s1q rst_n vdd vss sg13g2_dfrbp_1\n";
    s += "Xsa sreq s2q odd vdd vss sg13g2_and2_1\n";
    s += "Xf1 f1q f1n cin sreq rst_n vdd vss sg13g2_dfrbp_1\nXf2 f2q f2n cin f1q rst_n vdd vss sg13g2_dfrbp_1\n";
    s += "Xgn gate f1q f2n vdd vss sg13g2_nand2_1\n";
    // output: s1.Q through a buffer.  (A retimer on the input clock was tried
    // and dropped: s1.Q arrives 0.6-1.4 input cycles after its edge across
    // corners, so some corner and band point always samples near an edge.)
    s += "Xob out s1q vdd vss sg13g2_buf_2\n";
    s += ".ends div_counter\n";
    s
}

/// Input cycles simulated after the last expected output edge (reset release and the reload's
/// latency; 12 until issue 5, 5 since: the decks' CPU time is linear in it).
const SLACK_CYCLES: f64 = 5.0;

/// Counter bench: ideal CML-like differential drive -> interface -> counter.
#[derive(Clone, Debug)]
pub struct CounterBench {
    /// CML output swing driving the interface, single-ended peak-peak [mV]
    /// (the last CML stage's design swing).
    pub swing_mv: f64,
    /// Edge time of the CML-like drive [ps].
    pub edge_ps: f64,
    pub max_step_ps: f64,
    /// Output periods measured after the first output pulse.
    pub periods: usize,
    /// Planted fault for the checker test: the odd pin tied low (the swallow
    /// never happens; odd M then divides by M-1).
    pub fault_no_switch: bool,
    /// Planted fault for the carry-window checker: ripple flop u5 holds (D = Q instead of Q_N).
    pub fault_hold_u5: bool,
}

impl Default for CounterBench {
    fn default() -> Self {
        CounterBench { swing_mv: CmlStage::default().swing_mv, edge_ps: 50.0, max_step_ps: 5.0, periods: 2, fault_no_switch: false, fault_hold_u5: false }
    }
}

/// Rising edges of `sig` through `thr` (fraction of vd_): count `ne`, first
/// and last times, min/max interval.
fn edge_stats(sig: &str) -> String {
    String::from(r#"let s_ = SIG
let tt_ = time
let n_ = length(s_)
let nedg = 0
let tf_ = 0
let tl_ = 0
let t2_ = 0
let dmin = 1
let dmax = 0
let k_ = 1
while k_ < n_
  if s_[k_-1] < 0.5*vd_
    if s_[k_] >= 0.5*vd_
      let tc_ = tt_[k_-1] + (0.5*vd_ - s_[k_-1])*(tt_[k_]-tt_[k_-1])/(s_[k_]-s_[k_-1])
      if nedg > 0
        let d_ = tc_ - tl_
        if d_ < dmin
          let dmin = d_
        end
        if d_ > dmax
          let dmax = d_
        end
      else
        let tf_ = tc_
      end
      let tl_ = tc_
      if nedg = 2
        let t2_ = tc_
      end
      let nedg = nedg + 1
    end
  end
  let k_ = k_ + 1
end
"#).replace("SIG", sig)
}

impl CounterBench {
    pub fn deck(&self, corner: &Corner, f_ghz: f64, m: u32) -> Result<Deck> {
        let (p, odd) = program(m)?;
        let per = 1e-9 / f_ghz;
        let trst = 3e-9;
        // first output after reset: about M input cycles; then `periods` more
        let tstop = trst + (m as f64 * (self.periods as f64 + 1.0) + SLACK_CYCLES) * per;
        let e = self.edge_ps * 1e-12;
        let a = self.swing_mv * 1e-3 / 2.0;
        let bits: String = (1..=10).map(|i| if (p >> (i - 1)) & 1 == 1 { " vdd" } else { " 0" }).collect();
        let odd_pin = if odd && !self.fault_no_switch { "vdd" } else { "0" };
        let text = format!(r#"* divider_counter: CML-to-CMOS + programmable counter, M={m} (P={p}, odd={odd}), {f_ghz:.4} GHz input{fault}
{hdr}.include sg13g2_stdcell.spice
.param vdd={{1.2*vscale}}
{ifc}{cnt}Vdd vdd 0 {{vdd}}
* CML-like drive: common mode of the last CML stage's output (about 1.57 V at 2.5 V), +-swing/2
Vcm cm 0 1.57
Vip ip cm pulse({na:e} {a:e} {d0:e} {e:e} {e:e} {hw:e} {per:e})
Vin in cm pulse({a:e} {na:e} {d0:e} {e:e} {e:e} {hw:e} {per:e})
Vrst rst_n 0 pwl(0 0 {trst:e} 0 {trst2:e} {{vdd}})
Xif ip in vdd 0 cin cml2cmos
Xc cin rst_n {odd_pin}{bits} out vdd 0 div_counter
.control
tran 5p {tstop:e} 0 {step:e}
let vd_ = v(vdd)[0]
{es}let fin = {fin:e}
let pmin = dmin*fin
let pmax = dmax*fin
let nedge = nedg
echo LOBENCH out_edges $&nedge
echo LOBENCH period_min $&pmin
echo LOBENCH period_max $&pmax
let pmean = 0
if nedg > 2
  let pmean = (t2_ - tf_)/2*fin
else
  if nedg > 1
    let pmean = (tl_ - tf_)*fin
  end
end
echo LOBENCH period_mean $&pmean
.endc
.end
"#,
            fault = if self.fault_no_switch { " [PLANTED FAULT: swallow disabled]" } else { "" },
            hdr = corner.spice_header(false), ifc = Interface::default().subckt(), cnt = counter_subckt(),
            na = -a, d0 = per / 2.0, hw = per / 2.0 - e, trst2 = trst + 50e-12,
            step = self.max_step_ps * 1e-12, es = edge_stats("v(out)"), fin = f_ghz * 1e9);
        let tag = if self.fault_no_switch { "_fault" } else { "" };
        let d = Deck::new("divider_counter", &format!("{}_{f_ghz:.4}GHz_M{m}{tag}", corner.name()), *corner, text);
        Ok(d)
    }
}

impl CounterBench {
    /// Carry window: the counter programmed for ratio `m` at `f_ghz`, reset, then `xcounts`
    /// half-rate (X) periods of input, then the input stops and the ripple settles (4 ns).  The deck
    /// reports the X rising edges seen while the ripple counter is out of reset (`nx`) and every
    /// ripple flop's final Q (`q1`..`q10`): the logical count `Q xor P` must be `P + nx`.  Runs the
    /// first `xcounts` carries of the program at the full input rate in ~20 ns instead of the
    /// 0.9-1.9 us of a whole output period.
    pub fn window_deck(&self, corner: &Corner, f_ghz: f64, m: u32, xcounts: usize) -> Result<Deck> {
        let (p, odd) = program(m)?;
        let per = 1e-9 / f_ghz;
        let trst = 3e-9;
        let ncyc = (trst / per).ceil() as usize + 2 * xcounts + 1;
        let tin = ncyc as f64 * per;
        let tstop = tin + 4e-9;
        let e = self.edge_ps * 1e-12;
        let a = self.swing_mv * 1e-3 / 2.0;
        // the CML-like drive for ncyc cycles (as the pulse source of `deck`), then held
        let mut pw_p = format!("0 {:e}", -a);
        for k in 0..ncyc {
            let t0 = per / 2.0 + k as f64 * per;
            pw_p += &format!(" {:e} {:e} {:e} {a:e} {:e} {a:e} {:e} {:e}", t0, -a, t0 + e, t0 + per / 2.0, t0 + per / 2.0 + e, -a);
        }
        let pw_n: String = pw_p.split(' ').enumerate().map(|(i, t)| if i % 2 == 1 { format!("{:e}", -t.parse::<f64>().unwrap()) } else { t.to_string() }).collect::<Vec<_>>().join(" ");
        let bits: String = (1..=10).map(|i| if (p >> (i - 1)) & 1 == 1 { " vdd" } else { " 0" }).collect();
        let odd_pin = if odd && !self.fault_no_switch { "vdd" } else { "0" };
        let mut cnt = counter_subckt();
        if self.fault_hold_u5 {
            let good = "Xu5 q5 qn5 xn4 qn5 ";
            if !cnt.contains(good) { bail!("fault_hold_u5: no '{good}'"); }
            cnt = cnt.replace(good, "Xu5 q5 qn5 xn4 q5 ");
        }
        let qs: String = (1..=10).map(|i| format!("let q{i}f = v(xc.q{i})[n_-1]\necho LOBENCH q{i} $&q{i}f\n")).collect();
        let text = format!(r#"* divider_counter carry window: M={m} (P={p}, odd={odd}), {f_ghz:.4} GHz input, {xcounts} X periods{fault}
{hdr}.include sg13g2_stdcell.spice
.param vdd={{1.2*vscale}}
{ifc}{cnt}Vdd vdd 0 {{vdd}}
Vcm cm 0 1.57
Vip ip cm pwl({pw_p})
Vin in cm pwl({pw_n})
Vrst rst_n 0 pwl(0 0 {trst:e} 0 {trst2:e} {{vdd}})
Xif ip in vdd 0 cin cml2cmos
Xc cin rst_n {odd_pin}{bits} out vdd 0 div_counter
.control
tran 5p {tstop:e} 0 {step:e}
let vd_ = v(vdd)[0]
let x_ = v(xc.x)
let r_ = v(xc.rstb)
let n_ = length(x_)
let nx = 0
let k_ = 1
while k_ < n_
  if x_[k_-1] < 0.5*vd_
    if x_[k_] >= 0.5*vd_
      if r_[k_] > 0.5*vd_
        let nx = nx + 1
      end
    end
  end
  let k_ = k_ + 1
end
echo LOBENCH nx $&nx
{qs}let vdf = vd_
echo LOBENCH vd $&vdf
.endc
.end
"#,
            hdr = corner.spice_header(false), ifc = Interface::default().subckt(),
            fault = if self.fault_hold_u5 { " [PLANTED FAULT: u5 holds]" } else { "" },
            trst2 = trst + 50e-12, step = self.max_step_ps * 1e-12);
        let d = Deck::new("divider_counter", &format!("{}_{f_ghz:.4}GHz_M{m}_win{xcounts}{}", corner.name(), if self.fault_hold_u5 { "_fault" } else { "" }), *corner, text);
        Ok(d)
    }
}

/// Carry window result: (X edges counted, logical count read, expected count).  Pass when equal.
pub fn window_count(r: &RunResult, m: u32) -> Result<(u32, u32, u32)> {
    let (p, _) = program(m)?;
    let (Some(nx), Some(vd)) = (r.get("nx"), r.get("vd")) else { bail!("carry window {} failed (deck {}/deck.sp)", r.case, r.dir.display()) };
    let mut l = 0u32;
    for i in 1..=10 {
        let q = r.get(&format!("q{i}")).ok_or_else(|| anyhow::anyhow!("carry window {}: no q{i}", r.case))?;
        let bit = (q > vd / 2.0) as u32 ^ ((p >> (i - 1)) & 1);
        l |= bit << (i - 1);
    }
    Ok((nx as u32, l, (p + nx as u32) % 1024))
}

/// (edges, min period, max period) in input cycles; error if the run failed.
pub fn periods(r: &RunResult) -> Result<(f64, f64, f64)> {
    match (r.get("out_edges"), r.get("period_min"), r.get("period_max")) {
        (Some(n), Some(a), Some(b)) => Ok((n, a, b)),
        _ => bail!("divider_counter run {} failed (deck {}/deck.sp)", r.case, r.dir.display()),
    }
}

/// Divides by exactly M: at least `periods` whole output periods whose mean
/// (over the first two periods when there are two) is M input cycles (within 0.02) and each within 0.25 cycles of M (odd M
/// alternates by the flop's rise/fall delay difference; a miscount moves a
/// period by a whole cycle).
pub fn divides_by(r: &RunResult, m: u32, periods_needed: usize) -> Result<bool> {
    let (n, a, b) = periods(r)?;
    let mean = r.get("period_mean").unwrap_or(f64::NAN);
    Ok(n >= periods_needed as f64 + 1.0 && (mean - m as f64).abs() < 0.02 && (a - m as f64).abs() < 0.25 && (b - m as f64).abs() < 0.25)
}

/// Whole-period cases (corner, M): small M through the same logic (odd: swallow + reload, even:
/// reload) at the slow corner, and the odd one at tt to show the ratio does not move with delay
/// (short form, CI); the long form adds M=9 at ff.  The band's own ratios (747..1100) run as
/// carry windows (`window_cases`) and in the gate-level model (`logic`); their whole periods only
/// in `cases_full_length` (`make divider-long`, hours).
pub fn cases(short: bool) -> Vec<(Corner, u32)> {
    let ss = crate::cells::stdcell_speed::slow_corner();
    let mut v = vec![(ss, 9), (ss, 14), (Corner::TYP, 9)];
    if !short { v.push((Corner::parse("ff_typ_typ_typ_m40_hi").unwrap(), 9)); }
    v
}

/// The band's end ratios and M=1028 (P=511: its first count carries through all ten ripple bits),
/// at the slow corner, as carry windows of `WINDOW_X` half-rate periods.
pub fn window_cases() -> Vec<(Corner, u32)> {
    let ss = crate::cells::stdcell_speed::slow_corner();
    [747, 750, 1028, 1097, 1100].iter().map(|&m| (ss, m)).collect()
}
pub const WINDOW_X: usize = 12;

/// The whole-period decks at the band's ratios (0.9-1.9 us of transistor stdcells each; hours):
/// `make divider-long`.
pub fn cases_full_length() -> Vec<(Corner, u32)> {
    let ss = crate::cells::stdcell_speed::slow_corner();
    vec![(ss, 750), (ss, 1100), (ss, 747), (ss, 1097)]
}

/// Counter input at the band top [GHz].
pub const F_MAX_GHZ: f64 = 27.5 / 16.0;

/// Output periods to measure: odd M alternates, so two periods.
pub fn periods_for(m: u32) -> usize { if m % 2 == 1 { 2 } else { 1 } }

pub fn signoff(short: bool) -> Result<bool> {
    let wins = if short { vec![] } else { window_cases() };
    let mut ok = run_cases(&cases(short), &wins)?;
    if !short {
        // every ratio of both sweeps, gate-level (functional) model of the same netlist
        let t0 = std::time::Instant::now();
        let (n, bad) = super::logic::check_sweeps(&counter_subckt())?;
        println!("  divider_counter logic model: {n} ratios (M = 747..1100, both sweeps), 3 output periods each: {} wrong{}  ({:.1} s)",
            bad.len(), bad.iter().take(5).map(|(m, p)| format!(" M={m}:{p:?}")).collect::<String>(), t0.elapsed().as_secs_f64());
        ok &= bad.is_empty();
    }
    Ok(ok)
}

/// The carry-window checker on a planted fault (a `lobench faults` group): ripple flop u5 holds its
/// state (D = Q) in a copy of the counter netlist; P = 511 (M = 1028) clears bit 5 on its first
/// count, so the count read must differ from P + nx.  The good counter runs beside it in the same
/// window (4 X periods at the slow corner, full rate): a checker that fails the good copy too
/// proves nothing and is an error.  Returns (caught, detail).
pub fn window_fault() -> Result<(bool, String)> {
    let c = crate::cells::stdcell_speed::slow_corner();
    let decks = vec![CounterBench::default().window_deck(&c, F_MAX_GHZ, 1028, 4)?,
        CounterBench { fault_hold_u5: true, ..Default::default() }.window_deck(&c, F_MAX_GHZ, 1028, 4)?];
    let r = crate::sim::run_all(&decks);
    let (g, f) = (window_count(&r[0], 1028)?, window_count(&r[1], 1028)?);
    if g.1 != g.2 { bail!("the good counter's carry window reads {} against {} (nx {}): the checker fails the good copy", g.1, g.2, g.0); }
    Ok((f.1 != f.2, format!("{} M=1028, 4 X periods: good read {} = {}, fault read {} against {}", c.name(), g.1, g.2, f.1, f.2)))
}

/// The whole-period decks at the band's ratios (`make divider-long`).
pub fn signoff_full_length() -> Result<bool> { run_cases(&cases_full_length(), &[]) }

fn run_cases(cs: &[(Corner, u32)], wins: &[(Corner, u32)]) -> Result<bool> {
    let mut decks: Vec<Deck> = cs.iter().map(|&(c, m)| {
        CounterBench { periods: periods_for(m), ..Default::default() }.deck(&c, F_MAX_GHZ, m)
    }).collect::<Result<_>>()?;
    for &(c, m) in wins { decks.push(CounterBench::default().window_deck(&c, F_MAX_GHZ, m, WINDOW_X)?); }
    let res = run_all(&decks);
    let mut ok = true;
    for (r, &(c, m)) in res.iter().zip(cs) {
        let (n, a, bb) = periods(r)?;
        let pass = divides_by(r, m, periods_for(m))?;
        ok &= pass;
        println!("  divider_counter {c:<24} {F_MAX_GHZ:.4} GHz M={m:<5} output edges {n:.0}, period mean {:.3} (min {a:.3}, max {bb:.3}) input cycles  {}  ({:.0} s)",
            r.get("period_mean").unwrap_or(f64::NAN), if pass { "pass" } else { "FAIL" }, r.seconds);
    }
    for (r, &(c, m)) in res[cs.len()..].iter().zip(wins) {
        let (nx, got, want) = window_count(r, m)?;
        let pass = got == want && nx as usize >= WINDOW_X;
        ok &= pass;
        println!("  divider_counter {c:<24} {F_MAX_GHZ:.4} GHz M={m:<5} carry window: {nx} X edges from P={}, count read {got}, expected {want}  {}  ({:.0} s)",
            program(m)?.0, if pass { "pass" } else { "FAIL" }, r.seconds);
    }
    Ok(ok)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn programs_cover_both_sweeps() {
        for m in (747..=1100).filter(|m| (750..=1100).contains(m) || (747..=1097).contains(m)) {
            let (p, odd) = program(m).unwrap();
            assert!(p < 1024);
            assert_eq!(2 * (1025 - p) + odd as u32, m);
        }
        assert!(program(3000).is_err());
    }
}
