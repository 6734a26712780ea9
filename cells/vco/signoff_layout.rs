//! VCO layout sign-off: the kit's DRC (full deck, no density) and LVS, Magic RC extraction with the npn13G2
//! fixes (le/we swap, dangling emitter, Nx), and our guard-ring rule script (cells/vco/guard_ring.py);
//! and the VCO's planted layout faults (tail shorted -> LVS, cap-bank spacing cut -> DRC, guard ring deleted
//! -> rule script GR.1, guard ring moved 5 nm inside the generator's clearance -> rule script GR.4).  Everything runs on copies under build/vco/; the sources are never touched.

use super::layout::{self, VcoLayout, CELL};
use super::Vco;
use crate::layout::{layers as ly, Cell, Metal};
use crate::sim;
use crate::verify::{self, extract, lvs, script};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The guard-ring rule script.
pub fn ring_script() -> PathBuf { PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells/vco/guard_ring.py") }

/// Views of the default VCO core in build/vco/views: (layout, gds, cdl).
pub fn views() -> Result<(VcoLayout, PathBuf, PathBuf)> { views_for(&Vco::default(), &sim::build_root().join("vco/views")) }

/// Views of any `Vco` in `dir`: (layout, gds, cdl).
pub fn views_for(v: &Vco, dir: &Path) -> Result<(VcoLayout, PathBuf, PathBuf)> {
    let l = layout::layout(v)?;
    let (g, c) = layout::write_views(v, &l, dir)?;
    Ok((l, g, c))
}

/// Run the guard-ring script on `gds`; its violations.  The clearance it holds the ring to (GR.4) is the generator's
/// own `layout::RING_CLEAR`, passed as `clear_um`.
pub fn check_ring(gds: &Path, run_dir: &Path) -> Result<Vec<script::Violation>> {
    let clear = format!("{:.3}", layout::RING_CLEAR as f64 / 1e3);
    script::run_layout_script(&ring_script(), gds, &[("top", CELL), ("clear_um", &clear)], run_dir)
}

/// The fixes on Magic's netlist: multi-finger MOS merged back (`merge_fingers`); the pair's emitters join `tail` (found from the collector: tp / tm), and
/// their Nx is restored.  Errors if Magic's output does not show the known defects as expected.
pub fn fix_extracted(text: &str, v: &Vco) -> Result<(String, usize, usize, usize)> {
    let pair = |c: &str| c == "tp" || c == "tm";
    let (text, merged) = merge_fingers(text, v)?;
    if merged == 0 { bail!("merge_fingers merged nothing: Magic no longer splits the fingers? check before trusting the fix"); }
    let (t, ne) = extract::fix_npn_emitters(&text, &|c, _b| pair(c).then(|| "tail".to_string()))?;
    let nx = v.pair_nx;
    let (t, nn) = extract::fix_npn_nx(&t, &|c, _b| pair(c).then_some(nx));
    Ok((t, ne, nn, merged))
}

/// Magic extraction of the core without the spiral: devices and every parasitic capacitance (cthresh 0), no
/// resistance.  `extresist all` (the RC flow of `verify::extract`) did not finish in 10 min on this layout (nor
/// with `extresist include tp tm tail vtune`: 2.5 min and still running), while C extraction takes about 5 s.
/// The npn13G2 defects are checked and fixed: le/we swapped (`extract::fix_npn_le_we`), then the caller's
/// `fix_extracted` (dangling emitters, Nx).  Returns (path, text after wrap_ports + le/we fix, npn lines swapped).
pub fn extract_c(gds: &Path, ports: &[&str], dir: &Path) -> Result<(PathBuf, String, usize)> { extract_with(gds, ports, dir, &[]) }

/// `extract_c` plus series resistance on `rc_nets` (Magic `extresist include <net>`): on the compact floor
/// plan `extresist` restricted to tp and tm finishes in about 5 s (on the old 0.9 mm plan it did not finish in
/// 10 min).  Magic reports "Missing terminal/gate connection" for the two pair devices and leaves their tp/tm
/// terminals on the net's port node (the pin at the bar's outer end); every other device gets its own node.
pub fn extract_with(gds: &Path, ports: &[&str], dir: &Path, rc_nets: &[&str]) -> Result<(PathBuf, String, usize)> {
    if dir.exists() { std::fs::remove_dir_all(dir).ok(); }
    std::fs::create_dir_all(dir)?;
    let dir = &std::fs::canonicalize(dir)?;
    let gds = std::fs::canonicalize(gds)?;
    let raw = format!("{CELL}.magic.spice");
    let script = if rc_nets.is_empty() {
        format!("gds read {}\nload {CELL}\nselect top cell\nextract all\next2spice lvs\next2spice cthresh 0\next2spice -o {raw}\nquit -noprompt\n", gds.display())
    } else {
        let inc: String = rc_nets.iter().map(|n| format!("extresist include {n}\n")).collect();
        format!("gds read {}\nload {CELL}\nselect top cell\nextract do resistance\nextract all\next2sim labels on\next2sim\n{inc}extresist all\n\
ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\next2spice extresist on\next2spice -o {raw}\nquit -noprompt\n", gds.display())
    };
    std::fs::write(dir.join("extract.tcl"), script)?;
    let rc = extract::magicrc();
    let out = verify::run_tool("magic", &["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap(), "extract.tcl"], dir, "magic.log")?;
    if out.code != Some(0) { bail!("magic exited with {:?}; see {}/magic.log", out.code, dir.display()); }
    let text = std::fs::read_to_string(dir.join(&raw)).with_context(|| format!("magic wrote no {raw}; see {}/magic.log", dir.display()))?;
    // the known le/we defect: Magic writes le=70n (the emitter width) on every npn13G2
    let npn: Vec<&str> = text.lines().filter(|l| l.to_lowercase().contains("npn13g2")).collect();
    let swapped = npn.iter().filter(|l| l.contains("le=70n") && l.contains("we=0.9u")).count();
    let fixed = extract::fix_npn_le_we(&extract::wrap_ports(&text, CELL, ports)?);
    let p = dir.join(format!("{CELL}.spice"));
    std::fs::write(&p, &fixed)?;
    Ok((p, fixed, swapped))
}

/// Parasitic capacitance between `a` and `b` [F] in an extracted netlist (sum of the C lines joining them; `b` =
/// None: everything on `a`, i.e. its total).
pub fn cap_between(text: &str, a: &str, b: Option<&str>) -> f64 {
    let mut sum = 0.0;
    for l in text.lines().filter(|l| l.starts_with(['C', 'c'])) {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() < 4 { continue; }
        let (n1, n2) = (t[1], t[2]);
        let hit = match b { Some(b) => (n1 == a && n2 == b) || (n1 == b && n2 == a), None => n1 == a || n2 == a };
        if !hit { continue; }
        let v = t[3];
        let (x, k) = match v.chars().last() { Some('f') => (&v[..v.len() - 1], 1e-15), Some('p') => (&v[..v.len() - 1], 1e-12), Some('a') => (&v[..v.len() - 1], 1e-18), _ => (v, 1.0) };
        sum += x.parse::<f64>().unwrap_or(0.0) * k;
    }
    sum
}

/// One line of the tank's extracted parasitics [fF]: tp total / to vss / to vtune / to tm, and each bit's a_k-c_k
/// coupling (across the off switch) and a_k total.
pub fn tank_cap_summary(text: &str, bits: u32) -> String {
    let f = |x: f64| x * 1e15;
    let mut s = format!("tp total {:.1} fF (vss {:.1}, vtune {:.1}, tm {:.1});", f(cap_between(text, "tp", None)), f(cap_between(text, "tp", Some("vss"))),
        f(cap_between(text, "tp", Some("vtune"))), f(cap_between(text, "tp", Some("tm"))));
    s += " a_k-c_k";
    for k in (0..bits).rev() { s += &format!(" {:.2}", f(cap_between(text, &format!("a{k}"), Some(&format!("c{k}"))))); }
    s += " fF (bits high..low); a_k total";
    for k in (0..bits).rev() { s += &format!(" {:.1}", f(cap_between(text, &format!("a{k}"), None))); }
    s + " fF"
}

/// Magic's RC netlist (`extresist` on `nets`) puts each such net's TOTAL capacitance, its couplings to other nets
/// included, to ground (`vss`) on the nodes of its resistor network, and ext2spice still writes the couplings:
/// measured on the vco-cross core, tp to vss 48.66 fF in the RC netlist (= the C-only netlist's tp total 48.65 fF)
/// against 28.13 fF in the C-only netlist, with the same 20.52 fF of couplings in both, i.e. every coupling of
/// the tank nets counted twice.  This scales each net's node-to-vss capacitors so that their sum equals the C-only
/// netlist's net-to-vss capacitance (the distribution over the R nodes is kept).  It refuses (error) unless the
/// double count is there: the RC ground sum must equal the C-only total (ground + couplings) within 2 %, so a
/// Magic that stops doing it is not "fixed" twice.  Returns the text and per net (ground C-only, ground RC before) [F].
pub fn fix_rc_ground(rc: &str, c_only: &str, nets: &[&str]) -> Result<(String, Vec<(String, f64, f64)>)> {
    let base = |n: &str| n.split('.').next().unwrap_or(n).to_string();
    let cval = |l: &str| -> Option<(String, String, f64)> {
        let t: Vec<&str> = l.split_whitespace().collect();
        if !l.starts_with(['C', 'c']) || t.len() < 4 { return None; }
        Some((t[1].to_string(), t[2].to_string(), cap_between(l, t[1], Some(t[2]))))
    };
    let mut out_nets = vec![];
    let mut factors = vec![];
    for n in nets {
        let g_c = cap_between(c_only, n, Some("vss"));
        let tot_c = cap_between(c_only, n, None);
        let g_rc: f64 = rc.lines().filter_map(cval).filter(|(a, b, _)| (base(a) == *n && b == "vss") || (base(b) == *n && a == "vss")).map(|x| x.2).sum();
        if g_c <= 0.0 || g_rc <= 0.0 { bail!("fix_rc_ground: {n}: no capacitance to vss (C-only {g_c:e}, RC {g_rc:e})"); }
        if (g_rc / tot_c - 1.0).abs() > 0.02 {
            bail!("fix_rc_ground: {n}: RC ground {:.2} fF is not the C-only total {:.2} fF (ground {:.2}): the double count this fixes is not there", g_rc * 1e15, tot_c * 1e15, g_c * 1e15);
        }
        factors.push((n.to_string(), g_c / g_rc));
        out_nets.push((n.to_string(), g_c, g_rc));
    }
    let mut out = String::new();
    for l in rc.lines() {
        if let Some((a, b, x)) = cval(l) {
            let hit = factors.iter().find(|(n, _)| (base(&a) == *n && b == "vss") || (base(&b) == *n && a == "vss"));
            if let Some((_, k)) = hit {
                let name = l.split_whitespace().next().unwrap();
                out += &format!("{name} {a} {b} {:.6}f\n", x * k * 1e15);
                continue;
            }
        }
        out += l;
        out.push('\n');
    }
    Ok((out, out_nets))
}

/// Magic writes every gate finger of a multi-finger MOS as its own `ng=1` device (with its own ad/as).  The kit's
/// model is not invariant under that split: sg13_lv_nmos has `cfrw = 2e-16 / ng` (outer fringe per device, not per
/// finger), so the varactor (w 80 um, ng 80) drawn exactly as the kit PCell draws it reads 124.6 / 73.2 fF Cgg at
/// vtune 0.3 / 0.9 V as `ng=80` but 155.9 / 104.5 fF as 80 `ng=1` devices (ngspice AC at 20 GHz, gate at 1.2 V):
/// 31 fF per side that no wire causes.  This puts the fingers back together the way the schematic (and the PCell)
/// describes the device: for each schematic instance with ng > 1, the extracted devices with its terminals (d/s
/// either way; on an RC netlist the base net before Magic's `.tN` node suffix), its l and its finger width are
/// merged per distinct terminal-node set into one device `w = n wf ng = n` without ad/as/pd/ps (the kit computes
/// them from ng, as for the schematic).  Errors unless the merged finger count equals each instance's ng.
/// Returns (text, devices merged away).
pub fn merge_fingers(text: &str, v: &Vco) -> Result<(String, usize)> {
    let insts = layout::instances(&v.core_subckt(), CELL)?;
    let base = |n: &str| n.split('.').next().unwrap_or(n).to_string();
    let mut multi = vec![];
    for i in insts.iter().filter(|i| i.model == "sg13_lv_nmos" && i.params.get("ng").copied().unwrap_or(1.0) > 1.5) {
        if i.params.get("m").copied().unwrap_or(1.0) > 1.5 { bail!("merge_fingers: X{} has both ng and m", i.name); }
        let ng = i.params["ng"].round() as usize;
        let wf = i.params["w"] / ng as f64;
        multi.push((i.clone(), ng, wf));
    }
    // groups: (instance index, d node, g node, s node, b node) -> (count, first line index)
    let mut groups: Vec<((usize, String, String, String, String), usize)> = vec![];
    let mut drop = vec![false; text.lines().count()];
    let mut first_line: Vec<usize> = vec![];
    let lines: Vec<&str> = text.lines().collect();
    for (li, l) in lines.iter().enumerate() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() < 6 || !t[0].starts_with(['X', 'x']) || t[5] != "sg13_lv_nmos" { continue; }
        let par = |k: &str| t.iter().find_map(|x| x.strip_prefix(&format!("{k}="))).map(|x| super::layout::num_pub(x));
        let (Some(Ok(w)), Some(Ok(ll))) = (par("w"), par("l")) else { continue };
        let (d, g, s_, b) = (t[1], t[2], t[3], t[4]);
        for (k, (i, _ng, wf)) in multi.iter().enumerate() {
            let (id, ig, is, ib) = (&i.nets[0], &i.nets[1], &i.nets[2], &i.nets[3]);
            if (w - wf).abs() > 1e-9 || (ll - i.params["l"]).abs() > 1e-9 || &base(g) != ig || &base(b) != ib { continue; }
            let (dd, ss) = if &base(d) == id && &base(s_) == is { (d, s_) } else if &base(d) == is && &base(s_) == id { (s_, d) } else { continue };
            let key = (k, dd.to_string(), g.to_string(), ss.to_string(), b.to_string());
            match groups.iter_mut().find(|(kk, _)| *kk == key) {
                Some((_, n)) => { *n += 1; drop[li] = true; }
                None => { groups.push((key, 1)); first_line.push(li); }
            }
            break;
        }
    }
    for (k, (i, ng, _)) in multi.iter().enumerate() {
        let n: usize = groups.iter().filter(|((kk, ..), _)| *kk == k).map(|(_, n)| n).sum();
        if n != *ng { bail!("merge_fingers: X{} (ng {ng}) has {n} extracted fingers", i.name); }
    }
    let mut out = String::new();
    let mut merged = 0;
    for (li, l) in lines.iter().enumerate() {
        if drop[li] { merged += 1; continue; }
        if let Some(gi) = first_line.iter().position(|x| *x == li) {
            let ((k, d, g, s_, b), n) = &groups[gi];
            let (i, _, wf) = &multi[*k];
            let name = l.split_whitespace().next().unwrap();
            out += &format!("{name} {d} {g} {s_} {b} sg13_lv_nmos w={:.4}u l={:.4}u ng={n}\n", wf * *n as f64 * 1e6, i.params["l"] * 1e6);
        } else { out += l; out.push('\n'); }
    }
    Ok((out, merged))
}

/// DRC + LVS + extraction + guard-ring script of the default core.  Prints a summary; true if all pass.
pub fn run() -> Result<bool> { run_for(&Vco::default(), &sim::build_root().join("vco")) }

/// `run` for any `Vco`, everything under `root` (views/, verify/); the default's is build/vco.
pub fn run_for(v: &Vco, root: &Path) -> Result<bool> {
    let v = v.clone();
    let (l, gds, cdl) = views_for(&v, &root.join("views"))?;
    let bb = l.cell.bbox().unwrap();
    let ports = layout::ports(&v);
    let pr: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    println!("  vco layout: {} x {} um = {:.4} mm2 (guard ring {:.1} x {:.1} um)", bb.w() / 1000, bb.h() / 1000, bb.area() as f64 * 1e-12,
        l.ring_outer.w() as f64 / 1e3, l.ring_outer.h() as f64 / 1e3);
    let dir = root.join("verify");
    // Magic gets the copy without the spiral (it has no inductor device and would short tp, tm, vdd)
    let ext_gds = root.join("views/vco_core_nospiral.gds");
    layout::layout_with(&v, false)?.cell.write_gds(&ext_gds)?;
    let (drc, lvsr, ext) = std::thread::scope(|s| {
        let a = s.spawn(|| verify::drc::run_drc(&gds, &dir.join("drc")));
        let b = s.spawn(|| lvs::run_lvs_mode(&gds, &cdl, &dir.join("lvs"), Some(CELL), true));
        let c = s.spawn(|| { let t0 = std::time::Instant::now(); (extract_c(&ext_gds, &pr, &dir.join("ext")), t0.elapsed().as_secs_f64()) });
        (a.join().expect("drc"), b.join().expect("lvs"), c.join().expect("ext"))
    });
    let (drc, lvsr) = (drc?, lvsr?);
    println!("  vco layout: {}", drc.summary());
    println!("  vco layout: LVS {:?} ({:.1} s)", lvsr.outcome, lvsr.seconds);
    let mut ok = drc.clean() && lvsr.outcome.is_match();
    let (ext, ext_s) = ext;
    match &ext {
        Ok((p, text, swapped)) => {
            let (t, ne, nn, nm) = fix_extracted(text, &v)?;
            println!("  vco layout: {nm} single-finger devices merged back into their ng > 1 devices (varactors, switches)");
            let npn_ok = t.lines().filter(|l| l.to_lowercase().contains("npn13g2")).all(|l| l.contains("le=0.9u") && l.contains("we=70n") && l.contains("tail"));
            println!("  vco layout: npn13G2 le/we swap seen on {swapped} devices and swapped back; after all fixes every npn has le=0.9u we=70n and its emitter on tail: {npn_ok}");
            ok &= *swapped == 2 && npn_ok;
            let out = p.with_file_name(format!("{CELL}.fixed.spice"));
            std::fs::write(&out, &t)?;
            let nc = t.lines().filter(|l| l.starts_with(['C', 'c'])).count();
            println!("  vco layout: extracted ({:.1} s) {nc} parasitic C (no R); npn fixes: {ne} dangling emitters joined to tail, {nn} Nx restored -> {}",
                ext_s, out.display());
            println!("  vco layout: extracted tank parasitics: {}", tank_cap_summary(&t, v.bank_bits));
            if ne != 2 || nn != 2 { println!("  vco layout: extraction fixes did not apply to both pair devices"); ok = false; }
        }
        Err(e) => { println!("  vco layout: extraction FAILED: {e:#}"); ok = false; }
    }
    // the same with series R on the tank nets (used by the post-layout decks when present)
    let t0 = std::time::Instant::now();
    match extract_with(&ext_gds, &pr, &dir.join("ext_rc"), &["tp", "tm"]) {
        Ok((p, text, swapped)) => {
            let (t, ne, nn, _nm) = fix_extracted(&text, &v)?;
            // the tank nets' couplings counted twice by extresist: ground C back to the C-only netlist's
            let c_only = std::fs::read_to_string(dir.join("ext").join(format!("{CELL}.fixed.spice"))).context("C-only netlist for the RC ground fix")?;
            let (t, g) = fix_rc_ground(&t, &c_only, &["tp", "tm"])?;
            for (n, gc, grc) in &g { println!("  vco layout: RC netlist {n} to vss {:.2} fF (couplings counted twice) -> {:.2} fF as the C-only netlist", grc * 1e15, gc * 1e15); }
            let nr = t.lines().filter(|l| l.starts_with(['R', 'r'])).count();
            let out = p.with_file_name(format!("{CELL}.fixed.spice"));
            std::fs::write(&out, &t)?;
            println!("  vco layout: RC extraction of tp, tm ({:.1} s): {nr} resistors; npn fixes {swapped} le/we, {ne} emitters, {nn} Nx -> {}", t0.elapsed().as_secs_f64(), out.display());
            if nr == 0 || ne != 2 || nn != 2 { println!("  vco layout: RC extraction incomplete"); ok = false; }
        }
        Err(e) => { println!("  vco layout: RC extraction FAILED: {e:#}"); ok = false; }
    }
    let t0 = std::time::Instant::now();
    let vio = check_ring(&gds, &dir.join("ring"))?;
    println!("  vco layout: guard-ring script {} ({:.1} s)", if vio.is_empty() { "clean".to_string() } else { format!("{} violations: {:?}", vio.len(), vio) },
        t0.elapsed().as_secs_f64());
    ok &= vio.is_empty();
    Ok(ok)
}

/// A flat copy of the body after `f`, with the spiral instance put back (the hierarchy the LVS needs).
fn with_spiral(l: &VcoLayout, c: Cell) -> Cell {
    let mut c = c;
    c.name = CELL.into();
    c.inst(&l.spiral, 0, 0, crate::layout::Orient::R0);
    c
}

/// The good core rebuilt the way the faults are (flat body + spiral): the LVS control of the fault runs.
pub fn rebuilt_good(l: &VcoLayout) -> Cell { with_spiral(l, l.body.flatten()) }

/// The core with the tail node shorted to vss (a Metal5 strap between the `tail` and `vss` labels).
pub fn fault_tail_short(l: &VcoLayout) -> Result<Cell> { Ok(with_spiral(l, crate::layout::faults::short_nets(&l.body, "tail", "vss")?)) }

/// The core with two neighbouring bank capacitors' TopMetal1 plates brought to 1.0 um (TM1.b: 1.64 um).
pub fn fault_bank_spacing(l: &VcoLayout) -> Result<Cell> {
    let mut c = l.body.flatten();
    // the closest pair of bank plates, one above the other
    let mut best: Option<(i64, usize, usize)> = None;
    for (i, (_, a)) in l.bank_plates.iter().enumerate() {
        for (j, (_, b)) in l.bank_plates.iter().enumerate() {
            if b.y0 > a.y1 && b.x0 < a.x1 && a.x0 < b.x1 {
                let g = b.y0 - a.y1;
                if best.map(|(bg, ..)| g < bg).unwrap_or(true) { best = Some((g, i, j)); }
            }
        }
    }
    let Some((_, i, j)) = best else { bail!("no pair of bank plates facing each other") };
    let (a, b) = (l.bank_plates[i].1, l.bank_plates[j].1);
    let k = c.shapes.iter().position(|s| s.layer == Metal::TM1.draw() && s.rect == a).ok_or_else(|| anyhow::anyhow!("bank plate {} not found", l.bank_plates[i].0))?;
    c.shapes[k].rect.y1 = b.y0 - 1000;
    Ok(with_spiral(l, c))
}

/// The core with the guard ring deleted (every p+ Activ piece that encloses the ring's inner edge removed).
pub fn fault_ring_deleted(l: &VcoLayout) -> Result<Cell> {
    let mut c = l.body.flatten();
    let n0 = c.shapes.len();
    let (o, i) = (l.ring_outer, l.ring_inner);
    c.shapes.retain(|s| !(s.layer == ly::ACTIV && o.contains(&s.rect) && !i.intersects(&s.rect)));
    if c.shapes.len() == n0 { bail!("no guard-ring Activ found"); }
    Ok(with_spiral(l, c))
}

/// The layers the guard-ring script counts as core devices for its clearance rule (GR.4, cells/vco/guard_ring.py).
const RING_CORE_LAYERS: [(i16, i16); 12] = [(1, 0), (5, 0), (7, 0), (28, 0), (31, 0), (32, 0), (26, 0), (33, 0), (51, 0), (36, 0), (129, 0), (128, 0)];

/// How far the core devices sit beyond the generator's clearance [nm]: the smallest gap, over the four sides, between
/// the ring's inner edge and the bounding box of the device shapes inside it, less `layout::RING_CLEAR` (0 when the
/// closest device is exactly at the clearance, as on the generated core: the tail row at the top).
pub fn ring_slack(l: &VcoLayout) -> Result<i64> {
    let f = l.body.flatten();
    let i = l.ring_inner;
    let core = |la: &crate::layout::Layer| RING_CORE_LAYERS.contains(&(la.layer, la.datatype));
    let rects = f.shapes.iter().filter(|s| core(&s.layer)).map(|s| s.rect)
        .chain(f.polys.iter().filter(|p| core(&p.layer) && !p.pts.is_empty()).map(|p| {
            let (xs, ys): (Vec<i64>, Vec<i64>) = p.pts.iter().copied().unzip();
            crate::layout::Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap())
        }));
    let bb = rects.filter(|r| i.contains(r)).reduce(|a, r| a.union(&r)).context("no core device inside the guard ring")?;
    let gap = (bb.x0 - i.x0).min(bb.y0 - i.y0).min(i.x1 - bb.x1).min(i.y1 - bb.y1);
    Ok(gap - layout::RING_CLEAR)
}

/// The core with the guard ring redrawn `d` nm inward on every side (same width, same contacts; the generated ring's
/// own shapes removed, nothing else touched).  `d = ring_slack + 5` puts it one grid step inside the clearance.
pub fn fault_ring_inward(l: &VcoLayout, d: i64) -> Result<Cell> {
    let mut c = l.body.flatten();
    let mut ring = Cell::new("ring");
    layout::draw_ring(&mut ring, l.ring_outer, l.ring_inner)?;
    for s in &ring.shapes {
        let k = c.shapes.iter().position(|x| x == s).with_context(|| format!("guard-ring shape {s:?} not in the core"))?;
        c.shapes.remove(k);
    }
    layout::draw_ring(&mut c, l.ring_outer.grow(-d), l.ring_inner.grow(-d))?;
    Ok(with_spiral(l, c))
}

/// The guard ring moved inward, one grid step (5 nm) inside the generator's clearance at the closest core device,
/// and the script's verdict (caught: GR.4 reported).  Also runs the same redraw exactly at the clearance, which must
/// pass (else the fault's result means nothing).  Under `root`/faults/ring_inward{,_at}.
pub fn fault_ring_inward_caught(v: &Vco, root: &Path) -> Result<(bool, Vec<script::Violation>)> {
    let (l, _gds, _cdl) = views_for(v, &root.join("views"))?;
    let slack = ring_slack(&l)?;
    if slack < 0 { bail!("the generated guard ring is {} nm inside its own clearance", -slack); }
    let dir = root.join("faults");
    let run = |name: &str, d: i64| -> Result<Vec<script::Violation>> {
        let mut c = fault_ring_inward(&l, d)?;
        c.name = CELL.into();
        let p = dir.join(name).join(format!("{CELL}.gds"));
        c.write_gds(&p)?;
        check_ring(&p, &dir.join(name).join("ring"))
    };
    let at = run("ring_inward_at", slack)?;
    println!("  vco faults: ring redrawn {slack} nm inward (exactly at the {} um clearance) -> {} script violations", layout::RING_CLEAR as f64 / 1e3, at.len());
    if !at.is_empty() { bail!("the guard ring drawn exactly at its clearance fails the script: {at:?}"); }
    let bad = run("ring_inward", slack + 5)?;
    println!("  vco faults: ring moved {} nm inward (5 nm inside the clearance) -> {} script violations {:?}", slack + 5, bad.len(),
        bad.iter().map(|v| &v.rule).collect::<Vec<_>>());
    Ok((bad.iter().any(|v| v.rule == "GR.4"), bad))
}

/// `lobench faults` group: the VCO guard ring moved inward past the generator's clearance -> ring script (GR.4).
pub fn ring_inward_faults() -> Result<Vec<(String, String, bool)>> {
    let (caught, _) = fault_ring_inward_caught(&Vco::default(), &sim::build_root().join("vco_ring"))?;
    Ok(vec![("VCO guard ring 5 nm inside its clearance".into(), "ring script".into(), caught)])
}

/// Plant the three VCO layout faults in copies and run their checkers: (fault, checker, caught).
pub fn layout_faults() -> Result<Vec<(String, String, bool)>> { layout_faults_for(&Vco::default(), &sim::build_root().join("vco")) }

/// `layout_faults` planted in any `Vco`'s layout, everything under `root` (views/, faults/).
pub fn layout_faults_for(v: &Vco, root: &Path) -> Result<Vec<(String, String, bool)>> {
    let (l, _gds, cdl) = views_for(v, &root.join("views"))?;
    let dir = root.join("faults");
    let write = |name: &str, c: &Cell| -> Result<PathBuf> {
        let mut c = c.clone();
        c.name = CELL.into();
        let p = dir.join(name).join(format!("{CELL}.gds"));
        c.write_gds(&p)?;
        Ok(p)
    };
    let g_short = write("tail_short", &fault_tail_short(&l)?)?;
    let g_space = write("bank_spacing", &fault_bank_spacing(&l)?)?;
    let g_ring = write("ring_deleted", &fault_ring_deleted(&l)?)?;
    // the generic open (the tail island's cuts removed) and a mis-sized device (the first
    // transistor channel of the core 20 nm wider)
    let g_open = write("tail_open", &with_spiral(&l, crate::layout::faults::open_net(&l.body, "tail")?))?;
    let g_wide = write("widen_device", &with_spiral(&l, crate::layout::faults::widen_device(&l.body, 0, 20)?))?;
    // control: the good core rebuilt the same way must match, or a "caught" fault proves nothing
    let g_good = write("control", &rebuilt_good(&l))?;
    let ctl = lvs::run_lvs_mode(&g_good, &cdl, &dir.join("control/lvs"), Some(CELL), true)?;
    println!("  vco faults: control (good core rebuilt as the faults are) -> LVS {:?}", ctl.outcome);
    if !ctl.outcome.is_match() { bail!("the rebuilt good core does not pass LVS: fault results would mean nothing"); }
    let (r_lvs, r_drc, r_ring, r_open, r_wide) = std::thread::scope(|s| {
        let a = s.spawn(|| lvs::run_lvs_mode(&g_short, &cdl, &dir.join("tail_short/lvs"), Some(CELL), true));
        let b = s.spawn(|| verify::drc::run_drc(&g_space, &dir.join("bank_spacing/drc")));
        let c = s.spawn(|| check_ring(&g_ring, &dir.join("ring_deleted/ring")));
        let d = s.spawn(|| lvs::run_lvs_mode(&g_open, &cdl, &dir.join("tail_open/lvs"), Some(CELL), true));
        let e = s.spawn(|| lvs::run_lvs_mode(&g_wide, &cdl, &dir.join("widen_device/lvs"), Some(CELL), true));
        (a.join().expect("lvs"), b.join().expect("drc"), c.join().expect("ring"), d.join().expect("lvs"), e.join().expect("lvs"))
    });
    let (r_open, r_wide) = (r_open?, r_wide?);
    for (n, r) in [("tail open", &r_open), ("device widened", &r_wide)] {
        if let lvs::LvsOutcome::ToolFailure(w) = &r.outcome { bail!("LVS tool failure on the {n}: {w}"); }
        println!("  vco faults: {n} -> LVS {:?}", r.outcome);
    }
    let r_lvs = r_lvs?;
    if let lvs::LvsOutcome::ToolFailure(w) = &r_lvs.outcome { bail!("LVS tool failure on the tail short: {w}"); }
    let r_drc = r_drc?;
    let r_ring = r_ring?;
    println!("  vco faults: tail short -> LVS {:?}", r_lvs.outcome);
    println!("  vco faults: bank spacing -> {} (TM1.b {})", r_drc.summary(), r_drc.count("TM1.b"));
    println!("  vco faults: ring deleted -> {} script violations {:?}", r_ring.len(), r_ring.iter().map(|v| &v.rule).collect::<Vec<_>>());
    Ok(vec![
        ("VCO tail node shorted in layout".into(), "LVS".into(), matches!(r_lvs.outcome, lvs::LvsOutcome::Mismatch(_))),
        ("VCO cap bank spacing cut (TM1 1.0 um)".into(), "DRC".into(), r_drc.count("TM1.b") > 0),
        ("VCO guard ring deleted".into(), "ring script".into(), r_ring.iter().any(|v| v.rule == "GR.1")),
        ("VCO tail node opened in layout".into(), "LVS".into(), matches!(r_open.outcome, lvs::LvsOutcome::Mismatch(_))),
        ("VCO core device 20 nm wider".into(), "LVS".into(), matches!(r_wide.outcome, lvs::LvsOutcome::Mismatch(_))),
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn cdl_has_the_kit_inductor_and_expanded_devices() {
        let v = Vco::default();
        let c = layout::cdl(&v).unwrap();
        assert!(c.contains("\nLind tp tm vdd vss inductor3 w=10.000u s=3.000u"), "{c}");
        assert_eq!(c.lines().filter(|l| l.starts_with("Mmt_")).count(), v.tail_ratio as usize);
        assert!(c.contains("Qq1 tp tm tail vss npn13G2 Nx=2 le=0.9u we=0.07u"));
        assert!(!c.contains("vco_spiral"));
    }
    /// A Magic-like netlist: every ng > 1 device written as ng single fingers (d/s alternating, RC node suffixes on
    /// the varactor gates), everything else as in the schematic.
    fn split_netlist(v: &Vco, drop_one: bool) -> String {
        let mut out = String::new();
        let mut n = 0;
        for i in layout::instances(&v.core_subckt(), CELL).unwrap() {
            let ng = i.params.get("ng").copied().unwrap_or(1.0).round() as usize;
            if i.model == "sg13_lv_nmos" && ng > 1 {
                let k0 = if drop_one && (i.name == "vp" || i.name == "v1p") { 1 } else { 0 };
                for k in k0..ng {
                    let (d, s) = if k % 2 == 0 { (&i.nets[0], &i.nets[2]) } else { (&i.nets[2], &i.nets[0]) };
                    let g = if i.nets[1] == "tp" { format!("tp.t{}", 12 + k % 2) } else { i.nets[1].clone() };
                    out += &format!("X{n} {d} {g} {s} {} sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w={}u l=0.13u\n", i.nets[3], i.params["w"] / ng as f64 * 1e6);
                    n += 1;
                }
            } else {
                out += &format!("X{n} {} {}\n", i.nets.join(" "), i.model);
                n += 1;
            }
        }
        out
    }
    #[test]
    fn rc_ground_fix_removes_the_double_count_and_refuses_without_it() {
        // C-only: tp 10 fF to vss, 4 fF to a (total 14); RC: the 14 fF to vss on two R nodes plus the 4 fF coupling
        let c_only = "C1 tp vss 10f\nC2 tp a 4f\nC3 tm vss 10f\nC4 tm c 4f\n";
        let rc = "R1 tp tp.n1 1\nC1 tp.n1 vss 7f\nC2 tp vss 7f\nC3 tp a 4f\nR2 tm tm.n1 1\nC4 tm.n1 vss 14f\nC5 tm c 4f\nC6 a vss 3f\n";
        let (t, g) = fix_rc_ground(rc, c_only, &["tp", "tm"]).unwrap();
        assert!((cap_between(&t, "tp.n1", Some("vss")) - 5e-15).abs() < 1e-20, "{t}");
        assert!((cap_between(&t, "tp", Some("vss")) - 5e-15).abs() < 1e-20);
        assert!((cap_between(&t, "tm.n1", Some("vss")) - 10e-15).abs() < 1e-20);
        assert!((cap_between(&t, "tp", Some("a")) - 4e-15).abs() < 1e-20, "couplings kept");
        assert!((cap_between(&t, "a", Some("vss")) - 3e-15).abs() < 1e-20, "other nets untouched");
        assert!(t.contains("R1 tp tp.n1 1"));
        assert_eq!(g.len(), 2);
        // an RC netlist without the double count (ground = C-only ground) is refused, not scaled again
        let clean = "C1 tp.n1 vss 5f\nC2 tp vss 5f\nC3 tp a 4f\nC4 tm.n1 vss 10f\nC5 tm c 4f\n";
        assert!(fix_rc_ground(clean, c_only, &["tp", "tm"]).is_err());
    }
    #[test]
    fn merge_fingers_restores_ng_and_refuses_a_wrong_count() {
        let v = Vco::direct_varactor();
        let (t, merged) = merge_fingers(&split_netlist(&v, false), &v).unwrap();
        let mos: Vec<&str> = t.lines().filter(|l| l.contains("ng=")).collect();
        // varactor tp side: two RC nodes -> two devices (40 + 40); tm side one (80); switches 2, 4, 8 -> one each
        assert!(mos.iter().any(|l| l.contains("vtune tp.t12 vtune vss sg13_lv_nmos w=40.0000u l=0.1300u ng=40")), "{t}");
        assert!(mos.iter().any(|l| l.contains("vtune tm vtune vss sg13_lv_nmos w=80.0000u l=0.1300u ng=80")), "{t}");
        assert!(mos.iter().any(|l| l.contains("a3 b3 c3 vss sg13_lv_nmos w=96.0000u l=0.1300u ng=8")), "{t}");
        assert_eq!(merged, (80 - 2) + (80 - 1) + 1 + 3 + 7);
        // one varactor finger missing: refused
        assert!(merge_fingers(&split_netlist(&v, true), &v).is_err());
    }
    #[test]
    fn merge_fingers_on_the_cross_varactor() {
        let v = Vco::default();
        let (t, merged) = merge_fingers(&split_netlist(&v, false), &v).unwrap();
        let mos: Vec<&str> = t.lines().filter(|l| l.contains("ng=")).collect();
        // v1p: gate on two RC nodes of tp -> 12 + 11 fingers; v1m one device; switches 9 um per LSB
        assert!(mos.iter().any(|l| l.contains("x1p tp.t12 x1p vss sg13_lv_nmos w=12.2400u l=0.1300u ng=12")), "{t}");
        assert!(mos.iter().any(|l| l.contains("x1m tm x1m vss sg13_lv_nmos w=23.4600u l=0.1300u ng=23")), "{t}");
        assert!(mos.iter().any(|l| l.contains("a3 b3 c3 vss sg13_lv_nmos w=72.0000u l=0.1300u ng=8")), "{t}");
        assert_eq!(merged, (23 - 2) + (23 - 1) + 1 + 3 + 7);
        assert!(merge_fingers(&split_netlist(&v, true), &v).is_err());
    }
    #[test]
    fn cap_summary_reads_units() {
        let t = "C1 a0 c0 1.5f\nC2 c0 a0 0.5f\nC3 tp vss 2p\nX1 a0 c0 foo\n";
        assert!((cap_between(t, "a0", Some("c0")) - 2e-15).abs() < 1e-20);
        assert!((cap_between(t, "tp", None) - 2e-12).abs() < 1e-18);
        assert_eq!(cap_between(t, "tm", None), 0.0);
    }
    #[test]
    fn write_nospiral() { layout::layout_with(&Vco::default(), false).unwrap().cell.write_gds(&sim::build_root().join("vco/views/vco_core_nospiral.gds")).unwrap(); views().unwrap(); }
    #[test]
    fn faults_change_the_layout() {
        let (l, _, _) = views().unwrap();
        let n = rebuilt_good(&l).flatten().shapes.len();
        assert!(fault_tail_short(&l).unwrap().flatten().shapes.len() > n);
        assert!(fault_ring_deleted(&l).unwrap().flatten().shapes.len() < n);
        let f = fault_bank_spacing(&l).unwrap().flatten();
        assert_eq!(f.shapes.len(), n);
        assert_ne!(f.shapes, rebuilt_good(&l).flatten().shapes);
    }
    /// The guard-ring clearance rule (GR.4, about 3 s of KLayout per run): the ring redrawn exactly at the generator's
    /// clearance passes, the ring one grid step (5 nm) inside it fails GR.4 and nothing else; the generated core is at
    /// the clearance (slack 0: the tail row at the top), so the good layout is the at-clearance case.
    #[test]
    fn ring_moved_inward_fails_the_script_at_clearance_passes() {
        let root = sim::build_root().join("vco_ring_test");
        let (caught, bad) = fault_ring_inward_caught(&Vco::default(), &root).unwrap();
        assert!(caught, "{bad:?}");
        assert!(bad.iter().all(|v| v.rule == "GR.4"), "{bad:?}");
        let (l, g, _) = views_for(&Vco::default(), &root.join("views")).unwrap();
        assert_eq!(ring_slack(&l).unwrap(), 0);
        assert!(check_ring(&g, &root.join("good_ring")).unwrap().is_empty());
        // the redraw of the ring at d = 0 is the generated ring itself
        let mut same = fault_ring_inward(&l, 0).unwrap().flatten().shapes;
        let mut good = rebuilt_good(&l).flatten().shapes;
        let key = |s: &crate::layout::Shape| (s.layer.layer, s.layer.datatype, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1);
        same.sort_by_key(key); good.sort_by_key(key);
        assert_eq!(same, good);
    }
}

/// Post-layout tuning at typ: the bench's tuning decks with `vco_core` replaced by the extracted core (Magic
/// devices + parasitic C, npn fixes applied) plus our spiral model between tp, tm and vdd (the spiral is not in
/// Magic's copy).  Needs `run()` first (reads build/vco/verify/ext/vco_core.fixed.spice).  Prints and returns
/// (band, vtune, f schematic, f extracted) with the bench's step calibration applied to both.
pub fn post_layout_shift(bands: &[u32]) -> Result<Vec<(u32, f64, f64, f64)>> { post_layout_shift_at(&crate::pdk::corners::Corner::TYP, bands) }

/// `post_layout_shift` at any corner (the parasitic C is the same; the devices take the corner's models).
pub fn post_layout_shift_at(corner: &crate::pdk::corners::Corner, bands: &[u32]) -> Result<Vec<(u32, f64, f64, f64)>> {
    post_layout_shift_opts(corner, bands, &super::bench::VT_POST, None)
}

/// `post_layout_shift_at` at the vtune points `vts`; `keep_c` (diagnosis): keep only the parasitic capacitors for
/// which it returns true (e.g. none: Magic's devices alone, to separate device-model from wiring effects).
pub fn post_layout_shift_opts(corner: &crate::pdk::corners::Corner, bands: &[u32], vts: &[f64], keep_c: Option<&dyn Fn(&str, &str) -> bool>) -> Result<Vec<(u32, f64, f64, f64)>> {
    let v = Vco::default();
    let rc = sim::build_root().join("vco/verify/ext_rc/vco_core.fixed.spice");
    let (ext_p, kind) = if rc.exists() { (rc, "devices + C + series R on tp/tm") } else { (sim::build_root().join("vco/verify/ext/vco_core.fixed.spice"), "devices + C only") };
    let ext = std::fs::read_to_string(&ext_p).context("no extracted core: run the layout sign-off first")?;
    println!("  vco post-layout: extracted core {} ({kind})", ext_p.display());
    let decks = post_decks(&v, &ext, corner, bands, vts, keep_c, "")?;
    let res = sim::run_all(&decks);
    post_results(&v, &res, corner, bands, vts, "")
}

/// The post-layout decks of any `Vco` (its schematic core and its extracted core `ext`, the text of a fixed
/// Magic netlist of the same struct): per band one schematic deck (`sch{tag}`) and one extracted (`post{tag}`).
pub fn post_decks(v: &Vco, ext: &str, corner: &crate::pdk::corners::Corner, bands: &[u32], vts: &[f64], keep_c: Option<&dyn Fn(&str, &str) -> bool>, tag: &str) -> Result<Vec<sim::Deck>> {
    use super::bench::{self, TranOpts};
    let start = ext.find(".subckt vco_core").ok_or_else(|| anyhow::anyhow!("no .subckt vco_core in the extracted netlist"))?;
    let end = ext[start..].find(".ends").map(|i| start + i).ok_or_else(|| anyhow::anyhow!("no .ends"))?;
    let body: String = match keep_c {
        None => ext[start..end].to_string(),
        Some(k) => ext[start..end].lines().filter(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            !(l.starts_with(['C', 'c']) && t.len() >= 4) || k(t[1], t[2])
        }).map(|l| format!("{l}\n")).collect(),
    };
    let body = body.as_str();
    // Magic leaves the rppd bodies as nodes with capacitors only (marked **FLOATING): ngspice finds the matrix
    // singular at the operating point and the run is discarded.  A 1 Gohm leak to vss per such node fixes the DC
    // point (bench-side only; at 20 GHz it is an open).
    let dev_nodes: std::collections::BTreeSet<&str> = body.lines().filter(|l| l.starts_with(['X', 'x'])).flat_map(|l| l.split_whitespace().skip(1)).collect();
    let mut floating: Vec<String> = vec![];
    // (found on the full extracted body: a diagnosis subset of the capacitors must not hide them)
    for l in ext[start..end].lines().filter(|l| l.contains("**FLOATING")) {
        for n in l.split_whitespace().skip(1).take(2) {
            if !dev_nodes.contains(n) && n != "vss" && !floating.iter().any(|f| f == n) { floating.push(n.to_string()); }
        }
    }
    let leaks: String = floating.iter().enumerate().map(|(i, n)| format!("Rleak{i} {n} vss 1e9\n")).collect();
    let post = format!("{}{body}* floating extraction nodes (rppd bodies): DC leaks\n{leaks}* the spiral (not in the extracted copy): our model, as in the schematic\nXind tp tm vdd vss vco_spiral\n.ends vco_core\n",
        v.spiral.lumped().subckt_ct("vco_spiral"));
    println!("  vco post-layout{tag}: {} floating extraction nodes given a 1 Gohm DC leak to vss", floating.len());
    let sch = v.core_subckt();
    let o = TranOpts::default();
    let mut decks = vec![];
    for &b in bands {
        decks.push(bench::tuning_deck(v, corner, b, vts, &o, &format!("sch{tag}")));
        let mut d = bench::tuning_deck(v, corner, b, vts, &o, &format!("post{tag}"));
        if !d.text.contains(&sch) { bail!("tuning deck does not hold the schematic core verbatim"); }
        d.text = d.text.replace(&sch, &post);
        decks.push(d);
    }
    Ok(decks)
}

/// Reads the results of `post_decks` (same `tag`): prints and returns (band, vtune, f schematic, f extracted), both
/// with the bench's step calibration; then KVCO per band (schematic and extracted, the secants between the points).
pub fn post_results(v: &Vco, res: &[sim::RunResult], corner: &crate::pdk::corners::Corner, bands: &[u32], vts: &[f64], tag: &str) -> Result<Vec<(u32, f64, f64, f64)>> {
    post_results_sch(v, res, corner, bands, vts, tag, tag)
}

/// `post_results` with the schematic decks of another tag (`sch_tag`; diagnosis runs that change only the extracted side).
pub fn post_results_sch(v: &Vco, res: &[sim::RunResult], corner: &crate::pdk::corners::Corner, bands: &[u32], vts: &[f64], tag: &str, sch_tag: &str) -> Result<Vec<(u32, f64, f64, f64)>> {
    use super::bench;
    let _ = v;
    let mut out = vec![];
    println!("  vco post-layout{tag} tuning at {} (extracted core + spiral model; f x {:.4} step calibration):", corner.name(), bench::STEP_CAL);
    println!("  band  vtune  f sch GHz  f ext GHz  shift %");
    for &b in bands {
        let get = |case: &str, tag: &str| res.iter().find(|r| r.case == format!("{case}{tag}_{}_b{b}", corner.name())).ok_or_else(|| anyhow::anyhow!("no result {case}{tag} b{b}"));
        let (rs, rp) = (get("sch", sch_tag)?, get("post", tag)?);
        for (i, vt) in vts.iter().enumerate() {
            // a schematic point that gave no f is reported as NaN (a variant may not start); the check fails on it
            let fs = rs.get(&format!("f_{i}")).map(|f| f * bench::STEP_CAL).unwrap_or(f64::NAN);
            // no f: the bench counts cycles_in() crossings (sized for f > 15 GHz) inside its window, so a core
            // that oscillates (a_i is printed) below about 12 GHz gives none; reported as NaN
            let fp = rp.get(&format!("f_{i}")).map(|f| f * bench::STEP_CAL).unwrap_or(f64::NAN);
            let (asch, ap) = (rs.get(&format!("a_{i}")).unwrap_or(f64::NAN), rp.get(&format!("a_{i}")).unwrap_or(f64::NAN));
            println!("  {b:4}  {vt:5.2}  {:9.3}  {:9.3}  {:7.2}  (amplitude sch {asch:.3} / extracted {ap:.3} V)", fs / 1e9, fp / 1e9, (fp / fs - 1.0) * 100.0);
            out.push((b, *vt, fs, fp));
        }
    }
    for &b in bands {
        let pts: Vec<&(u32, f64, f64, f64)> = out.iter().filter(|x| x.0 == b).collect();
        let k = |sel: fn(&(u32, f64, f64, f64)) -> f64| pts.windows(2).map(|w| format!("{:.2}", (sel(w[1]) - sel(w[0])) / (w[1].1 - w[0].1) / 1e9)).collect::<Vec<_>>().join("/");
        println!("  band {b:2}: KVCO GHz/V sch {} ext {}", k(|x| x.2), k(|x| x.3));
    }
    Ok(out)
}

/// Extracts any `Vco`'s core into `dir` (layout without the spiral, Magic C and RC on tp/tm, the fixes of the
/// sign-off); no DRC or LVS (dev use: the layout generator itself refuses spacing conflicts).  Returns the fixed
/// RC netlist's text and the fixed C-only netlist's text.
pub fn extract_variant(v: &Vco, dir: &Path) -> Result<(String, String)> {
    let ports = layout::ports(v);
    let pr: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
    std::fs::create_dir_all(dir)?;
    let gds = dir.join("vco_core_nospiral.gds");
    layout::layout_with(v, false)?.cell.write_gds(&gds)?;
    let (_, text, swapped) = extract_c(&gds, &pr, &dir.join("ext"))?;
    let (tc, ne, nn, _) = fix_extracted(&text, v)?;
    if swapped != 2 || ne != 2 || nn != 2 { bail!("extraction fixes did not apply to both pair devices ({swapped} {ne} {nn})"); }
    std::fs::write(dir.join("ext/vco_core.fixed.spice"), &tc)?;
    let (_, text, _) = extract_with(&gds, &pr, &dir.join("ext_rc"), &["tp", "tm"])?;
    let (trc, ne, nn, _) = fix_extracted(&text, v)?;
    if ne != 2 || nn != 2 { bail!("RC extraction fixes did not apply"); }
    let trc = fix_rc_ground(&trc, &tc, &["tp", "tm"])?.0;
    std::fs::write(dir.join("ext_rc/vco_core.fixed.spice"), &trc)?;
    Ok((trc, tc))
}

/// Per-node parasitic table of an extracted (C-only) netlist [fF]: for each node in `nets`, its total and its
/// largest counterparts (diagnosis: which capacitance costs the top band).
pub fn node_cap_table(text: &str, nets: &[&str]) -> String {
    let mut s = String::new();
    for n in nets {
        let mut by: std::collections::BTreeMap<String, f64> = Default::default();
        for l in text.lines().filter(|l| l.starts_with(['C', 'c'])) {
            let t: Vec<&str> = l.split_whitespace().collect();
            if t.len() < 4 { continue; }
            let other = if t[1] == *n { t[2] } else if t[2] == *n { t[1] } else { continue };
            *by.entry(other.to_string()).or_default() += cap_between(l, t[1], Some(t[2]));
        }
        let tot: f64 = by.values().sum();
        let mut v: Vec<(String, f64)> = by.into_iter().collect();
        v.sort_by(|a, b| b.1.partial_cmp(&a.1).unwrap());
        s += &format!("  {n:6} total {:6.2} fF:", tot * 1e15);
        for (o, c) in v.iter().take(8) { s += &format!(" {o} {:.2}", c * 1e15); }
        s.push('\n');
    }
    s
}


/// Post-layout band check (part of the long `lobench signoff vco`; needs `run()` first): bands 0, 7, 8 and 15 at
/// vtune 0.3/0.6/0.9 V at typ, schematic and extracted.  Fails unless every extracted point oscillates and counts,
/// the largest shift is within the design row `post_layout_shift`, and the extracted ends of the range and the 7-8 overlap meet the
/// spec rows tuning_high, tuning_low and band_overlap (as `Extracted` figures; bands 1-6 and 9-14 are not run
/// post-layout, so the overlap figure covers the middle pair only).
pub fn post_layout_check() -> Result<bool> {
    use super::bench::BandCurve;
    use crate::pdk::corners::Corner;
    use crate::spec::{Figure, View};
    let v = Vco::default();
    let top = v.bands() - 1;
    let mid = v.bands() / 2;
    let bands = [0, mid - 1, mid, top];
    let r = post_layout_shift(&bands)?;
    let mut ok = true;
    let worst = r.iter().map(|(_, _, fs, fp)| ((fp / fs - 1.0) * 100.0).abs()).fold(0.0, |a: f64, x| if x.is_nan() { f64::INFINITY } else { a.max(x) });
    println!("  vco post-layout: largest |shift| {worst:.2} % (row post_layout_shift)");
    let curve = |b: u32| BandCurve { band: b, vt: r.iter().filter(|x| x.0 == b).map(|x| x.1).collect(), f: r.iter().filter(|x| x.0 == b).map(|x| x.3).collect(),
        amp: vec![], idd: 0.0, pout: vec![] };
    let (c0, ca, cb, ct) = (curve(0), curve(mid - 1), curve(mid), curve(top));
    let fig = |row: &str, value: f64| Figure { row: row.into(), bench: "vco_tuning".into(), corner: Corner::TYP.name(), view: View::Extracted, value };
    let figs = vec![fig("tuning_high", c0.fmax() / 1e9), fig("tuning_low", ct.fmin() / 1e9), fig("band_overlap", super::bench::overlap_pct(&ca, &cb)),
        Figure { row: "post_layout_shift".into(), bench: "vco_post".into(), corner: Corner::TYP.name(), view: View::Extracted, value: worst }];
    let any_nan = figs.iter().any(|f| !f.value.is_finite()) || r.iter().any(|x| !x.3.is_finite());
    if any_nan { println!("  vco post-layout: a point gave no frequency: FAIL"); ok = false; }
    ok &= crate::spec::check(&figs)?;
    // the extracted view of the tuning rows, for the datasheet (the drawn design's only)
    crate::spec::save_figures("vco_post", &figs)?;
    Ok(ok)
}
