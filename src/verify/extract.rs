//! Magic RC extraction to a SPICE netlist, and the fixes its output needs:
//! - `wrap_ports`: Magic writes a flattened top as `.subckt top` with no ports; we give it the cell's ports.
//! - `fix_npn_le_we`: npn13G2 comes out with `le` and `we` swapped.
//! - `fix_npn_emitters`: the npn13G2 emitter node is left unconnected to the emitter metal (kit issue); the
//!   caller names the emitter net of each device from its collector and base nets (which do come out right).
//! - `fix_npn_nx`: an npn13G2 with Nx > 1 comes out as one single-emitter device; the caller gives Nx.

use super::run_tool;
use crate::sim::pdk_root;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The magicrc of the kit.
pub fn magicrc() -> PathBuf { pdk_root().join("ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc") }

/// The Tcl script (measured in toolchain-facts): resistance extraction, `ext2spice lvs` then thresholds reset.
pub fn magic_script(gds: &Path, top: &str, out: &str) -> String {
    format!("gds read {}\nload {top}\nselect top cell\nextract do resistance\nextract all\next2sim labels on\next2sim\nextresist all\n\
ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\next2spice extresist on\next2spice -o {out}\nquit -noprompt\n", gds.display())
}

/// Extract `top` of `gds` in `dir` (emptied first).  Writes `dir/<top>.magic.spice` (raw) and returns the text
/// after `wrap_ports(ports)` and `fix_npn_le_we`, also written to `dir/<top>.spice`.
pub fn extract(gds: &Path, top: &str, ports: &[&str], dir: &Path) -> Result<(PathBuf, String)> {
    if dir.exists() { std::fs::remove_dir_all(dir).ok(); }
    std::fs::create_dir_all(dir)?;
    let dir = &std::fs::canonicalize(dir)?;
    let gds = std::fs::canonicalize(gds).with_context(|| format!("extraction input {}", gds.display()))?;
    let raw = format!("{top}.magic.spice");
    std::fs::write(dir.join("extract.tcl"), magic_script(&gds, top, &raw))?;
    let rc = magicrc();
    let out = run_tool("magic", &["-dnull", "-noconsole", "-rcfile", rc.to_str().unwrap(), "extract.tcl"], dir, "magic.log")?;
    if out.code != Some(0) { bail!("magic exited with {:?}; see {}/magic.log", out.code, dir.display()); }
    for bad in ["Couldn't find cell", "could not be found", "Error reading", "No such file"] {
        if let Some(l) = out.text.lines().find(|l| l.contains(bad)) { bail!("magic: {} ({}/magic.log)", l.trim(), dir.display()); }
    }
    let text = std::fs::read_to_string(dir.join(&raw)).with_context(|| format!("magic wrote no {raw}; see {}/magic.log", dir.display()))?;
    let fixed = fix_npn_le_we(&wrap_ports(&text, top, ports)?);
    let p = dir.join(format!("{top}.spice"));
    std::fs::write(&p, &fixed)?;
    Ok((p, fixed))
}

/// Give the `.subckt top` line the ports `ports`, in this order (Magic's flattened top can have none, or its own order
/// and extra nets).  Each port must be a net of the subcircuit (Magic keeps label names).
pub fn wrap_ports(text: &str, top: &str, ports: &[&str]) -> Result<String> {
    let lines: Vec<&str> = text.lines().collect();
    let Some(start) = lines.iter().position(|l| { let t: Vec<&str> = l.split_whitespace().collect(); t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == top })
        else { bail!("wrap_ports: no .subckt {top}") };
    let end = lines[start..].iter().position(|l| l.trim_start().to_lowercase().starts_with(".ends")).map(|i| start + i)
        .ok_or_else(|| anyhow::anyhow!("wrap_ports: .subckt {top} has no .ends"))?;
    let existing: Vec<&str> = lines[start].split_whitespace().skip(2).collect();
    let body: Vec<&str> = lines[start + 1..end].iter().flat_map(|l| l.split_whitespace()).collect();
    for p in ports {
        if !body.contains(p) && !existing.contains(p) { bail!("wrap_ports: port '{p}' is not a net of {top} (is the label on the right layer?)"); }
    }
    let _ = existing;
    let mut out: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
    out[start] = format!(".subckt {top} {}", ports.join(" "));
    Ok(out.join("\n") + "\n")
}

