# Charge pump, PFD and loop filter: design notes

Cells: `cells/cp` (pump, benches `cp_mismatch` and the Monte Carlo), `cells/pfd` (PFD, bench
`pfd_deadzone`), `cells/filter` (loop filter, bench `filter_z`). Numbers below were measured with the
commands given; they are the schematic view unless marked extracted.

## State (session 5): the compact pump is the default; long forms and yield

`ChargePump::default()` is the compact regulated-cascode pump with the booster compensation caps
(commit aa2991a; resized in issue 13, section "Booster loop stability"; the self-cascode pump is
`ChargePump::self_cascode()`).  The tables of this section were measured with the old 10/2 caps.  The notes below that say
"not the default" are history.  Measured on commit a3aa919's binary (build of 9f306ad..a3aa919; the pump,
PFD and their benches are the same in all of them), this machine shared with two helpers:

| what | command | result |
|---|---|---|
| pump long form (5 ci corners, layout, extracted, 200-sample MC) | `lobench signoff mirror cp pfd` (15 min 17 s wall, 16.8 CPU-min for the three) | PASS; worst mismatch schematic 0.288 % (ff_typ_typ_typ_m40_hi, at 0.30 V), extracted 0.415 % (ss_typ_typ_typ_85_lo, at 0.90 V); currents 100.35-101.45 uA |
| post-layout deltas of the worst mismatch | same | tt -0.090, ss +0.285, ff -0.142, sf +0.140, fs +0.080 percentage points |
| Monte Carlo yield | `make yield` (`lobench yield cp 500`, 3 min 44 s wall, 5.7 CPU-min) | 497 / 500 pass = 99.4 %, Wilson 95 % 98.3-99.8 %; (Iup-Idn)/Inom at 0.6 V mean +0.09 %, sigma 0.68 %; worst over 0.3-0.9 V mean 0.56 %, sigma 0.43 % |
| CI short MC (40 samples) | `lobench signoff cp --short` | 40 / 40, sigma 0.65 % at 0.6 V |
| PFD long form (17 phase steps, ci corners) | same run | dead zone 0 ps at tt / ss_typ_typ_typ_85_lo / ff_typ_typ_typ_m40_hi (resolution 1 ps); gain 0.1038 / 0.1015 / 0.1057 fC/ps; reset pulse 614 / 981 / 405 ps; secant linearity 12 / 4 / 29 %; extracted PFD at tt: dead zone 0, reset 921 / 909 ps (+300 ps: the reset path's wiring) |
| spur fault (up mirror halved, transistor pump in the loop, typ) | `lobench faults`, group "up mirror width halved: spur" | -41.1 dBc against the -50 dBc limit: caught (the self-cascode pump gave -59 dBc, not caught) |
| nominal spur, same loop | `cargo test --release --test pll_spur` | transistor pump -72.4 dBc, table loop -70.3 dBc |

The long form's ff dead-zone failure of the self-cascode pump (net charge at +100 ps 2.8x Icp d) is
gone with the compact pump (+12.8 fC at +100 ps, 1.21x).

## Booster loop stability (issue 13)

The three boosters of the compact pump are feedback loops (booster -> cascode gate -> cascode
source -> booster input): `boost_p` on `gup`, `boost_n` on `gdn`, `boost_b` on `gbb`.  Their
stability is a sign-off step of `lobench signoff cp` (cells/cp/stability.rs, method in
src/sim/loopgain.rs), held by the design rows `loop_phase_margin` (>= 45 deg), `loop_gain_margin`
(>= 10 dB) and `loop_ring_decay` (<= 0.1 per cycle) of spec/pll.toml, at the `cp_stability` corners
(spec/corners.toml: the pump's 5 ci corners plus ss and ff at -40/85 C and 1.08/1.32 V, 11 in all).

- **AC loop gain, double injection.**  The booster's output devices are moved to `<net>_o` and a
  probe (`Vinj`, `Iinj`) joins them back; two AC runs give Tv and Ti and
  `T = (Tv Ti - 1)/(Tv + Ti + 2)`.  tests/loop_gain.rs runs it on a three-pole loop of ideal
  elements with a closed-form T: within 0.05 dB and 0.5 deg at every point, PM and GM within
  0.5 deg and 0.1 dB, where the voltage ratio alone is 6 dB off.  Every state (idle: switches off,
  currents steered into `dump`; UP on; DN on; both on), output held at 0.3 / 0.6 / 0.9 V.
- **Kick.**  0.2 uA for 20 ns into each loop's net in turn, 4 us apart, output at 0.6 V; the
  ring's amplitude ratio between same-sign extrema one period apart (growth: last quarter's peak
  over the first quarter's).
- The extracted view: the pump layout labels `gup`, `gdn`, `gbb`, so Magic keeps their names
  (pieces `gdn.t<i>`) and the same break works on the RC netlist.

**Before** (compensation 10/2 MOS caps, `boost_p` loads 80/4; commit c9a38fc, schematic): phase
margin / gain margin, worst over states and 0.3-0.9 V, crossover, and the kick's decay per cycle
(worst over states; above 1 the ring grows):

| corner | boost_p PM / GM / fc | boost_n | boost_b | kick decay p / n / b |
|---|---|---|---|---|
| tt 27 nom | 4.1 / 1.1 dB / 3.6 MHz | -2.9 / -0.7 / 5.6 | -2.9 / -0.7 / 5.6 | 1.15 / 2.79 / 1.09 |
| ss 85 lo | 8.3 / 2.3 / 3.0 | 6.9 / 1.6 / 4.3 | 6.9 / 1.6 / 4.3 | 0.71 / 0.73 / 0.74 |
| ff -40 hi | -0.8 / -0.2 / 4.5 | -5.0 / -1.2 / 6.9 | -5.1 / -1.2 / 7.0 | 1.69 / 2.03 / 1.03 |
| sf 85 lo | 4.7 / 1.3 / 3.1 | 32.1 / 7.8 / 3.1 | 31.7 / 7.7 / 3.1 | 0.82 / 0.19 / 0.20 |
| fs -40 lo | 19.1 / 4.9 / 3.3 | -4.3 / -1.1 / 6.6 | -4.2 / -1.0 / 6.6 | 1.36 / 3.16 / 1.23 |
| ss -40 lo | 11.1 / 2.9 / 3.7 | -3.0 / -0.7 / 6.4 | -3.0 / -0.7 / 6.5 | 1.58 / 2.76 / 1.05 |
| ss -40 hi | 4.7 / 1.2 / 4.1 | -3.9 / -1.0 / 6.7 | -4.0 / -1.0 / 6.8 | 4.29 / 3.09 / 1.01 |
| ss 85 hi | 5.4 / 1.5 / 3.2 | -0.8 / -0.2 / 4.9 | -1.0 / -0.2 / 4.9 | 0.83 / 1.27 / 1.40 |
| ff -40 lo | 2.1 / 0.6 / 4.2 | -2.8 / -0.7 / 6.5 | -2.9 / -0.7 / 6.5 | 1.08 / 2.98 / 1.26 |
| ff 85 lo | 5.0 / 1.4 / 3.2 | 15.3 / 3.4 / 3.9 | 15.2 / 3.4 / 4.0 | 0.81 / 0.50 / 0.50 |
| ff 85 hi | 3.9 / 1.1 / 3.3 | 4.8 / 1.1 / 4.6 | 4.9 / 1.1 / 4.6 | 0.85 / 0.82 / 0.81 |

Every loop was at or past the edge: the crossover (3-7 MHz) sat on the boosters' mirror poles
(the 2/16 nmos diode loads and the 20/4 pmos fold diodes of `boost_n`/`boost_b`, 3-6 MHz; the
80/4 pmos loads of `boost_p`), and the kick rang at 150-330 ns (3-7 MHz), growing at 8 of 11
corners: the "5.7 MHz ring" of the issue.  The older event bench (3 events at 640 ns, gear, 1.3 us)
was too short to see it.

**Fix** (`ChargePump::compact()`, branch cp-comp by a helper): the compensation caps 70/2 (nmos,
7 fingers) on `gup` and 120/2 (pmos, 12 fingers) on `gdn` and `gbb`, which pulls each crossover
below the mirror poles, and the `boost_p` loads 80/4 -> 40/2 (same W/L and finger width, a quarter
of the area: their pole moves up ~4x).  The `boost_n`/`boost_b` devices are unchanged, so their
offsets still track.  Tried and dropped: smaller `boost_n` loads (1/8; MC sigma 0.654 -> 0.739 %),
a 1/8 `boost_p` fold (the row generator cannot draw 1 um fingers: DRC and an LVS short), an
rppd + cap zero (not needed).  The new caps fit the existing rows: the pump's box is unchanged
(133.2 x 397.1 um), and so is the PLL floorplan (0.5411 mm2).

**After**, schematic, every loop, state and output voltage (worst): PM >= 62.4 deg, GM >= 16.4 dB at
all 11 corners; crossover 0.5-1.5 MHz (`gdn`, `gbb`; sf 85 lo the slowest) and 1.1-2.4 MHz (`gup`;
0.3 MHz at 0.9 V and low supply, where the up cascode leaves saturation and the loop gain falls to
~20 dB with ~90 deg).  Extracted (the long form: idle and both-on at 0.6 V, all 11 corners): PM >=
62.8 deg, GM >= 16.9 dB, crossovers 0.44-2.2 MHz (the wiring adds capacitance on the gates: a
little slower, a little more margin).  Kick: no ring above 1 % of the kick's peak at any corner,
state or view (the figure reads 0: a second-order loop at 62 deg decays by ~0.01 per cycle, below
that floor); before, the same kick grew at 8 corners.  Long form on e5dee59+: `lobench signoff cp`
PASS, stability stage 599 s wall on 4 jobs; MC 200 / 200, sigma 0.654 % at 0.6 V.  Mismatch (schematic / extracted, worst over 0.3-0.9 V): tt 0.131 / 0.358 %, ss 85 lo
0.142 / 0.429 %, ff -40 hi 0.350 / 0.209 %, sf 0.093 / 0.235 %, fs 0.053 / 0.134 % (before: 0.117 / 0.027,
0.130 / 0.415, 0.288 / 0.146, 0.087 / 0.227, 0.049 / 0.129); MC sigma at 0.6 V 0.654 % (200 samples,
unchanged).  DRC clean, LVS match.

**The unstable case fails** (tests/cp_stability.rs): the pump with its compensation removed gives
PM -35 deg and GM -8.7 dB (`boost_n`, tt) and a growing kick, so both checks fail it through the
spec table; its kick oscillates at 6.1 MHz where the AC phase reaches -180 deg (5.7 MHz).

**In the loop** (the PLL benches with the transistor pump, re-run on e5dee59):

| bench | corner | before (session 5) | after |
|---|---|---|---|
| `lobench signoff pll --short`, transistor-pump spur | tt 27 nom | -49.83 dBc (FAIL) | **-60.66 dBc** (phase x-check -60.51; ripple halves 2.456e-6 / 2.452e-6 V: settled) |
| | ff_typ_typ_typ_85_hi | -54.16 | -54.33 |
| | sf_typ_typ_typ_85_lo | -55.40 | -55.97 |
| same, extracted-table loop | tt / ff 85 hi / sf 85 lo | -87.1 / -53.6 / -57.1 | -103.2 / -54.5 / -57.0 |
| `make lock` (`lobench lock`, 80 us) | tt 27 nom | not locked (+-19 ppm dither) | **22.4 us** |
| | ss_wcs_wcs_wcs_85_lo | 29.4 us | 30.1 us |
| | ff_bcs_bcs_bcs_m40_hi | not locked (+-75 ppm dither) | **29.4 us** |

The lock "dither" at tt and ff and the tt spur were the booster ring: each PFD event found the
boosters at a different phase of their ring.  The lock decks also run 17x faster (1.7 s per
simulated us against 28.9) now that the pump does not oscillate.  The lock limit in force is the
revised 60 us (the brief's 10 us is issue 15/16's).

## Compact pump (2026-12-16, branch cp-compact): short regulated cascodes

Issue 3 (area) and issue 6 (ff switching charge).  `ChargePump::compact()` is a pump with short
cascodes made high-impedance by booster amplifiers (cells/cp/mod.rs, module doc); same pins, same
100 uA, kit devices only (sg13_lv_nmos/pmos), 45 devices; sign-off `lobench signoff cp_compact
[--short]` (views and runs under build/cp_compact, figures saved as `cp_compact`).
**Update (branch cp-settle): still not the default, for one reason only.**  The tt limit cycle was
a ringing booster loop, fixed by three MOS compensation capacitors (48 devices, section "Cause of
the tt limit cycle" below): the transistor-pump loop settles at tt (-71.0 dBc) and ff 85 hi (-62.8
dBc), `lobench signoff cp_compact --short` PASS (bounding box 133.2 x 397.1 um = 0.0529 mm2, DRC
clean, LVS Match).  With `default()` returning `compact()` (commit 97a32fe, reverted by 3e7a975)
`lobench signoff cp --short` PASSED (wall 184 s), `lobench signoff pfd --short` PASSED (wall 466 s,
both LOBENCH_JOBS=1 in parallel) but `lobench faults` exited 1: the group "pll top-level layout
faults" gave `ERROR: fb joins only 11780 nm apart` (the PLL layout is drawn around the default pump,
and the planted-fault code in cells/pll expects the fb joins further apart: `track_opened` in cells/pll/layout.rs:1088 refuses to cut a
channel track whose two joins are < 20 um apart, and with the smaller pump the PLL plan puts the
fb joins 11.8 um apart;
every other fault caught, including the cp ones: up mirror halved caught by LVS and by mismatch,
49.6 % extracted).  Not checked whether main gives the same error with the self-cascode pump.  To
switch: re-apply 97a32fe and fix the pll fault's join distance (cells/pll, outside this area), then
re-run pll_layout / pll_spur / lock.  The tables below were measured before the compensation caps
(DC figures unchanged by them, see below).

Topology: the references stay self-cascodes (mirror + cascode on one gate, diode at the top):
nmos 40/2 + 400/0.5, pmos 800/2 (32 fingers) + 4000/0.3 (400 fingers).  Their mirror drains
`nr` (~0.11 V) and `pr` (~70 mV below vdd) are the targets of three boosters that drive the
cascode gates of the copies (dn: 100/0.5, bias: 100/0.5, up: 200/0.5) so each copy's mirror
sits at the reference's Vds, whatever the output voltage.  Boosters: symmetrical OTAs (input
pair, diode loads, copies, a fold mirror), ~2.5 uA per side; pmos side nmos pair 8/8 on a
4 uA tail off `iref`, pmos loads 80/4, nmos fold 2/16; nmos side (two, `bn` for dn and `bb`
for the bias copy, same sizes so their offsets track) pmos pair 20/4, nmos loads 2/16, pmos
fold 20/4, tails off a pmos diode `ptb` fed from `iref` (no zero-current state).  Switches,
steering into `dump` and the dump holder as before.

