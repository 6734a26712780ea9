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
    /// Plants the fault in a copy and runs the checker: Ok(true) when the
    /// checker FAILED the faulty copy (the fault was caught).
    pub run: Box<dyn Fn() -> Result<bool> + Send + Sync>,
}

impl Fault {
    pub fn new(name: &'static str, cell: &'static str, checker: &'static str, run: impl Fn() -> Result<bool> + Send + Sync + 'static) -> Fault {
        Fault { name, cell, checker, run: Box::new(run) }
    }
}

/// Run every fault, print the table; Ok(false) on any miss or error.
pub fn run_all(faults: &[Fault]) -> Result<bool> {
    use rayon::prelude::*;
    let res: Vec<(usize, Result<bool>, f64)> = faults.par_iter().enumerate().map(|(i, f)| {
        let t0 = std::time::Instant::now();
        let r = (f.run)();
        (i, r, t0.elapsed().as_secs_f64())
    }).collect();
    println!("{:<44} {:<10} {:<12} {:<8} {}", "fault", "cell", "checker", "result", "time");
    let mut all = true;
    for (i, r, t) in res {
        let f = &faults[i];
        let word = match &r { Ok(true) => "caught".to_string(), Ok(false) => { all = false; "MISSED".into() }
            Err(e) => { all = false; format!("ERROR: {e:#}") } };
        println!("{:<44} {:<10} {:<12} {:<8} {:.1} s", f.name, f.cell, f.checker, word, t);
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