fn is_npn_line(toks: &[&str]) -> bool {
    toks.first().map(|t| t.starts_with(['X', 'x', 'Q', 'q'])).unwrap_or(false)
        && toks.iter().any(|t| t.to_lowercase() == "npn13g2")
}

/// Swap the `le=` and `we=` values on npn13G2 lines.
pub fn fix_npn_le_we(text: &str) -> String {
    let mut out = String::new();
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        if is_npn_line(&toks) {
            let le = toks.iter().find_map(|t| t.strip_prefix("le="));
            let we = toks.iter().find_map(|t| t.strip_prefix("we="));
            if let (Some(le), Some(we)) = (le, we) {
                let nt: Vec<String> = toks.iter().map(|t| {
                    if t.starts_with("le=") { format!("le={we}") } else if t.starts_with("we=") { format!("we={le}") } else { t.to_string() }
                }).collect();
                out.push_str(&nt.join(" "));
                out.push('\n');
                continue;
            }
        }
        out.push_str(line);
        out.push('\n');
    }
    out
}

/// Connect dangling npn13G2 emitters.  An npn line is `X.. c b e sub npn13G2 ...`; its emitter node is dangling when
/// no other device or subcircuit call uses it.  `emitter_net(collector, base)` names the net it belongs to; the
/// dangling node is renamed to it everywhere (parasitic caps included).  Returns the text and how many were fixed;
/// errors if a dangling emitter gets no name.
pub fn fix_npn_emitters(text: &str, emitter_net: &dyn Fn(&str, &str) -> Option<String>) -> Result<(String, usize)> {
    // how often each node appears on element lines other than C/R parasitics
    let mut uses: BTreeMap<String, usize> = BTreeMap::new();
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        if toks.is_empty() || !toks[0].starts_with(['X', 'x', 'M', 'm', 'Q', 'q', 'D', 'd']) { continue; }
        for t in &toks[1..] { if !t.contains('=') { *uses.entry(t.to_string()).or_insert(0) += 1; } }
    }
    let mut rename: BTreeMap<String, String> = BTreeMap::new();
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        if !is_npn_line(&toks) || toks.len() < 5 { continue; }
        let (c, b, e) = (toks[1], toks[2], toks[3]);
        if uses.get(e).copied().unwrap_or(0) > 1 { continue; }
        match emitter_net(c, b) {
            Some(n) => { rename.insert(e.to_string(), n); }
            None => bail!("npn {} (c={c}, b={b}) has a dangling emitter {e} and no emitter net was given", toks[0]),
        }
    }
    let mut out = String::new();
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        if rename.is_empty() || toks.is_empty() || toks[0].starts_with('*') || toks[0].starts_with('.') && !toks[0].eq_ignore_ascii_case(".subckt") {
            out.push_str(line);
        } else {
            let nt: Vec<String> = toks.iter().map(|t| rename.get(*t).cloned().unwrap_or_else(|| t.to_string())).collect();
            out.push_str(&nt.join(" "));
        }
        out.push('\n');
    }
    Ok((out, rename.len()))
}

/// Magic extracts an npn13G2 with Nx > 1 as one single-emitter device (no `Nx`; measured on the kit PCell and on
/// ours).  `nx(collector, base)` gives the drawn emitter count; the device line gets `Nx=<n>` (replacing any Nx).
/// Returns the text and the number of lines changed.
pub fn fix_npn_nx(text: &str, nx: &dyn Fn(&str, &str) -> Option<u32>) -> (String, usize) {
    let mut out = String::new();
    let mut n = 0;
    for line in text.lines() {
        let toks: Vec<&str> = line.split_whitespace().collect();
        if is_npn_line(&toks) && toks.len() > 3 {
            if let Some(k) = nx(toks[1], toks[2]) {
                let mut nt: Vec<String> = toks.iter().filter(|t| !t.to_lowercase().starts_with("nx=")).map(|t| t.to_string()).collect();
                nt.push(format!("Nx={k}"));
                out.push_str(&nt.join(" "));
                out.push('\n');
                n += 1;
                continue;
            }
        }
        out.push_str(line);
        out.push('\n');
    }
    (out, n)
}