Sizing findings (hand decks, build/hand; then the Rust generator):
- A first booster with L = 1-2 um devices had 10-16 mV systematic offset: in the fold mirror the
  diode and its copy sit ~0.5 V apart in Vds, and in weak inversion at L = 2 um that is ~20 %
  current (DIBL).  Fold/load nmos at W/L = 2/16 (strong inversion, long) brought it to ~3 mV.
- The pmos-side booster's nmos pair was in triode (tail 0.83 V, drains 0.91 V at ff): small
  pair (8/8, larger Vgs) and wide pmos loads (80/4, smaller Vsg) fixed it.
- The mirrors must sit near saturation, else the boosters' offsets move the current ~1 %/mV: the
  nmos reference cascode 400/0.5 (Vx 0.11 V) and the pmos one 4000/0.3 (Vx ~70 mV) gave worst
  mismatch 1.05 % at ff from 3 %.
- **The kit's sg13_lv_pmos current depends on the finger width**: at one bias (Vsg 0.44 V, Vsd
  0.13 V, tt) 800 um in 32 fingers 100.4 uA, in 80 fingers 192.9 uA; 400 um in 32 fingers
  95.7 uA, in 16 fingers 50.2 uA (build/hand/wtest.sp).  So the planted fault now halves the
  up mirror's fingers at the same finger width (`with_up_mirror_halved`); halving `w` alone gave
  4.8 % mismatch, not a halved mirror.  The pmos mirrors use 25 um fingers (32 fingers): narrower
  rows, and the mismatch improved (ff 1.14 -> 0.28 %).

