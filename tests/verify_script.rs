//! The layout-rule script hook on a real KLayout run: the example keep-out rule passes on a box clear of
//! Metal2, fails where the mirror's `out` riser is, and a crashing script is an error, not a clean result.
use lobench::cells::mirror;
use lobench::verify::script::run_layout_script;
use std::path::Path;

#[test]
fn layout_script_hook_reports_and_fails() {
    let p = mirror::MirrorParams::default();
    let dir = lobench::sim::build_root().join("verify_script");
    let v = mirror::write_views_of(&p, &mirror::layout(&p).unwrap().cell, &dir.join("views")).unwrap();
    let script = Path::new("tests/cases/m2_keepout.py");
    let clean = run_layout_script(script, &v.gds, &[("box", "0,0,2,2")], &dir).unwrap();
    assert!(clean.is_empty(), "{clean:?}");
    let hit = run_layout_script(script, &v.gds, &[("box", "0,0,10,10")], &dir).unwrap();
    assert!(!hit.is_empty());
    assert_eq!(hit[0].rule, "KO.1");
    // a script that dies (missing variable) must not read as clean
    assert!(run_layout_script(script, &v.gds, &[], &dir).is_err());
}

/// DRC on a file KLayout cannot read is a tool failure (an error), never a clean report.
#[test]
fn drc_tool_failure_is_an_error() {
    let dir = lobench::sim::build_root().join("verify_drc_failure");
    std::fs::create_dir_all(&dir).unwrap();
    let bad = dir.join("junk.gds");
    std::fs::write(&bad, b"this is not a GDS file").unwrap();
    let r = lobench::verify::drc::run_drc(&bad, &dir.join("drc"));
    assert!(r.is_err(), "{:?}", r.map(|d| d.summary()));
}
