//! Deck writing and parallel ngspice runs.
//!
//! Every deck is written as a plain file under `build/<bench>/<case>/deck.sp`
//! with the kit's `.spiceinit` beside it, so it runs by hand:
//! `cd build/<bench>/<case> && PDK=ihp-sg13g2 ngspice -b deck.sp`.
//! Benches report figures by printing `LOBENCH <name> <value>` lines from
//! their `.control` block (`echo LOBENCH iup $&iup`); nothing else is parsed.

pub mod mc;
pub mod loopgain;

use crate::pdk::corners::Corner;
use anyhow::{Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

#[derive(Clone, Debug)]
pub struct Deck {
    /// Bench name, e.g. `stdcell_speed`; the build folder.
    pub bench: String,
    /// Case within the bench: corner name, sample index, sweep point.
    pub case: String,
    pub corner: Corner,
    /// The whole deck text, `.control` block included.
    pub text: String,
    /// Extra files written beside the deck (Verilog-A, tables, includes).
    pub files: Vec<(String, String)>,
}

#[derive(Clone, Debug)]
pub enum Outcome {
    Ok(BTreeMap<String, f64>),
    /// Crash, non-convergence, a transient stalled at its point bound (hung) or a missing
    /// figure; the reason says which.
    Failed(String),
}

#[derive(Clone, Debug)]
pub struct RunResult {
    pub bench: String,
    pub case: String,
    pub corner: Corner,
    pub outcome: Outcome,
    pub seconds: f64,
    pub dir: PathBuf,
}

impl RunResult {
    pub fn get(&self, k: &str) -> Option<f64> {
        match &self.outcome { Outcome::Ok(m) => m.get(k).copied(), _ => None }
    }
    pub fn ok(&self) -> bool { matches!(self.outcome, Outcome::Ok(_)) }
}

/// Where decks, views and results go: `LOBENCH_BUILD`, else `build` for `lobench` and
/// `build/tests/<binary>` for a test binary (cargo puts those in `target/<profile>/deps/` as
/// `<name>-<hash>`), so every worker writes under its own folder without anyone changing the
/// process's environment.  CI gives each stage and test binary its own `LOBENCH_BUILD`.
pub fn build_root() -> PathBuf {
    if let Ok(v) = std::env::var("LOBENCH_BUILD") { return PathBuf::from(v); }
    test_binary_root(std::env::current_exe().ok().as_deref()).unwrap_or_else(|| PathBuf::from("build"))
}

/// `build/tests/<name>` when `exe` is a cargo test binary (`.../deps/<name>-<hash>`).
pub fn test_binary_root(exe: Option<&Path>) -> Option<PathBuf> {
    let exe = exe?;
    if exe.parent()?.file_name()? != "deps" { return None; }
    let stem = exe.file_stem()?.to_string_lossy().into_owned();
    let name = stem.rsplit_once('-').map(|x| x.0.to_string()).unwrap_or(stem);
    Some(PathBuf::from("build/tests").join(name))
}

pub fn pdk_root() -> PathBuf {
    std::env::var("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|_| PathBuf::from("/opt/pdk"))
}

/// Jobs: `LOBENCH_JOBS` or every core.
pub fn jobs() -> usize {
    std::env::var("LOBENCH_JOBS").ok().and_then(|s| s.parse().ok())
        .unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1))
}

