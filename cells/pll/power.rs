//! `pll_power`: total power from the transistor-level supply currents of each block, each
//! block's own netlist (from its cell's generator) at a short transient operating point:
//! - VCO core + output buffer (cells/vco), band 8, V_tune 0.6 V, oscillating, 50 ohm load:
//!   mean supply current over 1.5-3 ns.
//! - CML prescaler, 4 stages at 2.5 V (cells/divider, its own chain deck), 20 GHz input.
//! - CML-to-CMOS interface + programmable counter (cells/divider), M = 800 at 1.25 GHz
//!   (20 GHz / 16): mean current over 30 ns after a 10 ns start (reset released at 3 ns;
//!   37 input periods, in which the fast bits, which draw nearly all of the current, toggle
//!   many times; the ripple bits above bit 5 run at <= 1/64 of the rate and add little).
//!   It was 50 ns after 20 ns (0.36 mW at typ); shortened for the CI budget: that deck alone
//!   ran for more than 1500 s on a loaded machine.
//! - PFD + pump (cells/pfd, cells/cp) at lock: ref and div aligned at 1.5625 MHz, pump
//!   output held at 0.6 V; mean current over the second reference period.
//! The bias references the benches take from ideal current sources (VCO 300 uA, buffer
//! 100 uA, CML 100 uA per stage, pump 100 uA) are drawn from the block's supply, so they are
//! counted; a real bias block (not designed yet) would add its own current.
use crate::cells::cp::{self, ChargePump};
use crate::cells::divider::{counter, sens::SensBench, Divider};
use crate::cells::pfd::Pfd;
use crate::cells::vco::{bench as vbench, Vco};
use crate::pdk::corners::Corner;
use crate::sim::{self, Deck};
use crate::spec::{Figure, View};
use anyhow::Result;

pub const BENCH: &str = "pll_power";
pub const BLOCKS: [&str; 4] = ["vco+buffer", "cml_prescaler", "interface+counter", "pfd+pump"];

fn vco_deck(c: Corner) -> Deck {
    let v = Vco::default();
    let mut s = vbench::testbench(&v, &c, 8, 0.6, true);
    s += ".control\ntran 0.5p 3n 0 0.5p\nmeas tran idd avg i(Vdd) from=1.5n to=3n\nlet p = -idd*v(vdd)[0]\necho LOBENCH p $&p\n.endc\n.end\n";
    Deck::new(BENCH, &format!("{}_vco", c.name()), c, s)
}

fn cml_deck(c: Corner) -> Deck {
    let mut d = SensBench::default().chain_deck(&Divider::default(), &c, 20.0, 300.0);
    // same bench text; own folder, and the power from its mean supply current
    d.bench = BENCH.into();
    d.case = format!("{}_cml", c.name());
    d.text = d.text.replace("echo LOBENCH idd $&idd", "echo LOBENCH idd $&idd\nlet p = -idd*v(vdd)[0]\necho LOBENCH p $&p");
    d
}

fn counter_deck(c: Corner) -> Result<Deck> {
    let (p, odd) = counter::program(800)?;
    let per = 1.0 / 1.25e9;
    let bits: String = (1..=10).map(|i| if (p >> (i - 1)) & 1 == 1 { " vdd" } else { " 0" }).collect();
    let a = crate::cells::divider::CmlStage::default().swing_mv * 1e-3 / 2.0;
    let text = format!(r#"* {BENCH}: CML-to-CMOS interface + counter, M=800 at 1.25 GHz
{hdr}.include sg13g2_stdcell.spice
.param vdd={{1.2*vscale}}
{ifc}{cnt}Vdd vdd 0 {{vdd}}
Vcm cm 0 1.57
Vip ip cm pulse({na:e} {a:e} {d0:e} 50p 50p {hw:e} {per:e})
Vin in cm pulse({a:e} {na:e} {d0:e} 50p 50p {hw:e} {per:e})
Vrst rst_n 0 pwl(0 0 3n 0 3.05n {{vdd}})
Xif ip in vdd 0 cin cml2cmos
Xc cin rst_n {odd}{bits} out vdd 0 div_counter
.control
tran 5p 40n 0 5p
meas tran idd avg i(Vdd) from=10n to=40n
let p = -idd*v(vdd)[0]
echo LOBENCH p $&p
.endc
.end
"#, hdr = c.spice_header(false), ifc = counter::Interface::default().subckt(), cnt = counter::counter_subckt(),
        na = -a, d0 = per / 2.0, hw = per / 2.0 - 50e-12, odd = if odd { "vdd" } else { "0" });
    let d = Deck::new(BENCH, &format!("{}_counter", c.name()), c, text);
    Ok(d)
}