### Results (schematic), `lobench signoff cp --short`

| corner | Iup @0.6 V | Idn @0.6 V | worst mismatch | at |
|---|---|---|---|---|
| tt 27 nom | 100.78 uA | 100.70 uA | 0.117 % | 0.30 V |
| ss 85 lo | 100.35 | 100.41 | 0.129 % | 0.90 V |
| ff -40 hi | 101.44 | 101.19 | 0.283 % | 0.30 V |
| sf 85 lo | 101.04 | 101.02 | 0.086 % | 0.30 V |
| fs -40 lo | 100.55 | 100.53 | 0.048 % | 0.30 V |

Extracted (same run): tt 0.027 %, ss 0.418 %, ff 0.140 %, sf 0.228 %, fs 0.120 % (Iup/Idn at 0.6 V
within 0.15 uA of the schematic).  Old pump: worst 1.50 % schematic, 1.82 % extracted.

Monte Carlo (tt, base seed 20261216): `lobench yield cp 200` (LOBENCH_JOBS=1, 5 min 23 s wall):
(Iup - Idn)/Inom at 0.6 V mean +0.018 %, sigma 0.661 %; worst-over-sweep mean 0.551 %, sigma
0.396 %; **yield 200/200 = 100 % (Wilson 95 %: 98.1-100 %)**.  40 samples (short form): 40/40,
sigma 0.606 %.  (Old pump: 484/500 = 96.8 %, sigma 0.573 %.)  The booster input pairs set part of
the sigma: with 2/2 (nmos) and 10/2 (pmos) pairs the 60-sample sigma was 0.96 %, with 8/8 and 20/4
0.66 %.

Planted fault (up mirror halved): schematic 50.3 % (`cp_planted_fault_fails_mismatch`),
layout: LVS caught, extracted 49.6 % (`lobench faults`, group "up mirror width halved").

