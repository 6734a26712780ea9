//! `lobench`: the command line of the verification kit.  See README.md.
use anyhow::{bail, Result};
use lobench::{cells, spec};
use lobench::faults::Fault;

const USAGE: &str = "usage: lobench <command>
  spec                         print the specification table (limit beside the brief's figure)
  plan [--short]               frequency plan, with the counter speed measured at typ and the slow corner
  corners <bench> <typ|ci|full>  list a bench's corner set
  mc mirror [N]                fixed-seed mismatch Monte Carlo on the sg13_lv mirror (two seeds)
  signoff <cell>... [--short]  (cells: mirror cp pfd filter vco vco_layout divider pll pll_layout pll_pn) run a cell's benches, DRC, LVS, extraction and hold figures against the table
  faults                       plant every fault in a copy and run the checker that must catch it
  lock                         top-level lock at the pll_lock ci corners (long; make lock)
  yield cp [N]                 pump Monte Carlo yield, N samples (make yield)
  study <name>                 a long form or what-if study that is not a check (`lobench study` lists the names)
  datasheet                    write docs/datasheet.md from the saved figures
  unmet                        print the list of figures not yet met (spec/unmet.toml)
  release                      refuse while spec/unmet.toml holds a row; else say the commit is releasable";

fn main() {
    match run() {
        Ok(true) => {}
        Ok(false) => std::process::exit(1),
        Err(e) => { eprintln!("lobench: {e:#}"); std::process::exit(2) }
    }
}

fn run() -> Result<bool> {
    // the commit this run is made on, recorded with every saved figure
    lobench::spec::Provenance::of_this_run();
    let args: Vec<String> = std::env::args().skip(1).collect();
    // a wrong kit stops here, naming the missing path, before any run starts
    if let Some(note) = lobench::pdk::check_kit()? { eprintln!("lobench: {note}"); }
    let short = args.iter().any(|a| a == "--short");
    let pos: Vec<&str> = args.iter().filter(|a| !a.starts_with("--")).map(|s| s.as_str()).collect();
    match pos.first().copied() {
        Some("spec") => { spec::table()?.print(); Ok(true) }
        Some("plan") => {
            let speeds = cells::stdcell_speed::run(short)?;
            let named: Vec<(String, f64)> = speeds.iter().map(|(c, f)| (c.name(), *f)).collect();
            lobench::plan::print(&named, &cells::stdcell_speed::slow_corner().name())?;
            Ok(true)
        }
        Some("corners") => {
            let (b, s) = (pos.get(1).copied().unwrap_or(""), pos.get(2).copied().unwrap_or("ci"));
            for c in spec::corner_set(b, s)? { println!("{c}"); }
            Ok(true)
        }
        Some("mc") if pos.get(1) == Some(&"mirror") => {
            let n = pos.get(2).map(|s| s.parse()).transpose()?.unwrap_or(40);
            cells::mirror_mc::report(n)?;
            Ok(true)
        }
        Some("signoff") => {
            let names: Vec<&str> = pos[1..].to_vec();
            if names.is_empty() { bail!("signoff: name a cell\n{USAGE}"); }
            let mut all = true;
            for n in names {
                println!("== signoff {n}{}", if short { " (short)" } else { "" });
                let ok = signoff(n, short)?;
                println!("== {n}: {}", if ok { "PASS" } else { "FAIL" });
                all &= ok;
            }
            Ok(all)
        }
        Some("faults") => {
            let mut all = vec![];
            all.extend(cells::mirror::faults());
            all.push(Fault::group("filter layout faults", "filter", || Ok(cells::filter::layout_faults()?.into_iter()
                .map(|r| (r.name, format!("{:?}", r.checker).to_uppercase(), r.caught)).collect())));
            all.push(Fault::group("pfd layout faults", "pfd", || Ok(cells::pfd::layout_faults()?.into_iter()
                // pfd::layout_faults: m3_gap goes to DRC, the short and the open to LVS.
                .map(|(n, c, _)| { let ch = if n == "m3_gap" { "DRC" } else { "LVS" }; (n, ch.to_string(), c) }).collect())));
            all.push(Fault::group("divider layout faults", "divider", || Ok(cells::divider::layout_faults()?.into_iter()
                .map(|r| (r.name, format!("{:?}", r.checker).to_uppercase(), r.caught)).collect())));
            all.push(Fault::group("vco layout faults", "vco", cells::vco::signoff_layout::layout_faults));
            all.push(Fault::group("vco guard ring moved inward", "vco", cells::vco::signoff_layout::ring_inward_faults));
            all.push(Fault::group("pll top-level layout faults", "pll", cells::pll::layout::layout_faults));
            all.push(Fault::group("vco buffer layout faults", "vco", cells::vco::buffer_layout::layout_faults));
            all.push(Fault::group("cp layout faults", "cp", || Ok(cells::cp::layout_faults()?.into_iter()
                .map(|r| (r.name, format!("{:?}", r.checker).to_uppercase(), r.caught)).collect())));
            all.push(Fault::group("cp substrate tie removed", "cp", cells::cp::ties::tie_faults));
            // The three checks that ran only as ignored tests (issue 15): each plants its fault in a copy.
            all.push(Fault::group("divider post-layout C x2", "divider", || {
                let (caught, d) = cells::divider::postlayout::fault_caps_doubled(&cells::divider::Divider::default())?;
                Ok(vec![(format!("extracted stage 1 C x2 ({d})"), "post-layout".into(), caught)])
            }));
            all.push(Fault::group("counter carry window: u5 holds", "divider", || {
                let (caught, d) = cells::divider::counter::window_fault()?;
                Ok(vec![(format!("counter ripple flop u5 holds ({d})"), "carry window".into(), caught)])
            }));
            all.push(Fault::group("filter M5 plate without MIM", "filter", || {
                let (caught, d) = cells::filter::layout::fault_plate_without_mim()?;
                Ok(vec![(format!("M5 plate without MIM ({d})"), "DRC Slt.c.M5".into(), caught)])
            }));
            all.push(Fault::group("up mirror width halved", "cp", || {
                let (lvs, mm) = cells::cp::layout_fault_up_mirror_halved()?;
                let row = lobench::spec::table()?;
                let mismatch_fails = !row.row("pump_mismatch").unwrap().passes(mm);
                Ok(vec![("up mirror width halved (layout)".into(), "LVS".into(), lvs),
                        (format!("up mirror width halved ({mm:.1} % extracted)"), "mismatch".into(), mismatch_fails)])
            }));
            // The same fault in the loop: the reference spur row must fail (transistor pump, typ).
            all.push(Fault::group("up mirror width halved: spur", "cp", || {
                let (s, caught) = cells::pll::spur::fault_up_mirror_halved()?;
                let figs: Vec<String> = s.iter().map(|x| format!("{} {:.1}", x.corner.name(), x.spur_dbc)).collect();
                Ok(vec![(format!("up mirror width halved (spur dBc: {})", figs.join(", ")), "spur".into(), caught)])
            }));
            lobench::faults::run_all(&all)
        }
        Some("yield") if pos.get(1) == Some(&"cp") => {
            let n = pos.get(2).map(|s| s.parse()).transpose()?.unwrap_or(500);
            // yield_run prints the summary and saves build/results/cp_yield.toml for the datasheet
            cells::cp::yield_run(n)?;
            Ok(true)
        }
        Some("lock") => cells::pll::lock_long(),
        Some("study") => match pos.get(1) {
            Some(n) => lobench::study::run(n),
            None => { eprint!("{}", lobench::study::usage()); Ok(false) }
        },
        Some("datasheet") => { lobench::datasheet::write()?; Ok(true) }
        // the one list of figures not yet met (CI prints it at the end of every run)
        Some("unmet") => {
            let t = spec::table()?;
            let list = spec::unmet::load(&t)?;
            print!("{}", spec::unmet::render(&list, &t));
            Ok(true)
        }
        Some("release") => {
            let t = spec::table()?;
            let list = spec::unmet::load(&t)?;
            if !list.is_empty() {
                print!("{}", spec::unmet::render(&list, &t));
                eprintln!("lobench release: refused: spec/unmet.toml holds {} figure(s) not yet met", list.len());
                return Ok(false);
            }
            println!("lobench release: every figure meets its limit (spec/unmet.toml is empty); release at {}", spec::Provenance::of_this_run().commit);
            Ok(true)
        }
        _ => { eprintln!("{USAGE}"); Ok(false) }
    }
}

fn signoff(cell: &str, short: bool) -> Result<bool> {
    // No stale figures: a cell's old results go before it runs, so a sign-off
    // that stops half-way leaves nothing behind for the datasheet to pick up.
    if let Ok(rd) = std::fs::read_dir(spec::results_dir()) {
        for e in rd.flatten() {
            // `<cell>` and `<cell>_short` belong to the sign-off; other records
            // (e.g. `pll_lock` from make lock) are kept.
            let stem = e.path().file_stem().map(|x| x.to_string_lossy().into_owned()).unwrap_or_default();
            if stem == cell || stem == format!("{cell}_short") { std::fs::remove_file(e.path()).ok(); }
        }
    }
    match cell {
        "mirror" => cells::mirror::signoff(short),
        "cp" => cells::cp::signoff(short),
        "cp_compact" => cells::cp::signoff_compact(short),
        "pfd" => cells::pfd::signoff(short),
        "filter" => cells::filter::signoff(short),
        "vco" => cells::vco::signoff(short),
        // the VCO's layout checks alone (DRC, LVS, extraction, guard-ring script; also part of `vco`)
        "vco_layout" => cells::vco::signoff_layout::run(),
        // the VCO output buffer's layout (DRC, LVS; spiral not drawn; also part of `vco`)
        "vco_buf_layout" => cells::vco::buffer_layout::run(),
        "divider" => cells::divider::signoff(short),
        "pll" => cells::pll::signoff(short),
        // the whole-PLL layout alone (DRC + deep LVS; short: LVS), also part of `pll`
        // The long form saves the area figure and note on their own (`make`'s `signoff pll` saves them
        // with its other figures; this keeps the area measured when only the layout is re-run).
        "pll_layout" => {
            let (ok, f, note) = cells::pll::layout::signoff(short)?;
            // the area is held like every figure: past its limit it fails unless spec/unmet.toml lists it
            let held = lobench::spec::check(std::slice::from_ref(&f))?;
            if !short && ok {
                lobench::spec::save_figures("pll_area", &[f]).ok();
                lobench::sim::write_atomic(&lobench::spec::results_dir().join("pll_area.md"), &note).ok();
            }
            Ok(ok && held)
        }
        // closed-loop phase noise alone at the ci corners (also part of the long `pll`)
        "pll_pn" => cells::pll::pnoise::signoff(),
        _ => bail!("unknown cell `{cell}`"),
    }
}
