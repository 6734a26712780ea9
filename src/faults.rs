//! Planted faults: each is planted in a copy (never in the sources) and the
//! checker that must catch it is run.  A fault that is not caught is a checker
//! that proves nothing, so any miss fails the run.

use anyhow::Result;

pub struct Fault {
    /// What was planted, in the designer's words.
    pub name: &'static str,
    pub cell: &'static str,
    /// The checker that must catch it: mismatch, spur, LVS, DRC, rule script.
    pub checker: &'static str,
    /// Plants the fault(s) in a copy and runs the checker: one row per fault,
    /// (fault, checker, caught), caught = the checker FAILED the faulty copy.
    pub run: Box<dyn Fn() -> Result<Vec<(String, String, bool)>> + Send + Sync>,
}

impl Fault {
    pub fn new(name: &'static str, cell: &'static str, checker: &'static str, run: impl Fn() -> Result<bool> + Send + Sync + 'static) -> Fault {
        Fault { name, cell, checker, run: Box::new(move || Ok(vec![(name.to_string(), checker.to_string(), run()?)])) }
    }
    /// A cell's set of faults planted and checked together (they share the good views).
    pub fn group(name: &'static str, cell: &'static str, run: impl Fn() -> Result<Vec<(String, String, bool)>> + Send + Sync + 'static) -> Fault {
        Fault { name, cell, checker: "-", run: Box::new(run) }
    }
}

/// Run every fault, print the table; Ok(false) on any miss or error.
pub fn run_all(faults: &[Fault]) -> Result<bool> {
    use rayon::prelude::*;
    let res: Vec<(usize, Result<Vec<(String, String, bool)>>, f64)> = faults.par_iter().enumerate().map(|(i, f)| {
        let t0 = std::time::Instant::now();
        let r = (f.run)();
        (i, r, t0.elapsed().as_secs_f64())
    }).collect();
    println!("{:<44} {:<10} {:<12} {:<8} {}", "fault", "cell", "checker", "result", "time");
    let mut all = true;
    for (i, r, t) in res {
        let f = &faults[i];
        match r {
            Ok(rows) if !rows.is_empty() => for (name, checker, caught) in rows {
                all &= caught;
                println!("{:<44} {:<10} {:<12} {:<8} {:.1} s", name, f.cell, checker, if caught { "caught" } else { "MISSED" }, t);
            },
            Ok(_) => { all = false; println!("{:<44} {:<10} {:<12} {:<8}", f.name, f.cell, f.checker, "ERROR: no fault was planted"); }
            Err(e) => { all = false; println!("{:<44} {:<10} {:<12} ERROR: {e:#}", f.name, f.cell, f.checker); }
        }
    }
    Ok(all)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn a_missed_fault_fails_the_run() {
        // A checker that was removed (always passes the faulty copy) shows up as MISSED.
        let f = vec![Fault::new("caught", "x", "LVS", || Ok(true)), Fault::new("removed checker", "x", "LVS", || Ok(false))];
        assert!(!run_all(&f).unwrap());
        let e = vec![Fault::new("tool crash", "x", "LVS", || anyhow::bail!("klayout died"))];
        assert!(!run_all(&e).unwrap());
        assert!(run_all(&f[..1]).unwrap());
    }
}