### Layout (cells/cp/layout.rs)

Same generator idea (rows from `instances()`, Metal2 bars to a channel of Metal3 trunks), made
compact:
- two devices of one type share a row when they fit in the widest row; the right one routes on
  Metal2 as before, the left one's bars climb to Metal4 just right of it and run over its
  neighbour to the channel (Via3 onto the trunk);
- trunk columns are shared by nets whose vertical spans do not overlap (greedy interval
  packing); booster nets and the gate ports get 0.5 um trunks at 1.1 um pitch; ports keep a
  column of their own that reaches the cell edge (vss bottom, others top), so the PLL's router
  leaves every pin straight out (with ports in shared columns the deep PLL LVS failed: the
  escapes touched other nets);
- 1.5 um between rows of one type, 3 um at an n/p change;
- a second NWell tie above the 25 um pmos fingers (LU.a: P+ Activ more than 20 um from a tie);
- bug found on the way: every Metal2 line was drawn from x = 0 (a `Rect::new` with x1 = 0 is
  normalised), harmless with one device per row, a short with two.

**Bounding box 133.2 x 364.8 um = 0.0486 mm2** (old 726.3 x 362.1 um = 0.263 mm2).  Kit DRC
(full deck, no density) clean, LVS match, Magic extraction; `lobench signoff pll_layout --short` with the compact pump as
the PLL's pump: deep LVS match, PLL bounding box 635.1 x 1108.5 um = **0.704 mm2** (0.94 with the
default pump; the area row, <= 0.5 mm2, still fails either way).

### Switching charge and the reference spur (issue 6)

Net pump charge of one zero-phase-error PFD event (the dead-zone deck at d = 0, output held at
0.6 V, PFD + pump schematic; `lobench study cp-zero-charge`):

| corner | old pump Q(0) | new pump Q(0) | reset pulse |
|---|---|---|---|
| tt 27 nom | +0.91 fC | -3.22 fC | 614 ps |
| ff 85 hi | - | +30.8 fC | 434 ps |
| ff -40 hi | +126.0 fC | +17.6 fC | 405 ps |
| ss 85 lo | -77.6 fC | -17.3 fC | 981 ps |

Diagnosis of what is left at ff 85 hi (hand variants of that deck, build/test_cp_spur/var_*):
pmos switch and dump switch 80 -> 20 um: +28.0 fC; plus half-size dummy switches on the output:
+27.5 fC; the dump node held at the output voltage by an ideal VCVS (diagnostic only, not a
design): -9.3 fC.  So a 40 fC share of it is charge sharing between the cascode drains and the
output at switch-on because the dump holder (diode pair) sits at ~0.71 V, not at the output's
0.6 V.  The unity-gain dump buffer that would fix it (input range 0.3-0.9 V at 1.08 V needs a
complementary input stage) is NOT done.

Transistor-pump loop (cells/pll/spur.rs bench unchanged, schematic pump in the loop;
the ignored test `cp_tpump_spur`, 15 min on 2 jobs; since issue 15 the same loop at the pll_spur ci corners is
`lobench signoff pll`, and the test is removed, git keeps it at commit 2450c4a):

| corner | old | new | loop pulses dn / up | window halves A1 |
|---|---|---|---|---|
| ff 85 hi | -44.2 dBc (4.3 ns DN) | **-56.87 dBc** (limit -50; phase x-check -40.1) | 847 / 426 ps | 1.233e-5 / 1.224e-5 V |
| tt 27 nom | -69 dBc | **-30.73 dBc: FAILS, not settled** | 605 / 760 ps | 4.89e-5 / 2.48e-4 V |

The table loop (DC I-V table, no switching transients; `cp_table_spur`): tt -80.6 dBc, ff 85 hi
-63.0 dBc.

**Open problem (tt): the transistor-pump loop does not settle; it runs a limit cycle.**  A 400-
period run of the tt deck (build/test_cp_spur/pll_spur/diag_tt, 256 us from 0) shows the VCO phase
error swinging -38..+12 rad (VCO) with a ~60-period (~38 us) cycle for the whole run, v(tune)
+-8 mV, not decaying.  Cause found so far: the pump's charge per event depends on its history.
With the events 640 ns apart (the loop's period) instead of the dead-zone bench's 8 ns, the tt
event carries +28.0 fC (20 ns window), and a third event 9.5 ns window only +8.6 fC: a tail of
~20 fC over 10-20 ns after the event, and the bench's 8 ns period hides it (the old pump's Q(0)
was also period dependent, 2.20 / 1.92 fC at 12 / 8 ns, but small).  The boosters are the slow
part: with their tail currents 4x (loads unchanged) the same 640 ns deck gave -3.5 fC and -4.4 fC
for the two events (consistent), but that sizing fails the DC mismatch (ss 16.9 %, currents
+8 %); 2x and 4x tails with the loads scaled gave events of +16 / -16 fC and +21 / +59 fC.  Not
solved by the deadline: the committed pump is the verified sizing above (slow boosters).  Next
steps: booster bandwidth (tail current with matched load scaling, a compensation capacitor on
`gup`/`gdn` sized for phase margin), the dump buffer, and a dead-zone bench period of a
reference cycle (the 8 ns bench misses µs-scale memory).

### Cause of the tt limit cycle and the fix (2026-12-16, branch cp-settle)

Event-charge bench at the loop's spacing (cells/cp/events.rs; `lobench study cp-event-charge`, 4 decks, ~85 s each (the `CP_EVENTS` switch that ran
`holder` or `buffer` alone is gone)
to select): PFD + pump schematic, output held at 0.6 V, three zero-error events 640 ns apart;
charge of each event over the whole following period (`q`) and over 40 ns (`w`), plus the dump
node just before / 5 ns after each event (diagnostic).  It reproduces the known numbers:

| pump (tt 27 nom) | w0 / w1 / w2 [fC] | dump before events 0 / 1 / 2 |
|---|---|---|
| compact, diode holder (as merged) | -3.26 / +27.98 / +8.57 | 0.600 / 0.631 / 0.612 V |
| same, ff 85 hi | +30.88 / +26.86 / +26.72 | 0.707 / 0.703 / 0.702 V |
| dump tied to out by an ideal VCVS (diagnostic only) | -3.64 / -6.27 / +6.41 | 0.6 |
| dump buffer (below), 5 uA tails, no booster caps | -0.90 / +1.44 / **-472** | 0.599 / 0.593 / **0.031** |
| dump buffer 4x tails + 1.35 pF MIM on dump, no booster caps | -3.76 / +24.6 / +60.9 | 0.599 / 0.671 / 0.777 |
| diode holder + 15x15 um MIM on gup, gdn, gbb (hand deck) | -2.44 / -2.43 / -2.44 | 0.600 / 0.600 / 0.600 |
| dump buffer + the same MIMs (hand deck) | +0.24 / +0.25 / +0.25 | 0.599 / 0.599 / 0.599 |

Waveforms (build/hand/ev_buf4*_tt, wrdata): after event 0 everything is flat for ~400 ns, then
`dump`, `gdn` and `gup` start a slow oscillation (~300-400 ns period) that grows (dump 0.03-0.86 V).
So the history dependence is **not** only slow boosters but a marginally stable booster loop
(booster -> cascode gate -> cascode drain on the high-impedance `dump`/`out` -> ...): with the diode
holder it rings (dump moves 30 mV between events at tt, the +28 fC event), with a weak buffer on
`dump` it goes unstable.  Compensating the boosters' outputs fixes it.

**Committed fix** (`ChargePump::compact()`): MOS capacitors on the booster outputs (kit devices so
the existing row generator draws them): nmos 10/2 on `gup` to vss (inverted at ~0.63 V), pmos 10/2 on
`gdn` and on `gbb` to vdd (Vsg ~0.77 V).  Event bench (Rust decks, cp_event_charge, CP_EVENTS=holder):
**tt -2.59 / -2.59 fC (full period -2.59 / -2.59), ff 85 hi +28.35 / +28.35 fC**: every event the
same.  DC mismatch unchanged (caps): tt 0.119 %, ss 0.129, ff -40 0.288, sf 0.142, fs 0.049 %
(`cp_buffered_mismatch`, which runs the buffered variant with the same caps; planted fault
50.3 % still fails).

Transistor-pump loop with the compensated compact pump (the ignored test `cp_tpump_spur`,
242 s on 2 jobs; now `lobench signoff pll`'s pll_spur decks, see above): **tt 27 nom -71.04 dBc** (phase x-check
-54.63 dBc; window halves A1 5.334e-6 / 2.394e-6 V, decaying; loop pulses dn 607 / up 615 ps; vtune
0.6002 V) — settled, was -30.7 dBc limit cycle; **ff 85 hi -62.78 dBc** (x-check -62.23; A1
5.985e-6 / 6.197e-6 V; dn 900 / up 427 ps), was -56.87 dBc.  Limit -50 dBc.  (The Iup/Idn in
that print are the default pump's table labels, see the test's comment.)

Dump buffer (`ChargePump::compact_buffered()`, `DumpBuffer`, not used by default): complementary-input
unity follower out -> dump, an nmos-input 5T OTA (tail 2/2 off iref, ~5 uA, pair 4/1, pmos loads
4/1) and a pmos-input 5T OTA (tail 10/2 off ptb, pair 8/1, nmos loads 2/1), inverting inputs and
outputs on `dump`, replacing hold_n/hold_p; only sg13_lv devices, no capacitor.  DC (hand deck,
both switches steered to dump): dump - out = +9 / +3 / -1 / -4 / -8 mV at 0.3 / 0.5 / 0.6 / 0.7 / 0.9 V
(tt), +12 / +4 / 0 / -3 / -9 mV (ff 85 hi); old holder 0.600 V fixed at tt.  With the booster caps it
gives +0.25 fC events at tt (hand deck) but it is not needed for consistency: the holder's ff 85 hi
+28 fC is consistent event to event, and the ff loop settled with it before.

### CI cost (this machine, shared with other helpers, LOBENCH_JOBS=2)

CI is unchanged (it signs off the default pump; `cp_compact` is not in cells/SIGNOFF).  Measured
with the compact pump as the default (before the split):
- `lobench signoff cp --short`: PASS, wall 174.7 s, CPU 179.6 s = **3.0 CPU-min** (self-cascode
  pump on the same machine the same hour: wall 421.6 s, CPU 419.5 s = 7.0 CPU-min).  DRC 82 s, LVS 19 s, layout + extracted benches 140 s.
- `lobench signoff pfd --short` with the compact pump: PASS, wall 365 s, CPU 348 s = 5.8 CPU-min
  (old: 4.1 CPU-min in the CI run; not re-measured for the old pump on this loaded machine).  Dead zone 0 at tt/ss/ff (resolution 1 ps), extracted PFD tt 0; gain near
  zero 0.104 fC/ps at tt, secant linearity tt 3 %, ss 0 %, ff 13 % (old 13 / 6 / 38 %).
- `lobench signoff pll_layout --short` with the compact pump: PASS (deep LVS match), wall ~45 s.
- Extracted pump table (long form) of the compact pump: build/cp/pump_table_extracted.txt at the
  time, zero-error event q_fc = 2.34 fC at typ (8 ns bench; see the period dependence above).


## Old pump (self-cascode, 8 um cascodes; replaced 2026-12-16): topology

Self-cascoded sg13_lv mirrors: in every branch a `mirror` device (long, sets the current) and a
`cascode` device (5-40x wider, weak inversion) share one gate, so the mirror sits in triode at a Vds
fixed by the cascode. No separate cascode bias branch (so no zero-current start-up state) and the
least headroom of the cascoded mirrors: the pmos side has only 1.08 - 0.9 = 0.18 V at ss/85 C/lo.
The bench's ideal reference (100 uA) enters `iref` (nmos reference); an nmos `bias` copy feeds the
pmos reference `pref`; `up_mirror` (pmos) and `dn_mirror` (nmos) copy them. Switches sit between the
cascode and the output, so their drop does not set the current.

