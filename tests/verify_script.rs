//! The layout-rule script hook on a real KLayout run: the example keep-out rule passes on a box clear of
//! Metal2, fails where the mirror's `out` riser is, and a crashing script is an error, not a clean result.
use lobench::cells::mirror;
use lobench::verify::script::run_layout_script;
use std::path::Path;

#[test]
fn layout_script_hook_reports_and_fails() {
    let v = mirror::write_views(&mirror::MirrorParams::default()).unwrap();
    let script = Path::new("tests/cases/m2_keepout.py");
    let dir = lobench::sim::build_root().join("verify_script");
    let clean = run_layout_script(script, &v.gds, &[("box", "0,0,2,2")], &dir).unwrap();
    assert!(clean.is_empty(), "{clean:?}");
    let hit = run_layout_script(script, &v.gds, &[("box", "0,0,10,10")], &dir).unwrap();
    assert!(!hit.is_empty());
    assert_eq!(hit[0].rule, "KO.1");
    // a script that dies (missing variable) must not read as clean
    assert!(run_layout_script(script, &v.gds, &[], &dir).is_err());
}
