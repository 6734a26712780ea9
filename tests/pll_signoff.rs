//! The PLL sign-off short form (what `lobench signoff pll --short` runs); slow, `--ignored`.
#[test]
#[ignore]
fn pll_signoff_short() {
    let ok = lobench::cells::pll::signoff(true).unwrap();
    println!("pll signoff short: {}", if ok { "PASS" } else { "FAIL" });
}
