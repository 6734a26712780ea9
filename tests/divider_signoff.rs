//! `lobench signoff divider --short` as a test: sens (ci corners) + /16 chain + counter at ss.
#[test]
#[ignore = "make test runs the same short sign-off through `lobench signoff divider --short`"]
fn divider_signoff_short() {
    assert!(lobench::cells::divider::signoff(true).unwrap());
}
