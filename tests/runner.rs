//! The runner reports a crashed, non-converging or hung deck by deck and corner, and the other
//! decks still run.  Hung: a transient whose simulated time stalls reaches its point bound (a
//! count, src/sim/mod.rs `bound_transients`), never a clock.
use lobench::pdk::corners::Corner;
use lobench::sim::{run_all, Deck, Outcome};

#[test]
fn failures_are_reported_and_do_not_stop_the_others() {
    let c = Corner::TYP;
    let good = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i = -i(V1)\necho LOBENCH i $&i\n.endc\n.end\n";
    // A missing model: ngspice cannot build the circuit.
    let crash = "* crash\nV1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\necho LOBENCH i 1\n.endc\n.end\n";
    // A transient that cannot advance: a 1 fs-edged clock every ps forces breakpoints far
    // denser than its 1 ns maximum step (2e7 points needed, bound 50 x 10000 = 5e5).
    let slow = "* slow\nV1 a 0 pulse(0 1 0 1f 1f 0.5p 1p)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1n 10u 0 1n\necho LOBENCH done 1\n.endc\n.end\n";
    // Runs but never prints its figure.
    let silent = "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n";
    let decks = vec![
        Deck::new("runner", "crash", c, crash.into()),
        Deck::new("runner", "slow", c, slow.into()),
        Deck::new("runner", "silent", c, silent.into()),
        Deck::new("runner", "good", c, good.into()),
    ];
    let r = run_all(&decks);
    assert_eq!(r.len(), 4);
    assert!(matches!(&r[0].outcome, Outcome::Failed(_)), "{:?}", r[0].outcome);
    assert!(matches!(&r[1].outcome, Outcome::Failed(w) if w.contains("hung")), "{:?}", r[1].outcome);
    assert!(std::fs::read_to_string(r[1].dir.join("deck.sp")).unwrap().contains("stop after 500000"));
    assert!(matches!(&r[2].outcome, Outcome::Failed(w) if w.contains("no LOBENCH")), "{:?}", r[2].outcome);
    assert!((r[3].get("i").unwrap() - 1e-3).abs() < 1e-9);
    // Each result names its deck and corner, and the deck is on disk to rerun by hand.
    assert_eq!(r[0].case, "crash");
    assert_eq!(r[0].corner, c);
    assert!(r[0].dir.join("deck.sp").exists() && r[0].dir.join(".spiceinit").exists());
}

#[test]
fn point_bound_of_a_transient() {
    use lobench::sim::{spice_number, tran_point_bound, bound_transients};
    assert_eq!(spice_number("5n"), Some(5e-9));
    assert_eq!(spice_number("2meg"), Some(2e6));
    assert_eq!(spice_number("8e-5"), Some(8e-5));
    assert_eq!(spice_number("1.5e3k"), Some(1.5e6));
    assert_eq!(spice_number("abc"), None);
    // lock deck: 80 us at 5 ns maximum step: 16000 steps, 50 points each
    assert_eq!(tran_point_bound("tran 0.1n 8e-5 0 5n uic"), Some(800_000));
    // default maximum step: min(tstep, span/50)
    assert_eq!(tran_point_bound("tran 1n 10u"), Some(500_000));
    assert_eq!(tran_point_bound("tran 1p 1n"), Some(100_000));
    let d = bound_transients("* x\n.control\nop\ntran 1n 10u\nac dec 10 1 1g\n.endc\n.end\n");
    assert!(d.contains("stop after 500000\ntran 1n 10u") && d.matches("stop after").count() == 1, "{d}");
    // a tran outside the control block (a .tran card) is left alone
    assert!(!bound_transients(".tran 1n 10u\n.end\n").contains("stop after"));
}
