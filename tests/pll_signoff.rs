//! The PLL sign-off short form (what `lobench signoff pll --short` runs); slow, `--ignored`.
#[test]
#[ignore]
fn pll_signoff_short() {
    unsafe { std::env::set_var("LOBENCH_BUILD", "build/test_pll_signoff"); }
    let ok = lobench::cells::pll::signoff(true).unwrap();
    println!("pll signoff short: {}", if ok { "PASS" } else { "FAIL" });
}