#[cfg(test)]
mod tests {
    use super::*;
    /// Shape of Magic's output for a kit npn13G2 (measured here): le/we swapped, emitter node a_n7_n90# used once.
    const NPN: &str = "* NGSPICE file created from t.ext - technology: ihp-sg13g2\n\n.subckt t\n\
X0 outp outn a_n7_n90# vss npn13g2 le=70n we=0.9u\n**devattr s=2520,388\nX1 outn outp a_9_n90# vss npn13g2 le=70n we=0.9u\n\
X2 tail bias vss vss sg13_lv_nmos w=2u l=1u\nC0 a_n7_n90# outp 0.1f\nC3 tail vss 0.35f\n.ends\n";

    #[test]
    fn le_we_are_swapped_back() {
        let t = fix_npn_le_we(NPN);
        assert!(t.contains("X0 outp outn a_n7_n90# vss npn13g2 le=0.9u we=70n"), "{t}");
        assert!(t.contains("X2 tail bias vss vss sg13_lv_nmos w=2u l=1u"));
    }
    #[test]
    fn dangling_emitters_join_the_named_net() {
        let (t, n) = fix_npn_emitters(NPN, &|c, _b| if c == "outp" || c == "outn" { Some("tail".into()) } else { None }).unwrap();
        assert_eq!(n, 2);
        assert!(t.contains("X0 outp outn tail vss npn13g2"));
        assert!(t.contains("X1 outn outp tail vss npn13g2"));
        assert!(t.contains("C0 tail outp 0.1f"));
        assert!(!t.contains("a_n7_n90#"));
        assert!(fix_npn_emitters(NPN, &|_, _| None).is_err());
    }
    #[test]
    fn connected_emitters_are_left_alone() {
        let s = ".subckt t\nX0 c b e vss npn13G2 le=0.9u we=70n\nX1 e g vss vss sg13_lv_nmos w=1u l=1u\n.ends\n";
        let (t, n) = fix_npn_emitters(s, &|_, _| None).unwrap();
        assert_eq!(n, 0);
        assert_eq!(t, s);
    }
    #[test]
    fn nx_is_set_from_the_caller() {
        let (t, n) = fix_npn_nx(NPN, &|c, _| (c == "outp").then_some(4));
        assert_eq!(n, 1);
        assert!(t.contains("X0 outp outn a_n7_n90# vss npn13g2 le=70n we=0.9u Nx=4\n"), "{t}");
        assert!(t.contains("X1 outn outp a_9_n90# vss npn13g2 le=70n we=0.9u\n"));
    }
    #[test]
    fn flattened_top_gets_ports() {
        let s = "* x\n.subckt mirror\nX0 out iref vss vss sg13_lv_nmos w=2u l=1u\nX1 iref iref vss vss sg13_lv_nmos w=2u l=1u\n.ends\n";
        let t = wrap_ports(s, "mirror", &["iref", "out", "vss"]).unwrap();
        assert!(t.contains(".subckt mirror iref out vss\n"));
        assert!(wrap_ports(s, "mirror", &["iref", "nope"]).is_err());
        // Magic's own port list (other order) is replaced by ours
        let t2 = wrap_ports(&t.replace("iref out vss", "vss out iref"), "mirror", &["iref", "out", "vss"]).unwrap();
        assert!(t2.contains(".subckt mirror iref out vss\n"));
        assert!(wrap_ports(s, "other", &["iref"]).is_err());
    }
}
