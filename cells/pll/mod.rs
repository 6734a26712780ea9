//! PLL top level: benches that close the loop around the blocks of the other cells.
//!
//! - `pll_spur` (spur.rs): reference spur from a behavioural loop (Verilog-A VCO + /N,
//!   XSPICE PFD with the transistor PFD's measured reset pulse) fed the transistor pump's
//!   I-V tables, through the real rppd/cap_cmim loop filter.
//! - `pll_power` (power.rs): transistor-level supply currents of each block.
//! - `pll_area` (layout.rs): the whole PLL laid out from the blocks' generators, DRC and deep LVS,
//!   its bounding box as the `area` figure.
//! - `pll_lock` (lock.rs): transistor PFD + pump + filter with the behavioural VCO + /N.
//!
//! What is behavioural is said in each bench's header and in docs/pll-notes.md.
pub mod common;
pub mod spur;
pub mod power;
pub mod lock;
pub mod layout;
pub mod pnoise;

use crate::spec::{self, Figure};
use anyhow::Result;

/// Sign-off of the PLL benches.
/// Short form (`make test`): spur at the ci corners (table loop and transistor-pump loop),
/// power at typ, the whole-PLL layout with its deep LVS and its area, lock at the ci corners run
/// for 45 us (`lock::T_CI`; ~2 min each since the pump no longer rings), closed-loop phase noise
/// at the ci corners.
/// Long form: spur and power at the ci corners, the whole-PLL layout with DRC and deep LVS and its
/// area, lock at the ci corners (80 us each), closed-loop phase noise at the ci corners (pnoise.rs).
pub fn signoff(short: bool) -> Result<bool> {
    let t0 = std::time::Instant::now();
    let mut figs: Vec<Figure> = vec![];
    let mut ok = true;
    let sp = spur::run_ci()?;
    for s in &sp { s.print(); }
    figs.extend(spur::figures(&sp));
    println!("  pll_spur: {:.1} s", t0.elapsed().as_secs_f64());
    let t1 = std::time::Instant::now();
    let pc = if short { vec![crate::pdk::corners::Corner::TYP] } else { power::corners() };
    let pw = power::run(&pc)?;
    for p in &pw { p.print(); }
    figs.extend(power::figures(&pw));
    println!("  pll_power: {:.1} s", t1.elapsed().as_secs_f64());
    // area: the whole laid-out PLL (cells/pll/layout.rs); long form DRC + deep LVS, short form LVS
    let t3 = std::time::Instant::now();
    std::fs::remove_file(spec::results_dir().join("pll_area.md")).ok(); // no stale note if the layout fails
    match layout::signoff(short) {
        Ok((lok, fig, note)) => {
            ok &= lok;
            figs.push(fig);
            crate::sim::write_atomic(&spec::results_dir().join("pll_area.md"), &note).ok();
        }
        Err(e) => { println!("  pll layout: FAILED: {e:#}"); ok = false; }
    }
    println!("  pll_area (layout): {:.1} s", t3.elapsed().as_secs_f64());
    if short {
        let t2 = std::time::Instant::now();
        let lk = lock::run_ci()?;
        for l in &lk { l.print(); }
        figs.extend(lock::figures(&lk));
        println!("  pll_lock ({} us): {:.1} s", lock::T_CI * 1e6, t2.elapsed().as_secs_f64());
        match pnoise::signoff_plot(false) { Ok(o) => ok &= o, Err(e) => { println!("  pll_phase_noise: FAILED: {e:#}"); ok = false; } }
    } else {
        let t2 = std::time::Instant::now();
        let lk = lock::run(false)?;
        for l in &lk { l.print(); }
        figs.extend(lock::figures(&lk));
        if let Some(l) = lk.first() { lock::write_plot(l, "docs/plots/pll_lock.svg").ok(); }
        println!("  pll_lock: {:.1} s", t2.elapsed().as_secs_f64());
        // closed-loop phase noise at the ci corners (pnoise.rs), saved as pll_phase_noise
        match pnoise::signoff() { Ok(o) => ok &= o, Err(e) => { println!("  pll_phase_noise: FAILED: {e:#}"); ok = false; } }
    }
    // A bench that produced no figure for a corner is a failure, not a silent pass.
    if sp.iter().any(|s| !s.spur_dbc.is_finite()) || pw.iter().any(|p| p.total_mw().is_none()) { ok = false; }
    ok &= spec::check(&figs)?;
    spec::save_figures(if short { "pll_short" } else { "pll" }, &figs).ok();
    Ok(ok)
}

/// `make lock`: the lock bench at the ci corners of pll_lock (80 us each), checked, figures
/// saved as `pll_lock`, plot of the typ run in docs/plots/pll_lock.svg.
pub fn lock_long() -> Result<bool> {
    let t0 = std::time::Instant::now();
    let lk = lock::run(false)?;
    for l in &lk { l.print(); }
    let figs = lock::figures(&lk);
    if let Some(l) = lk.first() { lock::write_plot(l, "docs/plots/pll_lock.svg").ok(); }
    println!("  pll_lock: {:.1} s", t0.elapsed().as_secs_f64());
    let ok = spec::check(&figs)?;
    spec::save_figures("pll_lock", &figs).ok();
    Ok(ok)
}
