//! Re-analyse finished pll_spur runs (`PLL_SPUR_BUILD` = their build root); `--ignored`.
use lobench::cells::pll::{common::Loop, spur};
use lobench::pdk::corners::Corner;
#[test]
#[ignore]
fn pll_spur_from_dirs() {
    let root = std::path::PathBuf::from(std::env::var("PLL_SPUR_BUILD").unwrap());
    for c in spur::corners() {
        for sfx in ["", "_tpump"] {
            let run = root.join("pll_spur").join(format!("{}{sfx}", c.name()));
            let reset = root.join("pll_spur_reset").join(c.name());
            let log = std::fs::read_to_string(reset.join("deck.log")).unwrap_or_default();
            let g = |k: &str| log.lines().find_map(|l| l.strip_prefix(&format!("LOBENCH {k} ")).and_then(|v| v.trim().parse::<f64>().ok()));
            let rs = match (g("wdn"), g("wup")) { (Some(a), Some(b)) => 0.5 * (a + b), _ => f64::NAN };
            match spur::from_dirs(&Loop::default(), c, &run, &root.join("pll_spur_table").join(c.name()), rs) {
                Ok(s) => s.print(),
                Err(e) => println!("  {} {sfx}: {e}", c.name()),
            }
        }
    }
    let _ = Corner::TYP;
}