Steering: while a side is off its current is steered into a `dump` node held near mid-rail by a
diode-connected nmos/pmos pair (`hold_n`, `hold_p`). Without it, the cascode drains (pF of junction
on the 1600-3200 um devices) swung to the rails while off and the output saw mA of charge-sharing
current for ~1 ns after each switch closed: the dead-zone bench measured a PFD gain of 3-6 fC/ps
instead of 0.1 fC/ps (100 uA). With steering the gain near zero is 0.12-0.14 fC/ps.

Sizing history (DC sweeps, hand decks, tt/ss/ff/sf/fs): with ng = 1 the models gave a weak pmos;
with 10 um fingers the pmos is ~2x stronger, so the sizes were redone with fingers. The cascode
length sets the slope of I(Vout): nmos cascode L 4 -> 8 um halved it. Worst mismatch went
3.1 % -> 1.6 % (ff, 0.3 V end) with those steps. The `bias` copy's drain sits at pref (~0.8 V at
tt) while the reference's is at ~0.45 V: its output conductance makes every up current ~0.5 %
strong. It is drawn 0.2 % narrower, which centres Iup - Idn over the sweep (0.4 % moved the worst
case to fs at 0.9 V).

Mismatch definition (datasheet): `|Iup - Idn| / 100 uA` with the output held by a source at 13
points 0.3..0.9 V (50 mV), UP alone and DN alone, worst point. `pump_current` = Iup and Idn at 0.6 V.

## Results (schematic)

`lobench signoff cp --short` (ci corners of
spec/corners.toml; 5 DC decks, ~1 s on a quiet machine):

| corner | Iup @0.6 V | Idn @0.6 V | worst mismatch | at |
|---|---|---|---|---|
| tt 27 nom | 100.68 uA | 100.45 uA | 0.99 % | 0.30 V |
| ss 85 lo | 100.22 | 100.24 | 1.50 % | 0.90 V |
| ff -40 hi | 101.12 | 100.54 | 1.36 % | 0.30 V |
| sf 85 lo | 100.53 | 100.35 | 1.21 % | 0.90 V |
| fs -40 lo | 100.12 | 100.32 | 1.12 % | 0.90 V |

Worst corner: ss_typ_typ_typ_85_lo, 1.50 % at 0.9 V (pmos headroom).

Monte Carlo (tt, `*_mismatch` sections, one sample per deck, seed from `sim::mc::sample_seed`
(base 20261216)): 40 samples: (Iup - Idn)/Inom at 0.6 V mean +0.25 %, sigma 0.56 %; worst-over-sweep
mean 1.21 %, sigma 0.37 %; yield 38/40 = 95 % (Wilson 95 %: 83.5-98.6 %). A sample passes when its
worst mismatch <= 2 % and both currents at 0.6 V are in 90-110 uA.
500 samples (`make yield`, 70 s on 3 jobs): (Iup - Idn)/Inom at 0.6 V mean +0.224 %, **sigma 0.573 %**;
worst-over-sweep mean 1.211 %, sigma 0.375 %; **yield 484/500 = 96.8 % (Wilson 95 %: 94.9-98.0 %)**.
Summary and per-sample worst mismatch: build/results/cp_yield.toml; histogram docs/plots/cp_mc_hist_500.svg.
Repeatability: `cp_mc_seed_repeats` (same seed equal to the last digit, another seed differs).

Planted fault: `ChargePump::with_up_mirror_halved()` (a copy of the parameters): worst mismatch
48.9 % at typ, fails the row (`cp_planted_fault_fails_mismatch`).

## PFD (cells/pfd/mod.rs, `Pfd`)

Two sg13g2_dfrbp_1 (D = VDD), nand2_1 of the Q outputs, two dlygate4sd1_1 in the reset path; each
pump gate (`up`, `upb`, `dn`, `dnb`) from an inv_4 off the flop's Q or Q_N. Stdcells are included
from the kit at run time (`.include sg13g2_stdcell.spice`).

Dead-zone bench: PFD + transistor pump, output held at 0.6 V; a conditioning event at zero error,
then the measured event at phase error d (ref leads for d > 0). Net charge = integral of the
holding source's current over a window that holds the whole event (0.5 ns before to 10.5 ns
after); the last 1 ns of the window is checked to carry < 0.001 fC, so the result does not depend
on the simulated period (12 ns instead of 640 ns: the PFD and pump are idle and settled between
events, only the window content matters).

Criterion (the spec row: "wrong-signed or lost charge"): dQ(d) = Q(d) - Q(0) must have the sign
of d and lie within 0.5-2.5 x Icp_nom x |d| (+-0.02 fC numerical floor): below 0.5 is lost charge
(a dead zone), above 2.5 runaway gain. Resolution = the smallest |d| at which the sign is right (and
at all larger steps); dead zone = 0 if every step is signed right and in the band, else the largest
failing |d|. Beside it, the secant linearity |dQ - K d| / |K d| (K through the +-200 ps points,
steps >= 10 ps) is reported. History: the first criterion was the secant band +-25 %; it failed at
ff (gain near zero 2x Icp, 200 ps points +45 / -20 fC, i.e. 38 % off the secant), so the figure now
follows the row's definition and the linearity is reported, not hidden.
Q(0) is the static charge per event (static phase offset = Q(0)/K); it depends slightly on the
simulated period (tt, d = +10 ps: 2.20 fC at 12 ns, 1.92 fC at 8 ns), so it is indicative.

Short form (7 points +-200/10/1/0 ps, ci corners), schematic:

| corner | dQ(+1/-1 ps) fC | dQ(+-10) fC | dQ(+-200) fC | reset pulse dn/up | Q(0) | dead zone | secant lin. |
|---|---|---|---|---|---|---|---|
| tt 27 nom | +0.123 / -0.138 | +1.29 / -1.26 | +26.9 / -20.9 | 615 / 619 ps | +0.91 fC | 0 (res. 1 ps) | 13 % |
| ss 85 lo | +0.100 / -0.101 | +0.96 / -1.00 | +18.5 / -20.9 | 983 / 989 ps | -77.6 fC | 0 (res. 1 ps) | ~6 % |
| ff -40 hi | +0.199 / -0.198 | +2.25 / -1.80 | +45.3 / -20.4 | 406 / 409 ps | +126.0 fC | 0 (res. 1 ps) | 38 % |