/// A run slot shared by every lobench process of one job (CI runs its stages and test binaries
/// side by side): with `LOBENCH_SLOTS=<dir>` set, at most `jobs()` simulator or layout-tool
/// processes run at once over all processes, each holding an flock on `<dir>/slot<i>`
/// (released when the guard drops or the process dies).  Unset: no gate (None at once).
pub struct Slot(#[allow(dead_code)] Option<std::fs::File>);

pub fn slot() -> Slot {
    match std::env::var_os("LOBENCH_SLOTS") { Some(d) => slot_in(Path::new(&d), jobs()), None => Slot(None) }
}

/// An exclusive, non-blocking flock on the whole file (what `File::try_lock` does on Unix, which
/// needs Rust 1.89; Cargo.toml states 1.85).  Held by the open file: released when the file is
/// closed (the guard drops) or the process dies.
fn try_flock(f: &std::fs::File) -> bool {
    use std::os::fd::AsRawFd;
    // SAFETY: flock on a file descriptor the File owns and keeps open for the call.
    unsafe { libc::flock(f.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) == 0 }
}

fn slot_in(dir: &Path, n: usize) -> Slot {
    if std::fs::create_dir_all(dir).is_err() { return Slot(None); }
    let n = n.max(1);
    loop {
        for i in 0..n {
            let Ok(f) = std::fs::OpenOptions::new().create(true).truncate(false).write(true).open(dir.join(format!("slot{i}"))) else { return Slot(None) };
            if try_flock(&f) { return Slot(Some(f)); }
        }
        std::thread::sleep(Duration::from_millis(100));
    }
}

impl Deck {
    pub fn new(bench: &str, case: &str, corner: Corner, text: String) -> Deck {
        Deck { bench: bench.into(), case: case.into(), corner, text, files: vec![] }
    }
    pub fn dir(&self) -> PathBuf { build_root().join(&self.bench).join(&self.case) }

    /// Write the deck, its files and the kit's .spiceinit.  Returns its folder.
    pub fn write(&self) -> Result<PathBuf> {
        let dir = self.dir();
        if dir.exists() { std::fs::remove_dir_all(&dir).ok(); }
        std::fs::create_dir_all(&dir)?;
        std::fs::write(dir.join("deck.sp"), bound_transients(&self.text))?;
        for (n, t) in &self.files { std::fs::write(dir.join(n), t)?; }
        let init = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        let mut text = std::fs::read_to_string(&init).with_context(|| format!("read {}", init.display()))?;
        // One OpenMP thread per ngspice: lobench runs decks side by side, one per core (the slot
        // gate counts one core per deck).  ngspice's default of two threads made each deck take
        // two cores, and on a busy 2-core CI the threads of parallel decks fought for them (both
        // threads of the pll_spur transistor-pump deck ran at 100 %).  Measured on that deck: 90.6 s CPU
        // with one thread against 176.2 s with two, 130 s wall against 147 s, the same figures to 6 digits.
        text.push_str("\n* lobench: one thread per deck (decks run in parallel, one per core)\nset num_threads=1\n");
        std::fs::write(dir.join(".spiceinit"), text)?;
        Ok(dir)
    }
}

/// OpenVAF on `file` in `dir`, compiled for a generic x86-64 CPU: openvaf's default target
/// CPU is the host's own ("native"), whose instructions another machine may lack (and gcc 12.2
/// miscompiles under a native target on some hosts); tests/no_native_target.rs holds it.
pub fn openvaf(file: &Path, dir: &Path) -> Command {
    let mut c = Command::new("openvaf"); c.args(["--target_cpu", "generic"]);
    c.arg(file).current_dir(dir);
    c
}

/// Parse `LOBENCH name value` lines, and recognise ngspice's failure words.
pub fn parse_output(out: &str) -> Outcome {
    if let Some(l) = out.lines().find(|l| l.contains("condition met: stop") && l.contains("after")) {
        return Outcome::Failed(format!("hung: a transient reached its point bound before its stop time ({})", l.trim()));
    }
    let mut m = BTreeMap::new();
    for line in out.lines() {
        let l = line.trim();
        if let Some(rest) = l.strip_prefix("LOBENCH ") {
            let mut it = rest.split_whitespace();
            if let (Some(k), Some(v)) = (it.next(), it.next()) {
                match v.parse::<f64>() {
                    Ok(x) if x.is_finite() => { m.insert(k.to_string(), x); }
                    _ => return Outcome::Failed(format!("figure {k} is not a number: '{v}'")),
                }
            }
        }
    }
    for bad in ["Timestep too small", "singular matrix", "simulation(s) aborted", "Error: measure", "Could not find include file", "Error on line", "failed to load"] {
        if let Some(l) = out.lines().find(|l| l.contains(bad)) {
            return Outcome::Failed(format!("ngspice: {}", l.trim()));
        }
    }
    if m.is_empty() { return Outcome::Failed("no LOBENCH figures printed".into()); }
    Outcome::Ok(m)
}

fn run_one(d: &Deck) -> RunResult {
    // The reported time counts from when this deck has a slot to run in.  No clock decides
    // anything: a run ends when ngspice ends, bounded by its stop time, maximum step, iteration
    // limits and the point bound of every transient (`bound_transients`).
    let _slot = slot();
    let t0 = Instant::now();
    let mk = |outcome, dir: PathBuf| RunResult { bench: d.bench.clone(), case: d.case.clone(), corner: d.corner,
        outcome, seconds: t0.elapsed().as_secs_f64(), dir };
    let dir = match d.write() { Ok(p) => p, Err(e) => return mk(Outcome::Failed(format!("write: {e:#}")), d.dir()) };
    let log = dir.join("deck.log");
    let out = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&dir)
        .env("PDK", "ihp-sg13g2").env("PDK_ROOT", pdk_root())
        .stdin(Stdio::null())
        .stdout(std::fs::File::create(&log).map(Stdio::from).unwrap_or(Stdio::null()))
        .stderr(Stdio::piped()).output();
    let out = match out { Ok(o) => o, Err(e) => return mk(Outcome::Failed(format!("cannot start ngspice: {e}")), dir) };
    let text = std::fs::read_to_string(&log).unwrap_or_default() + &String::from_utf8_lossy(&out.stderr);
    std::fs::write(&log, &text).ok();
    let outcome = match out.status.code() {
        // ngspice -b exits 1 after some recoverable errors; the figures decide.
        Some(0) | Some(1) => parse_output(&text),
        _ => Outcome::Failed(format!("ngspice exited with {}", out.status)),
    };
    mk(outcome, dir)
}

