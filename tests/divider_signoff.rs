//! `lobench signoff divider --short` as a test: sens (ci corners) + /16 chain + counter at ss.
#[test]
fn divider_signoff_short() {
    assert!(lobench::cells::divider::signoff(true).unwrap());
}
