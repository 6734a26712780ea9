# lobench

A verification kit in Rust for our own SG13G2 charge-pump PLL, the on-chip LO (18.75-27.5 GHz) of the W-band frequency
extension module (turkmen2018, chapter 3).  A typed generator emits SPICE netlists, ngspice benches, GDS (gds21) and
LEF (lef21) for every cell; every measured figure is held against one specification table (`spec/pll.toml`) over
corners and mismatch, and lobench writes the datasheet (`docs/datasheet.md`).

## The two commands

    make          # main job: build, frequency plan, sign off every cell (long forms), write docs/datasheet.md
    make test     # what CI (.ci/run) runs: unit/integration tests, spec, plan (short), the short sign-off of
                  # every cell (mirror cp pfd filter vco divider pll), and `lobench faults`; a figure past its
                  # limit fails unless spec/unmet.toml lists it, and the list is printed at the end; the stages and the test
                  # binaries run side by side (scripts/ci, scripts/unit-tests) under one gate that lets
                  # at most LOBENCH_JOBS simulators/layout tools run at once; prints each stage's wall
                  # and CPU time and each test binary's time (CI_SERIAL=1: stages one after the other);
                  # its last line is `N passed, N failed` (test cases plus stages); non-zero exit on a failure

Both do all set-up on a fresh machine: Rust crates come from crates.io through cargo (`Cargo.lock` is committed);
the EDA tools (ngspice 45, KLayout 0.30 with /opt/eda/bin/python, Magic 8.3, OpenVAF) and the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk) are expected on the machine, and `make tools` says which one is missing.
Each stage writes only under its own run folder `build/ci/<stage>` and each test binary under `build/tests/<binary>`
(emptied before it starts; a test binary run outside CI takes `build/tests/<binary>` by itself, src/sim
`build_root`: no test changes the process's environment); the slot gate `build/slots` is shared.

### CI on a fresh machine, with an empty HOME

    HOME=$(mktemp -d) bash .ci/run      # as CI runs it; with CI=true and a HOME that is not empty,
                                        # .ci/run runs itself again with a fresh empty HOME (CI_KEEP_HOME=1: not)

`.ci/run` (Debian, as root or with password-less sudo) first prints HOME and the machine, then installs by name what
the run uses and the machine lacks, with one `apt-get update` before: `bc`, `time` (/usr/bin/time), `python3`,
`make`, `git`, `ca-certificates` (cargo fetches the crates over https), `gcc` and `libc6-dev` (the linker), and,
when the Rust toolchain on PATH cannot run (a rustup proxy needs the HOME it was installed in) or is older than
Cargo.toml's `rust-version` (1.85), Debian's `cargo` and `rustc`, used through `CARGO`/`RUSTC`/`RUSTDOC` (the Makefile
and scripts/unit-tests honour `$CARGO`).  It prints what it installed ("installed: nothing" when all was there) and
the toolchain it uses (`cargo --version`, `rustc --version`), then runs `make test`.  With an empty HOME cargo
downloads the crates of `Cargo.lock` from crates.io (network needed).  The EDA tools and the kit are not Debian
packages of the versions we need: `make tools` names the missing one.

Long runs: `make yield` (500-sample pump Monte Carlo), `make lock` (top-level lock at the ci corners),
`make divider-long` (the counter's whole output periods at the band's ratios, hours: `lobench study counter-full-length`),
`make bench` (the CI set on one core and on all cores, with per-stage times).  No test is ignored: a long form
is a `make` target or part of `make`, and the what-if studies whose figures the notes quote are `lobench study <name>`.  `make` writes the datasheet even when a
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
    lobench study <name>            a long form or what-if study, not a check (nothing gated or saved); `lobench study`
                                    lists them: counter-full-length vco-curves cp-zero-charge cp-event-charge
                                    divider-step divider-stage1 divider-stage1-points divider-power vco-buffer
                                    varactor-cv vco-b5a old-filter-area
    lobench datasheet
    lobench unmet                   the list of figures not yet met (spec/unmet.toml)
    lobench release                 refuses while that list holds a row

Every deck is written to `build/<bench>/<case>/deck.sp` with the kit's `.spiceinit` beside it and runs by hand:
`cd build/<bench>/<case> && PDK=ihp-sg13g2 ngspice -b deck.sp`.  Decks run in parallel on every core
(`LOBENCH_JOBS=n` to limit), each with one ngspice thread (`set num_threads=1` is appended to the deck's
`.spiceinit`: ngspice's default two OpenMP threads doubled the CPU of a deck for the same result); a KLayout DRC
runs on one thread (`--mp=1 --density_thr=1`: the deck's thread count comes from `--density_thr`, default every
core), LVS and Magic on one, so `LOBENCH_JOBS=n` uses about n cores.  A deck that crashes, does not converge or
hangs is reported by deck and corner and does not stop the others.

**Runs are bounded by count, never by a clock.**  A transient's own stop time and maximum step bound it; in
every deck lobench puts `stop after N` before each `tran` (N = 50 points per maximum step over the run, at least
1e5; src/sim `bound_transients`), so a transient whose simulated time stalls is halted and reported as
"hung: a transient reached its point bound", by deck and corner; ngspice's own iteration limits bound each
point.  KLayout and Magic run a fixed deck on a fixed layout to their end; their exit code and report decide.
`PDK_ROOT`/`PDK` naming a kit that is not there stops `lobench` before any run, naming the missing path.
OpenVAF compiles for a generic CPU (`--target_cpu generic`; tests/no_native_target.rs fails on any native CPU
target in the tree).

**Fixed seeds**, where each is set: the pump's Monte Carlo base seed 20261216 (`cells/cp/mc.rs` BASE_SEED;
per-sample seeds from `src/sim/mc.rs` `sample_seed`, set in each deck by `setseed` then `reset`); the mirror Monte
Carlo's seeds 1 and 2 (`cells/mirror_mc`); the VCO phase-noise sources' seeds 1, 2, 3 (`cells/vco/pnoise.rs`
`PnOpts`, the noise samples drawn in Rust from them); the divider row placer's 16 fixed pseudo-random orders
(`cells/divider/compact.rs`, constant seed).  Nothing else draws random numbers.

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

See docs/datasheet.md for the measured figures (its table "Figures by source" gives the commit of each run) and the
cell notes: docs/cp-notes.md, docs/divider-notes.md, docs/vco-notes.md, docs/inductor-model.md, docs/pll-notes.md,
docs/hand-analysis.md.  Every cell's short sign-off gates CI; the figures not yet met are the rows of
`spec/unmet.toml` (value, limit, brief, why, commit), printed by `lobench unmet` at the end of every CI run and
shown in the datasheet; `make release` (`lobench release`) refuses while it holds a row.

**CI time on 2 cores.**  A clean clone of 2a7bf68, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` (the
Debian cargo/rustc 1.85 build included; other processes not pinned away from cores 0-1): passed in **28 min 39 s**
wall, `183 passed, 0 failed`, 52.7 CPU-min of stages (pll 11.7, faults 9.5, unit tests 9.0, cp 7.2, vco 6.3,
divider 5.4, pfd 2.2, plan 0.8, filter 0.3, mirror 0.2).  The same on ddfa89c (the review's refactor): **34 min
16 s**, `183 passed, 0 failed`.

**Signed off (long form PASS, short form in CI; `lobench faults` catches every planted fault):**
- pump (compact regulated cascodes, `ChargePump::default()`): worst mismatch 0.29 % schematic / 0.42 % extracted
  over the 5 ci corners; `make yield` 500 samples 99.4 % (95 % interval 98.3-99.8 %), sigma 0.68 %;
- PFD: dead zone 0 at the ci corners down to 1 ps steps, schematic and extracted; reset pulse 405-981 ps;
- loop filter (rppd + cap_cmim, values from the loop redesign): extracted |Z|,|H| within 1.82 % of the target;
- divider (CML /16 chain + interface + stdcell counter, one assembled cell): divides 18.75-27.5 GHz at the ci
  corners from <= 35 mV (schematic), the extracted stage 1 at ss 27.5 GHz from 70 mV; counter at full rate at ss,
  carry windows at the band ratios, all 354 ratios in the gate-level model; DRC clean, LVS Match;
- mirror (the chain's first proof).

**`lobench faults`: every planted fault caught** (45 rows on 4663a16): every cell has a mis-sized device, a
short and an open (LVS) and a spacing cut (DRC); the brief's five: up mirror halved (LVS, extracted mismatch
49.6 %, and the spur row at its ci corners: -48.5 dBc at ff_typ_typ_typ_85_hi against -50; at typ -56.1, since the
pump's boosters no longer ring, docs/pll-notes.md), VCO tail shorted (LVS), divider via opened (LVS), cap-bank
spacing (DRC TM1.b), guard ring deleted (rule script GR.1); top-level route opens; the divider's extracted stage 1
with every capacitor doubled (post-layout check), the counter's ripple flop u5 holding (carry window), a Metal5
plate without MIM beside the filter (DRC Slt.c.M5); the VCO guard ring 5 nm inside the generator's clearance (GR.4,
the clearance passed from `RING_CLEAR`), a pump substrate-tie strip removed (cells/cp/substrate_ties.py, ST.1).

**Local loops** (issue 13): every booster, bias and common-mode loop has its loop gain measured by double
injection and a kick's ring measured in time (rows `loop_phase_margin` >= 45 deg, `loop_gain_margin` >= 10 dB,
`loop_ring_decay` <= 0.1): pump boosters >= 62 deg / 16 dB at 11 corners, schematic and extracted (they were at
-5..+8 deg and rang at ~5.7 MHz: the cause of the tt lock dither and the tt spur); divider bias loops and interface
inverters >= 67 deg; VCO mirrors >= 91 deg (docs/cp-notes.md "Booster loop stability", divider-notes, vco-notes).

**Not yet met**: the rows of `spec/unmet.toml` (`lobench unmet`): lock_time at the three pll_lock ci corners
(22.4 / 30.1 / 29.4 us against the brief's 10 us: f_ref = 1.5625 MHz, issue 16), area 0.5411 mm2 (the filter's MIM,
issue 16), and the VCO's extracted tuning_high (24.46 GHz), band_overlap (-5.7 %) and post-layout shift (13.0 %
at band 0, design row post_layout_shift <= 5 %) at typ (VCO v2, issues 18 and 20).  CI's short forms hold the
VCO's post-layout check at typ and the whole PLL's DRC (clean, 30 s on one thread) like the long forms.  Met since issue 13: the transistor-pump spur
(-60.7 / -54.3 / -56.0 dBc at tt / ff 85 hi / sf 85 lo) and lock at every ci corner within 80 us.  Closed-loop
phase noise at 1 MHz -92.4..-93.2 dBc/Hz (limit -90; CI's short form uses the VCO's stated -95.6 dBc/Hz, the long
form the VCO bench's).  Total power 25.16 mW typ, 29.57 mW worst (ff_bcs_bcs_bcs_85_hi).

**Behavioural in the top-level lock:** the VCO and the divider (one Verilog-A model of VCO + /N at the measured
KVCO); a transistor divider in the loop would cost days of simulation per corner (docs/pll-notes.md, cost study).
