//! The proof cell through the whole layout flow, and the planted faults each checker must catch.
use lobench::cells::mirror;
use lobench::verify::lvs::{judge, LvsOutcome};
use std::path::Path;

// The clean cell's sign-off (DRC zero, LVS match, extraction, op current within 1 %) and its five
// planted faults (with the +1 % check of the widened copy) run once in CI, in the stages
// `signoff-mirror` (`lobench signoff mirror --short`) and `faults` (`lobench faults`), which fails
// on any miss; they are not run a second time here (the copies that were are deleted).


fn copy_dir(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let e = e.unwrap();
        if e.path().is_file() { std::fs::copy(e.path(), to.join(e.file_name())).unwrap(); }
    }
}

/// The false-pass guard: a real matching LVS run, then the same run dir tampered the ways the kit tool fails
/// (log says PASS but no .lvsdb; PASS with a mismatching cross-reference; no Outcome; exit code 0 with FAIL).
#[test]
fn lvs_false_pass_guard() {
    // own copy of the views: the other tests of this file write build/mirror concurrently
    let dir = std::env::temp_dir().join(format!("lobench_lvs_guard_{}", std::process::id()));
    let p = mirror::MirrorParams::default();
    let v = mirror::write_views_of(&p, &mirror::layout(&p).unwrap().cell, &dir.join("views")).unwrap();
    let r = lobench::verify::lvs::run_lvs(&v.gds, &v.cdl, &dir.join("real"), Some("mirror")).unwrap();
    assert_eq!(r.outcome, LvsOutcome::Match, "the clean mirror must match first");
    let log = std::fs::read_to_string(dir.join("real/lvs.out")).unwrap();
    assert_eq!(judge(&dir.join("real"), &log, Some(0)), LvsOutcome::Match);

    // crash after the summary: no .lvsdb although the log says PASS
    let a = dir.join("no_lvsdb");
    copy_dir(&dir.join("real"), &a);
    std::fs::remove_file(a.join("mirror.lvsdb")).unwrap();
    assert!(matches!(judge(&a, &log, Some(0)), LvsOutcome::ToolFailure(_)));

    // PASS in the log, but the database marks the circuit as not matching
    let b = dir.join("xref_mismatch");
    copy_dir(&dir.join("real"), &b);
    let db = std::fs::read_to_string(b.join("mirror.lvsdb")).unwrap().replace(" X(mirror MIRROR 1", " X(mirror MIRROR X");
    std::fs::write(b.join("mirror.lvsdb"), db).unwrap();
    assert!(matches!(judge(&b, &log, Some(0)), LvsOutcome::Mismatch(_)));

    // killed before the summary
    let cut: String = log.lines().filter(|l| !l.contains("| Outcome")).collect::<Vec<_>>().join("\n");
    assert!(matches!(judge(&dir.join("real"), &cut, Some(0)), LvsOutcome::ToolFailure(_)));
    // nonzero exit
    assert!(matches!(judge(&dir.join("real"), &log, Some(1)), LvsOutcome::ToolFailure(_)));
    // PASS with errors counted
    let errs = log.replace("| Errors           | 0 ", "| Errors           | 2 ");
    assert_ne!(errs, log);
    assert!(matches!(judge(&dir.join("real"), &errs, Some(0)), LvsOutcome::ToolFailure(_)));
    // exit 0 with a FAIL outcome is a mismatch, not a pass
    let fail = log.replace("Comparison mode: PASS (netlists match).", "Comparison mode: FAIL (netlists do not match).");
    assert_ne!(fail, log);
    assert!(matches!(judge(&dir.join("real"), &fail, Some(0)), LvsOutcome::Mismatch(_)));
    std::fs::remove_dir_all(dir).ok();
}