**Open problem: static charge per event at ss/ff (-78 / +126 fC).** While a side is steered to
`dump`, its cascode drain (pF of junction on the 1600-3200 um cascodes) sits at the dump voltage;
the holder (diode pair) does not track the output (0.6 V here) over corners, so each switch-on
shares C x (Vdump - Vout) with the output. The loop cancels the net charge with a static phase
offset, but the pulse shape sets the reference spur (budget in docs/hand-analysis.md: 0.62 fC).
The fix is a unity-gain buffer from `out` to `dump` (the classic pump), and smaller cascodes
(which the 2 % mismatch at 1.08 V currently needs). Also: the reset pulse (406-989 ps) is longer
than the hand analysis's 100-300 ps.

Note against docs/hand-analysis.md: it expects a reset pulse of 100-300 ps and a spur charge budget
of 0.62 fC/cycle. Our pulse is 615 ps at tt (two delay gates; the first try with one gate and
200 um switches gave a gain 1.9x too high because the switches were not fully on before reset).

## Loop filter (cells/filter/mod.rs, `LoopFilter`; layout cells/filter/layout.rs)

**Redesigned on branch loop-kvco for the built VCO's KVCO** (1.181 GHz/V at 20 GHz, measured; the values
below the table were designed for 366 MHz/V; docs/hand-analysis.md "Loop filter design",
`python3 scripts/loop_design.py`; measured with `LOBENCH_JOBS=2 lobench signoff filter`):

| | before (366 MHz/V) | after (1.181 GHz/V) |
|---|---|---|
| R1 | 115.9 k, 5 x 0.5 x 45.4 um | **48.2 k**, 5 x 0.5 x 18.88 um |
| C1 | 123.9 pF, 16 units 71.795 um | **136.0 pF**, 20 units 67.28 um (16 would exceed 5625 um2 each, MIM.g) |
| C2 | 6.41 pF, 2 long units | **5.62 pF**, 2 long units |
| R3 | 73.4 k, 4 x 35.94 um | **74.4 k**, 4 x 36.43 um |
| C3 | 3.20 pF, 1 long unit | **3.93 pF**, 1 long unit |
| total MIM | 133.5 pF | 145.6 pF (+9 %) |
| f_c / PM with T_ref/2 at the 20 GHz band, real KVCO [calc] | 120.4 kHz / 24.4 deg | 68.0 kHz / 45.3 deg |
| AC check `filter_z` (typ, schematic) | 0.33 % | 0.69 % |
| DRC (full deck, no density) / LVS | clean / Match | **clean (27.3 s) / Match (8.5 s)** |
| extracted \|Z\|,\|H\| error (limit 3 %) | 2.11 % | **1.82 %** |
| bounding box | 324.0 x 291.4 um = 0.0944 mm2 | **375.2 x 273.3 um = 0.1025 mm2** |
| whole PLL (`lobench signoff pll_layout`, current blocks) | 706.1 x 743.6 um = 0.5251 mm2 (plan search only, `lobench study old-filter-area`) | **752.2 x 719.3 um = 0.5411 mm2** (DRC clean 53.0 s, deep LVS Match 11.4 s, 57.5 s wall; limit 0.5: FAIL) |

The MIM could not shrink: for the same loop shape the capacitance scales with KVCO / f_c^2 and the spur with
KVCO f_c^3 (hand analysis).  The pump itself sets the tt spur and the lock dither now (docs/pll-notes.md,
"Loop for the built VCO"): the transistor-pump loop at tt measures -49.8 dBc (ff -54.2) with the real KVCO.

*Before (366 MHz/V), for the record:*

Values from docs/hand-analysis.md: R1 115.9 k (5 rppd segments 0.5 x 45.4 um), C1 123.9 pF (16
cap_cmim units 71.795 um square; until 2026-12-16 100 units of 28.685 um), C2 6.41 pF (2 units 18.485 x
115.21 um), R3 73.4 k (4 x 35.94 um), C3 3.20 pF (1 unit 9.165 x 231.42 um). The compact layout and why
one Metal5 plate under all MIM passes Slt.c.M5 (the rule skips Metal5 under MIM; the older note here
that a shared plate failed it does not hold for the current layout: full deck clean): docs/pll-notes.md,
"Area towards 0.5 mm2".
AC check `filter_z` (typ): |Z(cp)| and |tune/cp| within 0.33 % of the ideal network (1 k-1.5625 MHz,
schematic); planted fault (C1 with half the units) fails it.
Layout (generated from the same struct): kit DRC (full deck, no density) clean, kit LVS match,
Magic extraction; the extracted netlist's impedance is within 2.11 % of the target (1.29 % with the
old layout; the extracted wiring C adds at 0.2-1.5 MHz). Planted layout faults, all caught: cp/tune
short on TopMetal1 (LVS), cp open (LVS), Metal1 gap 150 nm (DRC M1.b). Area: bounding box 324.0 x
291.4 um = 0.0944 mm2 (was 370.8 x 443.6 um = 0.1645 mm2), printed by `filter::signoff`.

## PFD layout (cells/pfd/layout.rs)