fn pfd_pump_deck(c: Corner) -> Deck {
    let (pf, p) = (Pfd::default(), ChargePump::default());
    let vdd = cp::supply(c);
    let tr = 640e-9;
    let text = format!(r#"* {BENCH}: PFD + pump at lock
{hdr}.include sg13g2_stdcell.spice
{pfd}{pump}Vdd vdd 0 {{1.2*vscale}}
Iref vdd iref {i}u
Vo o 0 0.6
Vref ref 0 pulse(0 {vdd} 100n 30p 30p {hw:e} {tr:e})
Vdiv div 0 pulse(0 {vdd} 100n 30p 30p {hw:e} {tr:e})
Xpfd vdd 0 ref div up upb dn dnb pfd
Xcp vdd 0 iref up upb dn dnb o cp
.control
tran 10p {t2:e} 0 1n
meas tran idd avg i(Vdd) from={t1:e} to={t2:e}
let p = -idd*v(vdd)[0]
echo LOBENCH p $&p
.endc
.end
"#, hdr = c.spice_header(false), pfd = pf.subckt("pfd"), pump = p.subckt("cp"), i = p.inom_ua,
        hw = tr / 2.0, t1 = 100e-9 + tr - 10e-9, t2 = 100e-9 + 2.0 * tr - 10e-9);
    Deck::new(BENCH, &format!("{}_pfd_pump", c.name()), c, text)
}

#[derive(Clone, Debug)]
pub struct Power {
    pub corner: Corner,
    /// Power of each block in `BLOCKS` order [W]; None where the run failed.
    pub block_w: Vec<Option<f64>>,
    pub seconds: Vec<f64>,
}

impl Power {
    pub fn total_mw(&self) -> Option<f64> {
        self.block_w.iter().try_fold(0.0, |a, b| b.map(|x| a + x * 1e3))
    }
    pub fn print(&self) {
        let parts: Vec<String> = BLOCKS.iter().zip(&self.block_w).zip(&self.seconds)
            .map(|((n, p), s)| format!("{n} {} ({s:.0} s)", p.map(|x| format!("{:.2} mW", x * 1e3)).unwrap_or("FAILED".into()))).collect();
        println!("  {BENCH} {:<24} {} | total {}", self.corner.name(), parts.join(", "),
            self.total_mw().map(|x| format!("{x:.2} mW")).unwrap_or("not measured".into()));
    }
}

pub fn corners() -> Vec<Corner> { crate::spec::corner_set(BENCH, "ci").unwrap_or_else(|_| vec![Corner::TYP]) }

pub fn run(cs: &[Corner]) -> Result<Vec<Power>> {
    let mut decks = vec![];
    for c in cs { decks.extend([vco_deck(*c), cml_deck(*c), counter_deck(*c)?, pfd_pump_deck(*c)]); }
    let res = sim::run_all(&decks);
    Ok(cs.iter().enumerate().map(|(i, c)| {
        let rs = &res[4 * i..4 * i + 4];
        Power { corner: *c, block_w: rs.iter().map(|r| r.get("p")).collect(), seconds: rs.iter().map(|r| r.seconds).collect() }
    }).collect())
}

pub fn run_ci() -> Result<Vec<Power>> { run(&corners()) }

/// `total_power` per corner where every block was measured (a missing block leaves the
/// corner without a figure, and the sign-off fails on it).
pub fn figures(p: &[Power]) -> Vec<Figure> {
    p.iter().filter_map(|x| x.total_mw().map(|v| Figure { row: "total_power".into(), bench: BENCH.into(), corner: x.corner.name(), view: View::Schematic, value: v })).collect()
}

/// The interface + counter deck alone at `cs`: power [W] per corner, None where the
/// deck failed, and the deck's run time.  (`make`'s power run uses the same deck.)
pub fn counter_power(cs: &[Corner]) -> Result<Vec<(Corner, Option<f64>, f64)>> {
    let mut decks = vec![];
    for c in cs { decks.push(counter_deck(*c)?); }
    let res = sim::run_all(&decks);
    Ok(cs.iter().zip(res.iter()).map(|(c, r)| (*c, r.get("p"), r.seconds)).collect())
}