/// Time points a transient may take per maximum step of its span, and at least (a bound by
/// count, not by clock: the lock deck takes 2.9 points per 5 ns step over 80 us, the
/// transistor-pump spur deck 5 at its edges; 50 leaves ten times that).
pub const POINTS_PER_STEP: f64 = 50.0;
pub const POINTS_MIN: f64 = 100_000.0;

/// A SPICE number with its scale suffix (`1.5n`, `80u`, `2meg`, `1e-9`).
pub fn spice_number(t: &str) -> Option<f64> {
    let l = t.to_ascii_lowercase();
    let end = l.find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+' || c == 'e')).unwrap_or(l.len());
    // an 'e' not followed by a digit or sign belongs to the suffix
    let (mut num, mut rest) = l.split_at(end);
    if num.ends_with('e') { num = &num[..num.len() - 1]; rest = &l[num.len()..]; }
    let x: f64 = num.parse().ok()?;
    let scale = if rest.starts_with("meg") { 1e6 } else { match rest.chars().next() {
        None => 1.0, Some('t') => 1e12, Some('g') => 1e9, Some('k') => 1e3, Some('m') => 1e-3, Some('u') => 1e-6,
        Some('n') => 1e-9, Some('p') => 1e-12, Some('f') => 1e-15, Some('s') => 1.0, _ => return None } };
    Some(x * scale)
}

/// The point bound of a control-block `tran` line (`tran tstep tstop [tstart [tmax]] [uic]`):
/// `POINTS_PER_STEP` times the steps of the maximum step over 0..tstop (ngspice's default
/// maximum step is min(tstep, (tstop - tstart)/50)), at least `POINTS_MIN`.
pub fn tran_point_bound(line: &str) -> Option<u64> {
    let v: Vec<f64> = line.split_whitespace().skip(1).filter(|t| !t.eq_ignore_ascii_case("uic")).map(spice_number).collect::<Option<Vec<f64>>>()?;
    if v.len() < 2 || v[1] <= 0.0 { return None; }
    let (tstep, tstop) = (v[0], v[1]);
    let tstart = v.get(2).copied().unwrap_or(0.0);
    let tmax = v.get(3).copied().filter(|x| *x > 0.0).unwrap_or_else(|| tstep.min((tstop - tstart) / 50.0));
    if tmax <= 0.0 { return None; }
    Some((POINTS_PER_STEP * (tstop / tmax * (1.0 - 1e-9)).ceil()).max(POINTS_MIN) as u64)
}

