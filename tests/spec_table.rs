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

/// The committed table with a `[row.revision]` added to row `key` (cases built from the table
/// itself, so they never drift from it); returns the text and the revision header's line.
fn with_revision(key: &str, body: &str) -> (String, usize) {
    let src = std::fs::read_to_string("spec/pll.toml").unwrap();
    let i = src.find(&format!("key = \"{key}\"")).unwrap();
    let j = src[i..].find("[[row]]").map(|k| i + k).unwrap_or(src.len());
    let head = format!("{}\n\n", src[..j].trim_end());
    let line = head.lines().count() + 1;
    (format!("{head}[row.revision]\n{body}\n\n{}", &src[j..]), line)
}
fn parse_err(text: &str) -> String { match Table::parse(text) { Ok(_) => panic!("accepted"), Err(e) => format!("{e:#}") } }

/// A limit changes once, by a factor of 2 at most: the case just past the factor fails, the case
/// at it passes, in linear units (lock_time 10 us: 20 passes, 60 fails), in decibels (ref_spur
/// -50 dBc: -47.0 passes, -46.9 fails, 3.01 dB being the factor), and a zero limit cannot move.
#[test]
fn revisions_within_a_factor_of_2() {
    let (t, line) = with_revision("lock_time", "max = 60.0\nreason = \"docs/hand-analysis.md#lock_time: six times the brief\"");
    let e = parse_err(&t);
    assert!(e.contains("lock_time") && e.contains("factor of 2") && e.contains(&format!("line {line}")), "{e}");
    let (t, _) = with_revision("lock_time", "max = 20.0\nreason = \"docs/hand-analysis.md#lock_time: twice the brief\"");
    assert_eq!(Table::parse(&t).unwrap().row("lock_time").unwrap().limit(), (None, Some(20.0)));
    let (t, _) = with_revision("ref_spur", "max = -46.9\nreason = \"docs/hand-analysis.md#ref_spur: 3.1 dB\"");
    let e = parse_err(&t);
    assert!(e.contains("ref_spur") && e.contains("3.01 dB"), "{e}");
    let (t, _) = with_revision("ref_spur", "max = -47.0\nreason = \"docs/hand-analysis.md#ref_spur: 3.0 dB\"");
    assert_eq!(Table::parse(&t).unwrap().row("ref_spur").unwrap().limit(), (None, Some(-47.0)));
    let (t, _) = with_revision("pfd_dead_zone", "max = 1.0\nreason = \"docs/hand-analysis.md#pfd: one ps\"");
    let e = parse_err(&t);
    assert!(e.contains("pfd_dead_zone") && e.contains("zero limit"), "{e}");
    let (t, _) = with_revision("area", "min = 0.1\nmax = 0.5\nreason = \"docs/hand-analysis.md#area: a floor\"");
    let e = parse_err(&t);
    assert!(e.contains("area") && e.contains("adds none"), "{e}");
    // the rule itself, both sides of each kind
    use lobench::spec::within_factor_2 as w;
    assert!(w("us", 10.0, 20.0) && !w("us", 10.0, 20.01) && w("us", 10.0, 5.0) && !w("us", 10.0, 4.99));
    assert!(w("dBc", -50.0, -46.99) && !w("dBc", -50.0, -46.98) && w("dBm", 0.0, -3.01) && !w("dBm", 0.0, -3.02));
    assert!(w("ps", 0.0, 0.0) && !w("ps", 0.0, 0.001));
}

#[test]
fn design_row_needs_its_reason() {
    let src = std::fs::read_to_string("spec/pll.toml").unwrap();
    let e = parse_err(&src.replacen("why = \"45 deg keeps", "# why removed\nbench_note = \"45 deg keeps", 1));
    assert!(e.contains("bench_note"), "{e}");
    // a design row without `why` at all
    let i = src.find("key = \"loop_phase_margin\"").unwrap();
    let j = i + src[i..].find("why = ").unwrap();
    let k = j + src[j..].find('\n').unwrap() + 1;
    let e = parse_err(&format!("{}{}", &src[..j], &src[k..]));
    assert!(e.contains("loop_phase_margin") && e.contains("`why`"), "{e}");
}

/// The committed table has no revision beyond its rule, and lock_time is back at the brief's 10 us.
#[test]
fn lock_time_is_the_briefs() {
    let t = Table::load(std::path::Path::new("spec/pll.toml")).unwrap();
    assert_eq!(t.row("lock_time").unwrap().limit(), (None, Some(10.0)));
    assert!(t.row("lock_time").unwrap().revision.is_none());
}
