//! The runner reports a crashed, non-converging or timed-out deck by deck and
//! corner, and the other decks still run.
use lobench::pdk::corners::Corner;
use lobench::sim::{run_all, Deck, Outcome};
use std::time::Duration;

#[test]
fn failures_are_reported_and_do_not_stop_the_others() {
    unsafe { std::env::set_var("LOBENCH_BUILD", "build/test-runner") };
    let c = Corner::TYP;
    let good = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i = -i(V1)\necho LOBENCH i $&i\n.endc\n.end\n";
    // A missing model: ngspice cannot build the circuit.
    let crash = "* crash\nV1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\necho LOBENCH i 1\n.endc\n.end\n";
    // A long transient with a one-second budget.
    let slow = "* slow\nV1 a 0 sin(0 1 1e9)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 100u\necho LOBENCH done 1\n.endc\n.end\n";
    // Runs but never prints its figure.
    let silent = "* silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n";
    let mut decks = vec![
        Deck::new("runner", "crash", c, crash.into()),
        Deck::new("runner", "slow", c, slow.into()),
        Deck::new("runner", "silent", c, silent.into()),
        Deck::new("runner", "good", c, good.into()),
    ];
    decks[1].timeout = Duration::from_secs(1);
    let r = run_all(&decks);
    assert_eq!(r.len(), 4);
    assert!(matches!(&r[0].outcome, Outcome::Failed(_)), "{:?}", r[0].outcome);
    assert!(matches!(&r[1].outcome, Outcome::Failed(w) if w.contains("timed out")), "{:?}", r[1].outcome);
    assert!(matches!(&r[2].outcome, Outcome::Failed(w) if w.contains("no LOBENCH")), "{:?}", r[2].outcome);
    assert!((r[3].get("i").unwrap() - 1e-3).abs() < 1e-9);
    // Each result names its deck and corner, and the deck is on disk to rerun by hand.
    assert_eq!(r[0].case, "crash");
    assert_eq!(r[0].corner, c);
    assert!(r[0].dir.join("deck.sp").exists() && r[0].dir.join(".spiceinit").exists());
}