/// Put a point bound before every `tran` of the deck's control block: ngspice's `stop after N`
/// halts the transient after N time points (`tran simulation interrupted`).  A transient whose
/// simulated time stalls (steps shrinking without end) is then reported as hung by deck and
/// corner (`parse_output`) instead of running for ever.
pub fn bound_transients(text: &str) -> String {
    let mut out = String::with_capacity(text.len() + 256);
    let mut in_control = false;
    for line in text.lines() {
        let t = line.trim_start().to_ascii_lowercase();
        if t.starts_with(".control") { in_control = true; }
        if t.starts_with(".endc") { in_control = false; }
        if in_control && (t.starts_with("tran ") || t == "tran") {
            if let Some(n) = tran_point_bound(line.trim()) {
                out += &format!("* lobench: hung-run bound, {POINTS_PER_STEP} points per maximum step (src/sim/mod.rs)\ndelete all\nstop after {n}\n");
            }
        }
        out += line;
        out.push('\n');
    }
    out
}

/// Run every deck, in parallel on `jobs()` cores, with a progress bar on stderr.
/// A failed deck is reported in its result and never stops the others.
/// Results come back in the order of `decks`.
pub fn run_all(decks: &[Deck]) -> Vec<RunResult> {
    if decks.is_empty() { return vec![]; }
    let done = AtomicUsize::new(0);
    let n = decks.len();
    let label = decks[0].bench.clone();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs()).build().expect("thread pool");
    let t0 = Instant::now();
    let res: Vec<RunResult> = pool.install(|| decks.par_iter().map(|d| {
        let r = run_one(d);
        let k = done.fetch_add(1, Ordering::SeqCst) + 1;
        progress(&label, k, n, t0.elapsed().as_secs_f64());
        r
    }).collect());
    eprintln!();
    for r in &res {
        if let Outcome::Failed(why) = &r.outcome {
            eprintln!("  FAILED {} / {} [{}]: {} (deck: {}/deck.sp)", r.bench, r.case, r.corner, why, r.dir.display());
        }
    }
    res
}

fn progress(label: &str, k: usize, n: usize, secs: f64) {
    let w = 30;
    let fill = k * w / n;
    let mut e = std::io::stderr();
    write!(e, "\r  {label:<22} [{}{}] {k}/{n} {secs:6.1} s", "#".repeat(fill), " ".repeat(w - fill)).ok();
    e.flush().ok();
}

/// Write a report atomically: a half-written or stale report never survives.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    if let Some(p) = path.parent() { std::fs::create_dir_all(p)?; }
    let tmp = path.with_extension("tmp");
    std::fs::write(&tmp, text)?;
    std::fs::rename(&tmp, path)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn test_binaries_get_their_own_root() {
        assert_eq!(test_binary_root(Some(Path::new("/x/target/release/deps/pll_spur-0123abcd"))), Some(PathBuf::from("build/tests/pll_spur")));
        assert_eq!(test_binary_root(Some(Path::new("/x/target/release/lobench"))), None);
        // this very test runs in a test binary: its root is its own (unless CI set LOBENCH_BUILD)
        if std::env::var_os("LOBENCH_BUILD").is_none() { assert!(build_root().starts_with("build/tests/lobench")); }
    }
    #[test]
    fn parses_figures_and_failures() {
        match parse_output("x\nLOBENCH iup 1.0e-4\nLOBENCH idn 9.9e-05\n") {
            Outcome::Ok(m) => { assert_eq!(m["iup"], 1e-4); assert_eq!(m.len(), 2); }
            o => panic!("{o:?}"),
        }
        assert!(matches!(parse_output("doAnalyses: TRAN:  Timestep too small\nLOBENCH f 1\n"), Outcome::Failed(_)));
        assert!(matches!(parse_output("nothing here\n"), Outcome::Failed(_)));
        assert!(matches!(parse_output("LOBENCH f nan\n"), Outcome::Failed(_)));
    }
    #[test]
    fn slots_gate_across_holders() {
        // One slot: a second holder must wait until the first drops it.
        let dir = std::env::temp_dir().join(format!("lobench_slots_{}", std::process::id()));
        let a = slot_in(&dir, 1);
        assert!(a.0.is_some());
        let f = std::fs::OpenOptions::new().write(true).open(dir.join("slot0")).unwrap();
        assert!(!try_flock(&f), "the slot must be held");
        drop(a);
        assert!(try_flock(&f), "a dropped slot is free again");
        drop(f);
        std::fs::remove_dir_all(dir).ok();
    }
}
