# lobench

A verification kit in Rust for our own SG13G2 charge-pump PLL, the on-chip LO (18.75-27.5 GHz) of the W-band frequency
extension module (turkmen2018, chapter 3).  A typed generator emits SPICE netlists, ngspice benches, GDS (gds21) and
LEF (lef21) for every cell; every measured figure is held against one specification table (`spec/pll.toml`) over
corners and mismatch, and lobench writes the datasheet (`docs/datasheet.md`).

## The two commands

    make          # main job: build, frequency plan, sign off every cell (long forms), write docs/datasheet.md
    make test     # what CI (.ci/run) runs: unit/integration tests, spec, plan (short), the short sign-off of
                  # every cell listed in cells/SIGNOFF, and `lobench faults`; the stages and the test
                  # binaries run side by side (scripts/ci, scripts/unit-tests) under one gate that lets
                  # at most LOBENCH_JOBS simulators/layout tools run at once; prints each stage's wall
                  # and CPU time and each test binary's time (CI_SERIAL=1: stages one after the other)

Both do all set-up on a fresh machine: Rust crates come from crates.io through cargo (`Cargo.lock` is committed);
the EDA tools (ngspice 45, KLayout 0.30 with /opt/eda/bin/python, Magic 8.3, OpenVAF) and the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk) are expected on the machine, and `make tools` says which one is missing.
Long runs: `make yield` (500-sample pump Monte Carlo), `make lock` (top-level lock at the ci corners),
`make bench` (the CI set on one core and on all cores, with per-stage times).  `make` writes the datasheet even when a
sign-off fails (the failing rows say FAIL) and then exits non-zero.

## Commands

    lobench spec                    the table, each limit beside the brief's figure, revision or "confirmed"
    lobench plan [--short]          reference and division ratios, with the counter speed simulated at typ and slow corner
    lobench corners <bench> <set>   corners of a set (typ | ci | full) for a bench (spec/corners.toml)
    lobench mc mirror [N]           fixed-seed mismatch Monte Carlo on an sg13_lv mirror, two seeds
    lobench signoff <cell>... [--short]   cells: mirror cp pfd filter vco divider pll; layout-only parts:
                                    vco_layout vco_buf_layout pll_layout; pll_pn (closed-loop phase noise)
    lobench faults                  plant every fault in a copy, run the checker that must catch it, print the table
    lobench yield cp [N]            pump mismatch Monte Carlo yield with its 95 % interval
    lobench lock                    top-level lock (transistor PFD and pump, behavioural VCO and divider)
    lobench datasheet

Every deck is written to `build/<bench>/<case>/deck.sp` with the kit's `.spiceinit` beside it and runs by hand:
`cd build/<bench>/<case> && PDK=ihp-sg13g2 ngspice -b deck.sp`.  Decks run in parallel on every core
(`LOBENCH_JOBS=n` to limit), each with one ngspice thread (`set num_threads=1` is appended to the deck's
`.spiceinit`: ngspice's default two OpenMP threads doubled the CPU of a deck for the same result).  A deck that crashes, does not converge or times out is reported by deck and corner and
does not stop the others.

## Layout of the repository

- `spec/pll.toml` the one specification table; `spec/corners.toml` the `ci` corner choice per bench.
- `src/pdk` corners (and devices, layers), `src/sim` deck writing, parallel runs, Monte Carlo, `src/spec` the table and
  the holding of figures, `src/plan.rs` the frequency plan, `src/layout` and `src/verify` GDS, DRC, LVS, extraction,
  `src/datasheet`.
- `cells/<cell>/` one folder per cell: its typed parameters, generator, benches and notes.
- `docs/hand-analysis.md` the hand analysis behind every limit; `docs/datasheet.md` written by `make`.
- `tests/cases/` test inputs we wrote; `tests/fixtures/` files taken from elsewhere.

## Packages standing in

None: every named package (gds21, lef21 from crates.io; ngspice, KLayout, Magic, OpenVAF on the machine) is served.

## State (what is and is not signed off)

CI time: a clean clone's `.ci/run` on 6 cores (`taskset -c 2-7`) passed in 28 min 39 s wall, 156 CPU-min (2026-12-16),
so 2 cores need at least 78 min: the 60-minute 2-core target is NOT met yet (largest: unit tests 62 CPU-min, divider
sign-off 40, pfd 21, plan 13).

See docs/datasheet.md for measured figures.  Cell notes: docs/cp-notes.md, docs/divider-notes.md,
docs/vco-notes.md, docs/inductor-model.md, docs/pll-notes.md.  `cells/SIGNOFF` lists what CI gates on and why a
cell is left out.

- Drawn and checked (DRC full deck without density, LVS with pins and sizes, Magic extraction): mirror, pump, PFD,
  filter, the divider's CML /16 chain and its stdcell counter row (kit cells as ghosts), the VCO core (spiral as the
  kit's inductor3, pair, tail, bank, varactors, ptap guard ring with its rule script `cells/vco/guard_ring.py`).
- Planted in `lobench faults`: VCO tail shorted (LVS), cap-bank top plates 1 um apart (DRC), guard ring deleted
  (rule script), divider via opened (LVS), plus mis-size/short/open/spacing per cell.
- Open design failures (reported, not gated): VCO at ss (output -3.1 dBm, KVCO ratio 2.01); VCO post-layout top band
  falls from 26-28 to 17 GHz (one-device-per-row floor plan: tank wiring capacitance); divider stage 1 extracted does
  not divide at 27.5 GHz at ss (latch-output wiring capacitance); PLL power 30.2 mW at typ (> 30 mW); lock 67.8 us at
  ss (> 60 us).  Not drawn: the VCO buffer, the CML-to-CMOS interface, the assembled divider and the whole-PLL layout.
