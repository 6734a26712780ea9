//! A wrong kit is a clear error before any run: `PDK_ROOT` or `PDK` naming a kit that is not
//! on the machine (the made-up name `nokit`) stops `lobench` with the missing path named.
use std::process::Command;

fn lobench(root: Option<&str>, pdk: Option<&str>) -> (i32, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_lobench"));
    c.args(["signoff", "mirror", "--short"]).env("LOBENCH_BUILD", lobench::sim::build_root().join("wrong_kit"));
    match root { Some(r) => { c.env("PDK_ROOT", r); } None => { c.env_remove("PDK_ROOT"); } }
    match pdk { Some(p) => { c.env("PDK", p); } None => { c.env_remove("PDK"); } }
    let o = c.output().unwrap();
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stderr).into_owned() + &String::from_utf8_lossy(&o.stdout))
}

#[test]
fn nokit_is_a_clear_error() {
    let (code, out) = lobench(Some("/nokit"), Some("ihp-sg13g2"));
    assert_eq!(code, 2, "{out}");
    assert!(out.contains("/nokit/ihp-sg13g2") && !out.contains("== signoff"), "{out}");
    let root = lobench::sim::pdk_root();
    let (code, out) = lobench(Some(root.to_str().unwrap()), Some("nokit"));
    assert_eq!(code, 2, "{out}");
    assert!(out.contains(&format!("{}/nokit", root.display())) && out.contains("PDK=nokit") && !out.contains("== signoff"), "{out}");
}

#[test]
fn kit_check_in_isolation() {
    let root = lobench::sim::pdk_root();
    assert!(lobench::pdk::check_kit_in(&root, Some("ihp-sg13g2")).unwrap().is_none());
    assert!(lobench::pdk::check_kit_in(&root, None).unwrap().is_none());
    assert!(lobench::pdk::check_kit_in(std::path::Path::new("/nokit"), None).is_err());
    assert!(lobench::pdk::check_kit_in(&root, Some("nokit")).is_err());
}
