//! The specification table rejects malformed input with the line and field named.
use lobench::spec::Table;

fn err(case: &str) -> String {
    let p = format!("tests/cases/spec/{case}.toml");
    let src = std::fs::read_to_string(&p).unwrap();
    match Table::parse(&src) { Ok(_) => panic!("{p} was accepted"), Err(e) => format!("{e:#}") }
}

fn line_of(case: &str, needle: &str) -> usize {
    let src = std::fs::read_to_string(format!("tests/cases/spec/{case}.toml")).unwrap();
    src.lines().position(|l| l.contains(needle)).unwrap() + 1
}

#[test]
fn committed_table_is_valid_and_complete() {
    let t = Table::load(std::path::Path::new("spec/pll.toml")).unwrap();
    for k in lobench::spec::BRIEF_ROWS { assert!(t.row(k).is_some(), "{k}"); }
    // Every row carries the brief's figure.
    assert!(t.rows.iter().all(|r| !r.brief.is_empty()));
    assert_eq!(t.row("output_power").unwrap().beside.as_deref(), Some("thesis LO drive 3 dBm"));
}

#[test]
fn unknown_unit_names_line_and_field() {
    let e = err("unknown_unit");
    assert!(e.contains(&format!("line {}", line_of("unknown_unit", "dBc/Hertz"))) && e.contains("`unit`") && e.contains("dBc/Hertz"), "{e}");
}

#[test]
fn missing_brief_row_is_named() {
    let e = err("missing_row");
    assert!(e.contains("lock_time") && e.contains("missing") && e.contains("line"), "{e}");
}

#[test]
fn second_revision_names_line_and_field() {
    let e = err("second_revision");
    // The second [row.revision] header is the offending line.
    let src = std::fs::read_to_string("tests/cases/spec/second_revision.toml").unwrap();
    let second = src.lines().enumerate().filter(|(_, l)| l.starts_with("[row.revision]")).nth(1).unwrap().0 + 1;
    assert!(e.contains(&format!("line {second}")) && e.contains("revision"), "{e}");
}

#[test]
fn key_typo_names_line_and_field() {
    let e = err("key_typo");
    assert!(e.contains(&format!("line {}", line_of("key_typo", "bnech"))) && e.contains("bnech"), "{e}");
}

#[test]
fn revision_must_point_into_hand_analysis() {
    let e = err("revision_no_reason");
    assert!(e.contains(&format!("line {}", line_of("revision_no_reason", "it was hard"))) && e.contains("reason"), "{e}");
}