The 9 kit stdcells (2 dfrbp_1, nand2_1, 2 dlygate4sd1_1, 4 inv_4) as ghost instances in one abutted
row (51.4 x 3.78 um plus the routing above it); the kit GDS fills them into a copy under
build/pfd/views at verification time (never copied into the repo). Routing: a Via1 on each pin's
Metal1 shape (pin rectangles read from the kit LEF at run time), a Metal2 stub up to the net's
Metal3 track, a Via2 there; the flops' D pins go to a vdd track that drops onto the VDD rail.
Kit DRC (full deck, no density) clean, kit LVS (deep, kit stdcell CDL included) match, Magic
extraction (hierarchical; its stdcell subcircuits are renamed `ext_*` so they do not clash with the
kit's in the bench). Planted faults (`pfd::layout_faults`): up/dn short on Metal3 and the up track's
Via2 removed (LVS), a Metal3 sliver at 0.15 um (DRC).

Extracted PFD (with the schematic pump), tt, short points: dead zone 0 (resolution 1 ps),
dQ(+-1 ps) = +0.126 / -0.125 fC, dQ(+-10) = +1.25 / -1.22 fC, dQ(+-200) = +26.3 / -20.6 fC; the reset
pulse grows from 615 to 923 (dn) / 915 (up) ps with the extracted wiring (the delay gates drive
Metal3 tracks); Q(0) +3.03 fC.

## Pump layout (cells/cp/layout.rs)

Generated from `ChargePump::instances()`, the same list the netlist is written from. Devices above
`ROW_FINGERS` = 80 fingers are split into equal parallel rows in both views (same finger geometry,
so the same model: the typ mismatch stayed 0.993 % after the split). 25 rows stacked, each with its
own tap strip; per row Metal2 drain/source bars (Via1 on every strip), gate and tap lines run right
to one Metal3 trunk per net; pins on the trunks. Kit DRC clean (134 s under load), LVS match, Magic
extraction (17 110 R, 2 744 C). The pump is large: the rows are up to ~0.7 mm long (the 8 um
cascodes), which is a finding for the area row.

Extracted mismatch (ci corners, `cp::signoff`), three layout iterations:

| layout | tt | ss 85 lo | ff -40 hi | sf 85 lo | fs -40 lo |
|---|---|---|---|---|---|
| rows in netlist order, 0.5 um bars | 7.58 % | 11.91 % | 8.94 % | 11.32 % | 10.79 % |
| mirrors next to their rail pins, 4 um supply trunks | 2.17 | 4.39 | 2.54 | 3.83 | 1.35 |
| + 1.5 um Metal2 bars | 1.90 | 1.96 | 2.50 | 2.26 | 1.35 |
| + rows right-aligned, 1.5 um internal trunks | 1.49 | 1.37 | 2.07 | 1.68 | 0.93 |
| + cascode rows interleaved (tt/ff/sf only) | 1.24 | - | 1.76 | 1.44 | - |
| + star-connected mirror sources (committed) | **0.98** | **1.82** | **1.34** | **1.50** | **1.21** |
| schematic | 0.99 | 1.50 | 1.36 | 1.21 | 1.12 |

Planted layout fault (`cp::layout_fault_up_mirror_halved`, a copy of the parameters): the layout
with the up mirror's width halved fails LVS against the good netlist, and its extraction gives
45.2 % mismatch at typ (fails the row).

**Cause of the extracted Iup > Idn offset (found 2026-12-16, DC operating point of the extracted
tt netlist, UP and DN on, out held at 0.6 V, node voltages averaged over each device's fingers).**
The mirror devices run in triode at Vds ~35 mV (p) and ~160 mV (n), so the series resistance of
the node between a mirror and its cascode acts like source degeneration with a sensitivity of
roughly 1/Vds: a 0.3 mV difference there is ~1 % of current. In the old layout:
- mirror -> cascode internal nets dropped 4.3-5.0 mV each (0.6 um Metal3 trunks up to ~0.3 mm,
  and rows left-aligned, so the short mirror rows reached the trunk channel through ~0.5 mm of
  bare 1.5 um Metal2); pr (p_reference) 4.93 mV vs pu2 (up) 4.31 mV: the up mirror had 0.3 mV
  more Vds -> Iup ~+1 %. nr 4.61, nb 4.86, nd2 5.05 mV (by row distance to the cascodes).
- mirror sources on the shared supply trunks at different heights: vss at nref_m 3.04 mV, nbias_m
  3.15, dn_m 3.21 mV (the trunk also carries the dump holder's current); vdd up_m 0.04 mV above
  pref_m.
Fix (layout generator only, cells/cp/layout.rs; ChargePump parameters unchanged): (1) rows
right-aligned against the trunk channel, internal trunks 1.5 um (drops 2.7-3.0 mV); (2) cascode
rows of the matched branches interleaved round-robin in the same branch order as their mirror
rows, so each mirror sees the same trunk length to its cascodes' centroid; (3) mirror source bars
go to a star trunk (`vss_star`, `vdd_star`) joined to the supply trunk at one point on Metal4 in
the middle of the mirror group, branch order bias / reference / dn (copies symmetric about the
star point) and p_reference / up. Now extracted Iup/Idn at 0.6 V track the schematic within
0.15-0.2 uA (tt 100.53/100.37 vs 100.68/100.45). DRC clean, LVS match, `lobench signoff cp --short`
PASS in 2 min 41 s (LOBENCH_JOBS=4; DRC 33 s, layout + extracted benches 142 s). Planted layout
fault (up mirror halved): LVS caught, extracted mismatch 47.6 % (fails). Bounding box 726.3 x
362.1 um = 0.263 mm2 (wider trunk channel, was 0.258).
Remaining: ss and sf at 0.9 V are +0.31 / +0.29 % worse than the schematic (Iup low at the top of
the sweep: the pmos headroom, the extracted vdd drop ~1.3 mV and the up drain path); ss has
0.18 % margin to the 2 % row. At ss 0.9 V the extracted up path drops 2.3 mV on pu1 (cascode drains
to the switch) and 1.1 mV on out; a Metal3 shadow over every row bar (tried, not committed) only
moved ss 1.816 -> 1.797 %, so the rest is mostly the schematic's own pmos headroom.

## Pump table for the behavioural loop

`build/cp/pump_table_<view>.txt` (written by `cells/cp/table.rs`, `cp::table::write_schematic()`):
a `# dc` block (vout, Iup, Idn at typ) and a `# tran` block (t [ps] relative to the edges, output
current [uA]) around one zero-error event, every 5 ps from -200 ps to +2000 ps, with its net charge.

## Areas (layout bounding boxes, measured from the generated GDS)

| cell | bounding box | area |
|---|---|---|
| pump (cp) | 712.6 x 362.1 um | 0.258 mm2 |
| PFD | 49.6 x 15.8 um | 0.0008 mm2 |
| loop filter | 370.8 x 443.6 um | 0.165 mm2 (devices + 2 um spacing: 0.102 mm2) |

Pump + filter = 0.42 mm2 of the 0.5 mm2 area row: the pump's 8 um cascodes (chosen for 2 % at
1.08 V without an amplifier) are the largest item; a replica-amplifier pump with short devices
would be a fraction of that.
