//! Process facts: corners, devices, layers and rules of IHP SG13G2.
pub mod corners;

/// The one kit lobench signs off on; its folder under `PDK_ROOT`.
pub const KIT: &str = "ihp-sg13g2";

/// Check, before any run starts, that the kit named by the environment is on the machine:
/// `PDK_ROOT` (default /opt/pdk) must hold `ihp-sg13g2` with its ngspice and KLayout set-ups,
/// and a `PDK` that is set must name a kit that is there.  The error names the missing path.
/// `PDK` naming another kit that exists (a shell may start with `PDK=sky130A`) gives a note:
/// lobench always runs ihp-sg13g2 and passes `PDK=ihp-sg13g2` to its tools.
pub fn check_kit() -> anyhow::Result<Option<String>> {
    check_kit_in(&crate::sim::pdk_root(), std::env::var("PDK").ok().as_deref())
}

pub fn check_kit_in(root: &std::path::Path, pdk: Option<&str>) -> anyhow::Result<Option<String>> {
    let mut note = None;
    if let Some(p) = pdk.filter(|p| !p.is_empty()) {
        let named = root.join(p);
        if !named.is_dir() { anyhow::bail!("PDK={p}: no kit at {} (PDK_ROOT={}); lobench needs PDK={KIT}", named.display(), root.display()); }
        if p != KIT { note = Some(format!("PDK={p} is not the kit lobench signs off on: using {} (PDK={KIT} is passed to every tool)", root.join(KIT).display())); }
    }
    for sub in ["", "libs.tech/ngspice/.spiceinit", "libs.tech/klayout/tech"] {
        let path = root.join(KIT).join(sub);
        if !path.exists() { anyhow::bail!("the kit is not there: {} does not exist (PDK_ROOT={})", path.display(), root.display()); }
    }
    Ok(note)
}
