# Divider notes

Frequency plan (lead): f_out = 16 · M · 1.5625 MHz; CML static /16 (k = 4); counter M = 750..1100
(18.75-27.5 GHz) and 747..1097 (18.675-27.425 GHz); counter input at band top 27.5/16 = 1.71875 GHz.

## 1. Counter first-stage speed (stdcell_speed, issue 2 item 3/7)

Bench: `cells/stdcell_speed`. sg13g2_dfrbp_1 as a T flip-flop (Q_N → D), loaded as in the counter: its
Q_N also clocks a second dfrbp_1 (itself toggling) plus 2 fF of routing estimate. Ideal clock, 20 ps
edges, 5 ps max step. Pass = over 24 clock edges after 2 cycles of start-up, Q has exactly half as many
rising edges (hysteresis 35/65 % VDD) and swings more than 80 % of VDD. Parallel grid: 1.6 … 5.6 GHz
(×1.37), then rounds of 3 points between the highest pass and the lowest fail (8 %, then 2 %).

| corner | max input frequency (measured) |
|---|---|
| tt 27 C 1.2 V (`tt_typ_typ_typ_27_nom`) | 3.18 GHz |
| ss 85 C 1.08 V (`ss_typ_typ_typ_85_lo`) | 1.91 GHz |

The pass/fail edge is sharp (ss: 1.914 GHz divides 12/24, 1.952 GHz gives 10/24). Toolchain-facts quoted
3.69 / 2.21 GHz for a flop loaded by one clock pin only; our load adds the 2 fF route and the
toggling neighbour, which costs ~14 %. Against 27.5 GHz / 2^k: /16 gives 1.72 GHz, so k = 4 leaves
11 % margin at the slow corner; k = 3 (3.44 GHz) would fail even at tt.
Run time: ~45 s with 2 jobs (23 decks).

## 2. CML static divide-by-2 (cells/divider/cml.rs)

Topology: master-slave pair of CML D latches (load rppd, tracking pair, cross-coupled latching pair,
clock pair, mirrored tail), the slave's outputs fed back crossed to the master, and a pair of emitter
followers that shift the output down one Vbe to the clock-pair level of the next stage. The tracking
pair is driven straight from the other latch's collectors (no follower between latches): this saves a
level of shift and lets the stack fit.

**Supply 2.5 V (±10 %).** Four stacked levels (load drop + data/latch pair + clock pair + tail source)
plus one Vbe of level shift do not fit in 1.2 V. At 2.5 V typ the operating point is (measured, op):
latch out 2.40 V, data-pair emitters 1.60 V, tail node 0.76 V, tail emitter 0.11 V → Vce: data pair
0.8 V, clock pair 0.85 V, tail 0.65 V, followers 0.93 V. At 2.75 V every Vce grows by at most 0.25 V
(≤ 1.2 V) — below BVceo 1.4-1.6 V; at 2.25 V the tail keeps ~0.4 V. Vcb is ≤ 0.25 V forward at worst.

**Current per stage** (tail per latch / follower per side / reference; design values, `Divider::stages()`).
Power cut of 2026-12-16 (pll-power branch): only the first stage runs at 18.75-27.5 GHz and needs its
500 uA tails; its followers drive nothing but stage 2's clock pair (one Nx=1 pair), so 100 uA per side
instead of 250; the input common-mode replica runs at 2 x 50 uA instead of 2 x 100; the later stages
halve tail, follower and reference current per stage down to a 60 uA tail floor (30 uA followers,
15 uA reference) instead of the 200 uA floor:

| stage | input | tail | follower | ref | stage current (design) | before |
|---|---|---|---|---|---|---|
| 1 | 18.7-27.5 GHz | 500 uA | 100 uA | 100 uA | 1.40 mA (incl. 2 x 50 uA replica) | 1.80 mA |
| 2 | <=13.75 GHz | 250 uA | 50 uA | 50 uA | 0.65 mA | 0.85 mA |
| 3 | <=6.9 GHz | 125 uA | 37.5 uA | 25 uA | 0.35 mA | 0.70 mA |
| 4 | <=3.4 GHz | 62.5 uA | 30 uA | 15 uA | 0.20 mA | 0.70 mA |
| chain | | | | | **2.60 mA** (6.5 mW at 2.5 V) | 4.05 mA |

Measured (divider_sens decks, stages 1+2): 2.05 / 2.03 / 2.03 mA at typ / ss wcs 85 lo / ff bcs -40 hi
(before: 2.68 / 2.63 / 2.67 mA).  Whole /16 chain after the cut (chain decks, /16 phase-locked in every
case): 20 GHz 300 mV: typ 2.574 mA (6.44 mW), ff bcs 85 C hi 2.656 mA (7.30 mW at 2.75 V), ff bcs -40 C hi
2.563 mA (7.05 mW); sign-off decks at 150 mV (`lobench signoff divider --short`): all six (typ, ss wcs 85 C lo, ff bcs -40 C
hi x 18.75 / 27.5 GHz) divide by 16, phase-locked; CML current 2.57 / 2.54 / 2.56 mA (6.4 / 5.7 / 7.0 mW),
last-stage output swing 221-257 mV.  Saving against the 4.06 mA chain: 3.7 mW at typ.
The last stage's 30 uA followers drive the interface's 100 fF coupling cap in series with the
self-biased inverter's gate (~10 fF): ~3 V/ns, 0.25 V in ~80 ps of the 290 ps half period at
1.72 GHz [calc; the counter bench still drives the interface with an ideal 250 mVpp square, and the
chain + interface together is not simulated].

A first stage at 300 uA tails (with 75 uA followers, 150/75/60 uA later tails) was tried and rejected:
at ss wcs 85 C lo, 27.5 GHz, 150 mV it still divides (lock 0.99) but the output swing is 92 mV,
below the 100 mV the checker asks (typ 27.5 GHz: 117 mV).  With 500 uA it is 163 mV there.

**Why not 2.0 V** (asked in the power brief): every node of the stack hangs from vdd.  The measured
2.5 V operating point (below) has the tail collector at 0.76 V over an emitter at 0.11 V; at 2.0 V the
collector moves to ~0.26 V (a little higher at the smaller later-stage currents, ~+30 mV per level),
i.e. the npn tail saturates already at typ; at 1.8 V / 85 C it is worse and at 2.2 V / -40 C the
Vbe's grow by ~0.1 V per level, which eats the +0.2 V of supply.  2.0 V needs one level fewer or an
nmos tail (Vds,sat ~0.1 V, no degeneration): a topology change with new devices in the layout that the
divider layout (written in parallel from these stages) would have to follow; not done.  The BVceo
argument for 2.5 V below is unchanged (highest Vce <= 1.2 V at 2.75 V; the smaller currents lower the
Vbe's by at most 26 mV ln(500/62.5) = 54 mV [calc], so every Vce moves by less than that).

Tail 500 uA puts the first stage's self-oscillation at ~33 GHz input (typ; with 800 uA it was ~45 GHz
and 10 GHz needed a large swing), so the most sensitive region sits just above the band and the slow
HBT corner still covers 27.5 GHz.

## 3. Sensitivity (divider_sens)

Stage 1 loaded by stage 2; ideal differential sine around the stage's own `vcm` replica. Amplitude =
differential peak. Pass = 2·(output rising crossings) = input cycles (±2) over 32 cycles after 8,
crossings phase-locked to f/2 (mean phasor > 0.9; a free-running stage scores < 0.1), output swing
> 100 mV. Max step 1/40 of the input period.

CI corners (spec/corners.toml `divider_sens`): `tt_typ_typ_typ_27_nom`, `ss_wcs_wcs_wcs_85_lo`,
`ff_bcs_bcs_bcs_m40_hi` (fallback in code: the HBT/res extremes at tt MOS).

**After the power cut (2026-12-16)**, short sign-off grid 12.5/25/50/150 mV
(`LOBENCH_JOBS=2 lobench signoff divider --short`), mV differential peak:

| corner | 18.75 GHz | 27.5 GHz |
|---|---|---|
| typ | 25 | <=12.5 |
| ss wcs 85 C lo | 25 | <=12.5 |
| ff bcs -40 C hi | 25 | 25 |

Unchanged from before the cut (the first stage's tail is unchanged; its lighter followers and the
lighter stage 2 load it less).  **VCO's actual swing**: the VCO notes give a tank amplitude of
0.69-0.87 V differential peak (typ, bands 15..0).  Stage 1 driven at 690 mV (one deck each,
the probe test `one_deck`, removed in issue 15; git keeps it at commit 2450c4a): typ 27.5 GHz
divides (swing 209 mV), ss wcs 85 lo 27.5 GHz divides (170 mV), ff bcs -40 hi 18.75 GHz divides
(265 mV), ss wcs 85 lo 18.75 GHz divides (243 mV).  So no overdrive problem at the full tank swing; the sign-off keeps
its 300 mV / margin 2 = 150 mV requirement, which is 4.6x below the smallest measured tank swing.

Before the cut:

Measured, grid 12.5/25/50/100/150 mV (mV differential peak; "≤12.5" = divides at the lowest grid point):

| corner | 18.75 GHz | 23 GHz | 27.5 GHz |
|---|---|---|---|
| typ | 25 | 25 | ≤12.5 |
| ss wcs 85 C lo | 25 | ≤12.5 | ≤12.5 |
| ff bcs -40 C hi | 25 | 25 | 25 |

Requirement: ≤ 150 mV = assumed VCO swing 300 mV / margin 2 → ≥ 6× margin at every corner and band
point; at the full 300 mV every corner divides at 27.5 GHz. Stage 1+2 supply current 2.68 / 2.63 / 2.67 mA.
(The short form now uses 18.75 and 27.5 GHz and 12.5/25/50/150 mV only; the long form the 10-36 GHz curve
with two refinement rounds — not run in this session.)

Whole /16 chain (`divider_chain`, four stages, 150 mV input, 8 output periods phase-locked):

| corner | 18.75 GHz | 27.5 GHz | CML current | power |
|---|---|---|---|---|
| typ | /16 ok | /16 ok | 4.06 mA | 10.2 mW (2.5 V) |
| ss wcs 85 C lo | /16 ok | /16 ok | 4.00 mA | 9.0 mW (2.25 V) |
| ff bcs -40 C hi | /16 ok | /16 ok | 4.07 mA | 11.2 mW (2.75 V) |

Maximum division frequency per corner: not searched (the sweep stops at what the band needs); stage 1
alone divided at 45 GHz / 200 mV and 35 GHz / 25 mV at typ in the first probes (tail 800 uA version) —
with tail 500 uA, the 36 GHz point is in the long-form curve.

Step-size check (`lobench study divider-step`): minimum
amplitude at 18.75 / 27.5 GHz (typ, grid 10/14/20/28/40 mV) is 28 / 10 mV at max step 1/40 and at 1/120
of the input period — the pass/fail figure does not move with the step.

Planted fault: the master's feedback not crossed → the checker rejects it at 27.5 GHz / 300 mV
(`sens_checker_rejects_uncrossed_feedback`).

Whole /16 chain (`divider_chain`, four stages, 150 mV input): typ 27.5 GHz divides by 16, phase-locked,
CML supply current 4.06 mA = 10.2 mW at 2.5 V. (The chain at all ci corners and both band edges is
part of the sens signoff.)

## 4. CML-to-CMOS interface and counter (cells/divider/counter.rs)

Interface (1.2 V): each CML output phase is AC-coupled (cap_cmim 8×8 um, ~100 fF) into a self-biased
inverter (sg13_lv nmos 2 um / pmos 4 um, rhigh 20 kΩ feedback), then sg13g2_inv_2 ×2. The self-bias
sits at the inverter's own trip point at every corner; the 2.5 V CML common mode is blocked by the cap.
At ss the 250 mVpp input gives 0.18-0.92 V at the self-biased node and a rail-to-rail clock.

Counter: see the header of counter.rs for the full reasoning. One dfrbp_1 T flip-flop (behind an
sg13g2_lgcp_1 clock gate) is the only full-rate loop; a 10-bit XOR-programmed ripple counter on its
output with a glitch-free all-ones decode, a retiming/reload flop `s1` on the half-rate clock, and an
odd-M swallow made by two input-clocked flops and the clock gate. M = 2·(1025 − P) + odd.

History (why the final form): (a) a full 11-bit decode had a nor4 in the critical path and missed s1's
setup at ss by ~100 ps → counter overflowed; fixed by precomputing the bits 2..10 decode.
(b) an XOR phase switch between Q0 and Q0_N driven from the half-rate domain gave M at ff, M+2 at ss and
alternating 9/11 at tt (the toggle arrived after the next input edge at ss); replaced by the clock-gate
swallow, whose timing is set by input edges only.

Measured at the counter's maximum input frequency 27.5/16 = 1.71875 GHz (interface driven by an ideal
CML-like 250 mVpp differential square, 50 ps edges):

| corner | M | period (input cycles) |
|---|---|---|
| ss 85 C 1.08 V | 9 | 9.0000 (3 periods, min 8.99993 max 9.0) |
| tt 27 C 1.2 V | 9 | 9.0000 |
| ff -40 C 1.32 V | 9 | 9.0000 |
| ss 85 C 1.08 V | 14 | 14.0000 |
| ss, planted fault (odd pin low) | 9 | 8.0000 → rejected |

Run times under the shared machine's load (25-45): 4-10 min per 25 ns deck; a quiet core does ~1 min.

CI (short) form checks M = 9 (odd: swallow + reload) and 14 (even) at ss, and 9 at tt (ff in the long form); every
deck runs the same 11-flop logic as the full range (only P differs). Planted fault: the odd pin tied low
(no swallow) must fail M = 9 (`counter_short_and_fault`).

Full ratios (M = 750, 1100, 747, 1097 at ss, 1.71875 GHz): one output period needs ~M input cycles after
the first pulse, i.e. 2M+12 cycles (even) or 3M+12 (odd) of simulation = 0.9-1.9 us at ~2.5 s per
simulated ns (11 flops + gates, 5 ps step) ≈ 40-80 min per deck on a quiet core; behind
`lobench signoff divider` (the long form, in `make`; 4 decks in parallel).
NOT run in this session (the shared machine ran at load 25-45; a 25 ns deck took 6-10 min).

## 5. Not done

- Layout: see "Layout" and "Layout, second pass" below (chain, interface, counter and the assembled
  `divider` cell drawn, DRC clean, LVS match; the extracted first stage still does NOT divide at
  27.5 GHz at the slow corner).
- Counter long form (full M) not run; the whole chain CML → interface → counter not simulated together
  (the counter bench drives the interface with an ideal CML-like square at the last stage's swing).
- spec: no row holds divider figures; the divider's pass/fail is its own (division at 150 mV over
  18.75-27.5 GHz at the ci corners; exact ratio at ss). Its power (CML ~10 mW at 2.5 V + counter) belongs
  in the total_power budget.

## 6. Timing of the short signoff

`lobench signoff divider --short` (= `divider::signoff(true)`, CI's signoff-divider stage), LOBENCH_JOBS=2, shared
machine at load ~14: PASS in 186 s wall, 530 s CPU (ngspice uses more than one thread) → about 4.5 min
on 2 free cores. Counter decks (25 ns each) took 63-73 s. The planted-fault tests add one counter deck
(~70 s) and two stage decks (~10 s).

Short sign-off after the CML power cut (2026-12-16, pll-power branch): `LOBENCH_JOBS=2 lobench signoff divider --short`
**PASS** (sens 6/6, chain 6/6, counter M=9/14 at ss and 9 at tt) in 55 min 38 s wall / 41 min CPU — with the machine
at load 30-45 (five helpers); the same sign-off took 186 s wall at load ~14 before, and its deck count is unchanged.

## Layout

Code: `cells/divider/layout.rs` (CML chain), `cells/divider/counter_layout.rs` (counter row),
`cells/divider/postlayout.rs` (stage 1 on its extracted netlist); `divider::layout_signoff`,
`divider::counter_layout_signoff`, `divider::layout_faults` (in `lobench faults`).  Views are written to
`build/divider/layout/views` and `build/divider/counter_layout/views` (GDS, CDL, SPICE, LEF; nothing committed).

**Source of the geometry.** The chain is drawn from the text of `CmlStage::subckt()` of every stage of
`Divider::stages()`, parsed (npn13G2 Nx, rppd w/l), so a change of currents or values in `cml.rs`
changes the layout and the LVS reference together; the CDL is `spice_to_cdl` of the same text
(`layout::chain_subckt`: the stage subcircuits plus `.subckt divider_cml vdd gnd cp cn ib1..ib4 o4p o4n vcm`).
Two changes in `cml.rs` were needed for that and do not change simulation: npn lines now say
`le=0.9u we=0.07u` (the drawn emitter; the kit LVS compares them; the ngspice model scales with Nx only),
and rppd lengths are rounded to the 5 nm grid with a 0.5 um floor (Rppd.e: the bias-line resistor was
l = 0.4 um, illegal; the rounding moves a value by < 0.3 %).

**Placement and routing (generic, no hand coordinates).** Each stage's devices are stacked in netlist
order in columns of about 60 um; every terminal gets a horizontal Metal2 line (Via1 on its Metal1
contact; the npn emitter strap is already Metal2, lines keep 0.245 um from it for M2.e) to a channel of
vertical Metal3 trunks, one per net; nets that leave a column (pins, supplies, stage-to-stage clocks)
rise to a band of packed Metal4 tracks above the columns; pins are Metal4 at the track's left end;
every internal net is labelled on its trunk (LVS and Magic keep the schematic names).

**Counter.** The kit stdcells of `counter::counter_subckt()` (parsed, pin order from the kit CDL) as ghost
instances in one abutted row, merged from the kit GDS into a copy before DRC/LVS (never copied into the
repo); routing as the PFD (Via1 on the LEF pin, Metal2 stub up to the net's Metal3 track).  The stub
position on each pin is searched (depth-first) so that all stubs keep 0.41 um apart; where a cell
cannot fit, a `sg13g2_fill_1` (no devices) goes in before it.  The kit cell `sg13g2_dfrbp_1` RESET_B tied
to vdd reaches the rail through its own track.

**Results** (`lobench signoff divider`, whose long form runs the chain's and the counter row's own
layout checks):

| block | size | DRC (full deck, no density) | LVS (sizes + pins) | Magic RC |
|---|---|---|---|---|
| CML chain, 4 stages, 17 columns, 130 devices (79 npn13G2, 51 rppd) | 405.0 x 79.5 um = 0.0322 mm2 | clean, 43-55 s | Match (flat), 12-15 s | 2.8 s; 79 emitters reconnected, 79 Nx restored, floating ring pieces tied |
| counter, 31 stdcells + fills, one row | 278.9 x 56.2 um (tracks incl.) = 0.0157 mm2 | clean, 68 s | Match (deep, kit CDL), 13 s | 3 s |

Extraction fixes (`layout::fix_extracted`): `fix_npn_le_we` (in `extract`), `fix_npn_emitters` and
`fix_npn_nx` keyed on each npn's (collector, base) nets from the schematic devices, and
`tie_floating`: Magic marks the uncontacted side pieces of the npn substrate rings `**FLOATING` (caps
only); they left ngspice's matrix singular (first run: all nodes NaN) and are joined to gnd.

**Planted faults** (the `divider layout faults` row group of `lobench faults`):

| fault | checker | result |
|---|---|---|
| via_opened_o1p: the one Via3 joining stage 1's output o1p to its track in stage 2's column removed (issue 5 item 4; also `tests/divider_layout.rs`, which also shows the good layout matching) | LVS | caught (o1p not matching) |
| missized_load_r: stage 1 master load rppd drawn 5 % longer (stands for widen_device, which needs a MOS channel) | LVS | caught |
| short_nets cp/cn (Metal5 strap) | LVS | caught |
| open_net cp | LVS | caught |
| cut_spacing Metal1 to 150 nm | DRC | caught (M1.b 1) |
| counter_short_p1_p2 | LVS (deep) | caught |
| counter_open_cin | LVS (deep) | caught |
| counter_cut_spacing_m2 | DRC | caught (M2.b 1) |

A first version of the counter faults flattened the cell, which drops the ghost references: the faulty
copies had no kit cells, and "caught" meant nothing (DRC showed 140 V1.c1 from vias on missing pins).
The kit-cell references are now put back in each faulty copy and the reasons read as above.

**Post-layout: stage 1 at 27.5 GHz, slow corner `ss_wcs_wcs_wcs_85_lo` — FAILS.**
`lobench signoff divider` (its post-layout check; at the time a short grid 25/50/100/150 mV):
stage 1 drawn alone by the same generator, extracted, in the `divider_sens` deck in place of the
schematic `cml_s1` (stage 2 schematic as load).

| view | min amplitude | at 150 mV: out edges / 16, lock, swing | supply (stages 1+2) |
|---|---|---|---|
| schematic | <= 25 mV | 16, 1.000, 209 mV | 2.62 mA |
| extracted, 5 columns (as in the chain) | > 150 mV | 6, 0.72, 94 mV (-55 %) | 2.43 mA |
| extracted, 1 column (experiment, 400 um column) | > 150 mV | 6, 0.15, 123 mV (-41 %) | 2.52 mA |

The extracted stage free-runs at about 27.5 x 6/32 = 5 GHz output instead of dividing.  Cause: the
channel routing puts 27-34 fF on each latch output (s1_mp 27.2, s1_mn 28.1, s1_sp 31.4, s1_sn 34.1 fF
summed from Magic's capacitors) and 16-18 fF on the pair emitters, against roughly 10 fF of device
capacitance: with the 500 ohm loads the latch time constant grows ~4x.  Also the DC current falls 7 %
(gnd network drop between the reference's and the sinks' emitter resistors).  Fix (not done): a compact
hand-arranged latch core (the six npn13G2 of a latch abutted, collectors and loads joined on short
Metal2, no trunk/band on the four latch nets) and a star gnd for the bias reference and its sinks.
The check is in the long sign-off (`divider::signoff(false)`), so `make` reports it; the short form
(CI) does not run it.

**Cost in CI.** `LOBENCH_JOBS=3 lobench signoff divider --short` PASS, 30 min 44 s wall on the shared
machine at load 42-47 (8 cores); of that the layout part took 69 s (chain: DRC 66.6 s and LVS 12.4 s in
parallel, extraction 2.2 s) + 71 s (counter: DRC 67.7 s, LVS 7.0 s, extraction).  `tests/divider_layout.rs`
(good LVS + via-opened LVS in parallel) 11-12 s.  The divider fault group of `lobench faults`: chain
faults in chunks of three (~60 s on a quieter machine) then the counter's three (~65-82 s).


## Layout, second pass (2026-12-16, div-latch branch): compact rows, interface, assembled cell

### CML chain: compact rows (`cells/divider/compact.rs`)

The column/channel router (`layout::draw`, kept in the code, no longer used) is replaced for the
chain and for the post-layout stage by `compact::draw_rows`, still generated from the parsed
`CmlStage::subckt()` devices of `Divider::stages()` (no device coordinate in the code):

- each stage's devices go to four rows by their instance names in `cml.rs`: master latch and its
  tail sink (`m*`), slave latch and its tail (`s*`), output followers and their sinks (`ef*`), bias
  reference and replica (rest); the slave and follower rows are drawn mirrored, so the master's and
  the slave's channels face each other;
- in a row the devices stand side by side, neighbouring npn13G2 share their substrate ring (rings
  overlap by the ring width; the contacts of the overlap are dropped on one of them, else the two
  offset contact arrays merge into illegal bars, CntB.a1); the ring Metal1 ties form a gnd rail;
- the order in a row: netlist order, its reverse and 16 fixed pseudo-random orders, each improved by
  swaps and moves that shorten the summed net spans; the best wins;
- each terminal: Via1/Via2 and its own 0.2 um Metal3 stub up to a 0.3 um Metal4 track of its net in
  the channel of its row (signal tracks 1.5 um apart: Magic's Metal4 sidewall coupling is
  ~50 aF/um / (space + 0.004 um));
- emitter-degeneration nets (an npn emitter and a resistor terminal only, in one row) are not routed
  through the channel: the emitter's Metal2 strap runs straight onto the resistor's terminal (2
  Via1); the resistor's other (gnd) end gets 2 x 2 cuts on every level onto a separate 1.2 um "star"
  track that joins gnd only at its own Metal5 vertical (one Via4 on the top row's gnd track).  Why:
  Magic gives a via 9 ohm; the stub-track-stub path of the first layout put ~37 ohm in series with
  the 200 ohm sink resistors (the 7 % DC drop);
- a net in several rows of a stage, or leaving the stage, gets one Metal5 vertical (Via4 on each of
  its row tracks); nets that leave the stage go up to the band of Metal4 tracks above all stages
  (one Via4 join each, `DivLayout::joins`; the via-opened fault now removes the Via4 join of `o1p` in
  stage 2).  Signal pins sit on their own track (the stage-alone extraction no longer counts a run
  to the left edge).

**Chain result** (`lobench signoff divider`, the chain's own layout checks):
238.6 x 134.7 um = 0.0321 mm2 (was 405.0 x 79.5 = 0.0322 mm2), 16 rows, DRC clean (full deck, no
density; 197 s at load ~26), LVS Match (flat, 110 s at load ~26), Magic extraction 2.8 s (79 emitters
reconnected, 79 Nx restored).  The chain faults (`divider_layout_faults`, `tests/divider_layout.rs`)
run on this layout.

### Post-layout stage 1 (27.5 GHz, ss_wcs_wcs_wcs_85_lo): STILL FAILS (fixed later: see "Issue 5" at the end)

`lobench signoff divider`, post-layout check (grid then 25/50/100/150 mV):

| layout | min amplitude sch / ext | at 150 mV ext: edges/16, lock, swing (sch 16, 1.000, 163 mV) | supply (stages 1+2) sch / ext |
|---|---|---|---|
| columns (before) | <=25 / >150 mV | 6, 0.72, 94 mV | 2.62 / 2.43 mA (earlier run) |
| rows, 3 rows, tracks 0.4 um apart | 25 / >150 mV | 7, 0.998, 71 mV | 2.03 / 1.87 mA |
| + emitter straps, 2x2-cut returns, 0.6 um | 25 / >150 mV | 8, 0.23, 88 mV | 2.03 / 1.95 mA |
| + 4 rows, mirrored slave/follower rows | 25 / >150 mV | 9, 0.06, 133 mV | 2.03 / 1.94 mA |
| + signal tracks 1.5 um, stubs 0.2 um (final) | 25 / >150 mV | 9-10, 0.04-0.14, 129 mV (-21 %) | 2.03 / 1.92 mA |

Extracted capacitance per net (final layout; sum of all Magic capacitors on the net, coupling
included, summed from the `C` lines of `build/divider/postlayout/ext/cml_s1_x.spice` after
`lobench signoff divider --short` (its post-layout check writes that file), node names cut at the first `.`):

| net | total | to gnd | largest couplings |
|---|---|---|---|
| s1_mp / s1_mn (master outputs) | 10.6 / 11.7 fF | 4.1 / 3.8 | mp-mn 1.8, mn-mel 2.1, mp-mel 1.5, set 1.2-1.7 |
| s1_sp / s1_sn (slave outputs) | 15.0 / 15.5 fF | 5.7 / 6.5 | sp-sn 2.2, sn-sel 2.1, sp-sel 1.5, met 1.3-1.4 |
| s1_met / s1_mel / s1_set / s1_sel (pair emitters) | 7.9 / 7.9 / 8.5 / 8.3 fF | 2.2-3.1 | to the latch outputs |
| s1_mtail / s1_stail | 6.0 / 6.2 fF | 2.0 | cp/cn 0.8 each |
| o1p / o1n (follower outputs, to the pins) | 9.5 / 10.9 fF | 6.2 / 7.4 | |
| (columns layout, before) s1_mp/mn/sp/sn | 27-34 fF | | |

The extracted stage no longer free-runs at 5 GHz output, but it does not lock to 27.5 GHz: it
oscillates at about 9-10 output edges per 32 input cycles, i.e. its self-oscillation has moved
below 27.5 GHz at the slow corner.  What limits it, measured by editing the decks (ngspice on
copies of the 150 mV decks, `build/exp/`, not part of any check):

- schematic + 10 fF to gnd on each of mp/mn/sp/sn: divides (16, lock 1.00, swing 129 mV);
  + 20 fF: does not (9 edges, lock 0.08);
- schematic + 30 fF on each follower output: divides but the swing falls to 72 mV (the 100 uA
  followers slew: 3.3 V/ns against 36 ps half periods); the first row layout had 32-39 fF there
  (ports run to the band's left end), now 9.5-10.9 fF;
- schematic with the reference at 94 uA (the extracted -6 % current): divides (149 mV);
- extracted netlist (4-row version, before the 1.5 um spacing) with every capacitor x0.5: divides,
  swing 96 mV (< the 100 mV the checker asks); x0.7: does not; every resistor x0.01: does not
  (supply current back to 2.03 mA); C x0.5 and R x0.01: divides, 109 mV.
- what-if, stage 1 tail 700 uA (load 357 ohm, same swing, re-drawn and re-extracted:
  the what-if test `divider_postlayout_tail`, removed in issue 15, git keeps it at commit 2450c4a): fails too
  (extracted swing 72 mV, schematic 147 mV).

How far off, the final extracted stage 1 at 150 mV elsewhere (`lobench study
divider-stage1-points`, 15 s at load ~15):

| corner | f GHz | divides (edges/16, lock, swing) |
|---|---|---|
| tt_typ_typ_typ_27_nom | 27.5 | yes (16, 1.000, 107 mV) |
| tt_typ_typ_typ_27_nom | 18.75 | yes (15, 1.000, 169 mV) |
| ff_bcs_bcs_bcs_m40_hi | 27.5 | yes (15, 1.000, 134 mV) |
| ss_wcs_wcs_wcs_85_lo | 18.75 | yes (15, 1.000, 143 mV) |
| ss_wcs_wcs_wcs_85_lo | 23 | yes (16, 1.000, 104 mV) |
| ss_wcs_wcs_wcs_85_lo | 25 | no: locked (16, 0.999) but swing 87 mV < 100 mV |
| ss_wcs_wcs_wcs_85_lo | 26 | no: free-runs (12, 0.09) |
| ss_wcs_wcs_wcs_85_lo | 27.5 | no: free-runs (9-10, 0.04-0.14) |

The extracted first stage covers the band at typ and ff and up to ~24 GHz at the slow corner (10-15 %
short of 27.5 GHz); at typ 27.5 GHz its swing (107 mV) is only just above the 100 mV the checker asks.
So the latch outputs must come down to ~5-7 fF of wiring (about half of the present 10-15 fF,
much of which is the per-terminal stubs and tracks coupling to the pair emitters and to the
complementary output) before this stage divides at 27.5 GHz at the slow corner; the present
row/channel scheme (one stub per terminal, one track per net) does not get there.  Next steps, not
done: a hand-shaped latch core (tracking and latching pairs sharing collector Metal1 directly,
loads on top of the collectors, cross-coupling on Metal2 inside the device rows) or a higher first-
stage current with Nx=2 pairs and a matching follower current (power).  The check stays in the long
sign-off (`divider::signoff(false)`), so `make` reports it; the short form (CI) does not run it.

### CML-to-CMOS interface (`cells/divider/interface_layout.rs`)

Drawn from the parsed `Interface::subckt()` (the simulated netlist): per phase the cap_cmim
(8 x 8 um), the rhigh (w 0.5 l 7.35 um; no generator in `layout::devices`, drawn as the kit PCell
dumped with KLayout: the rppd geometry plus nSD over the pSD region; the kit LVS tells rhigh from
rppd by nSD) and the self-biased inverter (nmos 2/0.13, pmos 4/0.13 ng 2, sources tied to their
taps) in one row; the three sg13g2_inv_2 in an abutted stdcell row (`counter_layout::row_layout`,
kit cells merged at verification).  Metal1 terminals: Via1, Metal2 pad, Via2, Metal3 stub to one
Metal4 track per net; the cap's bottom plate rises on Metal5; the top plate has a TopMetal1 tab with
TopVia1 onto a Metal5 pad (the input pin); nets shared with the stdcell row drop on Metal5 onto
its Metal3 pins, vdd/vss onto its rails (extended).
`lobench signoff divider` (the interface's own layout checks, long form): 66.6 x 17.9 um,
DRC clean (38 s), LVS Match (deep, kit stdcell CDL; 10 s).

### Assembled divider (`cells/divider/assembled.rs`)

Top cell `divider`: the chain at the bottom, the counter row and the interface side by side 24 um
above it; connections as Metal5 vertical + Metal4 jog + Metal5 vertical, each jog on its own y
(chain o4p/o4n to the interface inputs and the chain gnd to the counter vss in the gap; interface
out to counter cin and the interface's 1.2 V supplies to the counter rails, extended left, above
the row).  LVS reference: `chain_subckt` (stage subcircuits + `divider_cml`), `Interface::subckt()`
(`cml2cmos`), `counter_subckt()` (`div_counter`) and

    .subckt divider vdd vddl gnd cp cn ib1 ib2 ib3 ib4 vcm rst_n odd p1 .. p10 out
    Xcml vdd gnd cp cn ib1 ib2 ib3 ib4 o4p o4n vcm divider_cml
    Xif o4p o4n vddl gnd cin cml2cmos
    Xcnt cin rst_n odd p1 .. p10 out vddl gnd div_counter

(the 1.2 V vss and the CML gnd are one net: one substrate).  Our cells are flattened into the top
(no black box), the kit stdcells are ghost instances filled from the kit GDS before DRC/LVS; LVS in
deep mode with the kit stdcell CDL (flat mode named the port nets after the kit cells' internal
labels and failed on port names).
`lobench signoff divider` (the assembled divider's DRC and LVS):
**359.1 x 240.0 um = 0.0862 mm2 (bounding box)**, DRC clean (full deck, no density, 86 s at load
~26), LVS Match (16 s); extracted: 79 npn13G2, 2 cap_cmim, 2 rhigh, the rppd and the stdcell MOS.
Planted fault `assembled_open_cin` (the interface-to-counter route left out):
`lobench faults` (group "divider layout faults") -> LVS Mismatch
("Net cin is not matching any net"), 12 s; part of `divider::layout_faults` (lobench faults).

### Sign-off changes

`lobench signoff divider --short` (CI): the layout part is now the assembled cell's DRC + LVS
(which covers the chain, the interface and the counter row) instead of the chain's and the
counter's separate DRC + LVS + extraction; the sensitivity grid is 25 mV and the 150 mV requirement
(12 stage decks instead of 24; still typ and the two extreme ci corners at 18.75 and 27.5 GHz; the
minimum-amplitude curve is the long form's).  The long form runs the chain, counter, interface and
assembled layouts and the post-layout stage.

Measured (2026-12-16 10:05, machine at load 26-30 with the other helpers):
`LOBENCH_JOBS=2 /usr/bin/time -v target/release/lobench signoff divider --short` **PASS** in
**26 min 14 s wall, 34.2 CPU-min** (2029 s user + 23 s sys): sens 6/6 pass (all <=25 mV), chain 6/6
/16, counter M=9 / 14 at ss (384 s / 387 s per deck) and 9 at tt (140 s), assembled DRC clean 44.7 s,
LVS Match 11.3 s.  Before (same form, load 30-45): 55 min 38 s wall / 41 CPU-min, of which the two
layout sign-offs took ~140 s.  The three counter decks are ~15 of the 34 CPU-min.
At load ~15: assembled sign-off alone 44.5 s wall (`divider_assembled_signs_off`); counter row
DRC 32.5 s / LVS 6.6 s; chain DRC 30 s / LVS 10 s.

### Planted faults (all caught, `lobench faults` group "divider layout faults", 78 s at load ~11, LOBENCH_JOBS=2)

| fault | checker | result |
|---|---|---|
| via_opened_o1p (the Via4 join of o1p in stage 2; also `tests/divider_layout.rs`, 12.6 s, which also shows the good chain matching) | LVS | Mismatch |
| missized_load_r, short_nets cp/cn, open_net cp | LVS | Mismatch |
| cut_spacing Metal1 150 nm | DRC | M1.b 1 |
| counter_short_p1_p2, counter_open_cin | LVS (deep) | Mismatch |
| counter_cut_spacing_m2 | DRC | M2.b 1 |
| interface_rhigh_as_rppd (rhigh drawn without nSD) | LVS (deep) | Mismatch |
| assembled_open_cin (interface out not routed to counter cin) | LVS (deep) | Mismatch |

The chain fault runs now go in chunks of `LOBENCH_JOBS` (at most 3) KLayout runs.

## Issue 5 (2026-12-16, div-speed branch): extracted stage 1 at ss, bounded long form

### Stage 1 now divides at 27.5 GHz at ss on its extracted netlist

**What was wrong with the current lever.**  `CmlStage::sink` sets each tail by the emitter-
resistor ratio against the reference (`degen_mv / tail`), and `rppd()` floors a resistor at the
shortest legal body (0.5 um = 198 ohm).  At 100 mV degeneration any tail above ~505 uA asked for
less than 198 ohm and was silently clamped: the earlier what-ifs "tail 700 uA" (and my first ones
at 550-800 uA) ran at ~505 uA with a smaller load resistor, i.e. a smaller swing at the same
current; that is why they did not help.  A unit test now asserts every stage's tail resistor is
above the floor (`stage_tests::later_stages_keep_their_currents`).

**Change** (`cml.rs` default = stage 1; `Divider::stages()` keeps stages 2..4 at their power-cut
values 250/125/62.5 uA tails, 50/30/30 uA followers, 100 mV degeneration, asserted by the same test):

| stage 1 | before | now |
|---|---|---|
| tail per latch | 500 uA | 650 uA (real: degeneration 200 mV, tail resistor 308 ohm) |
| load | 500 ohm | 385 ohm (swing 250 mV) |
| followers per side | 100 uA | 150 uA |
| reference, replica | 100 uA, 2 x 50 uA | unchanged (their resistors double with the degeneration) |
| design stage current | 1.40 mA | 1.90 mA (+0.5 mA) |

Layout (`compact.rs`, still generated from the netlist): the output followers' transistors now stand
in the slave row (the slave outputs span two rows instead of three; their sinks keep the follower
row), and the row ordering weighs the spans of the four latch outputs as heavily as the strap
nets.  On their own these two moved little (latch-output wiring 10.6/11.7/15.0/15.5 fF ->
11.9/11.9/12.6/14.9 fF; output swing at ss 27.5 GHz 150 mV from 82 to ~91 mV at the same
currents); the current is the lever that worked.  A fixed symmetric latch order
(`rlp t2 l2 l1 t1 rln`) was also tried: no change in the node capacitances (the per-terminal
via stacks and stubs, not the track lengths, dominate), not kept.

Layout state with the change: CML chain 303.9 x 147.3 um (was 238.6 x 134.7: the slave rows are
longer), DRC clean, LVS Match (`chain_layout_signs_off`, 71 s); assembled divider 359.1 x 237.3 um
= 0.0852 mm2, DRC clean (118.5 s), LVS Match (23.6 s) (`lobench signoff divider`); the
via-opened fault is still caught (`cargo test --release --test divider_layout`, good Match / fault
Mismatch, 11.9 s).

**Measured** (`lobench study divider-stage1`,
stage 1 loaded by schematic stage 2, ideal sine around the replica; pass = divides by 2, lock > 0.9,
output swing > 100 mV; "min amplitude" = lowest grid point above which all divide, grid
12.5/25/35/50/70/100/150/200/300 mV differential peak at 27.5 GHz; "max f" = highest point of
18.75/23/27.5/29/30/31/32.5/34/36/38 GHz up to which all divide at 150 mV):

| view, corner | min amplitude at 27.5 GHz | swing at 150 mV, 27.5 GHz | max f at 150 mV | before (500 uA / 100 uA EF) |
|---|---|---|---|---|
| schematic tt 27 C nom | 25 mV | 229 mV | >= 38 GHz | <= 12.5 mV (section 3 grid) |
| schematic ss wcs 85 C lo | 12.5 mV | 204 mV | >= 38 GHz | <= 12.5 mV |
| schematic ff bcs -40 C hi | 25 mV | 227 mV | >= 38 GHz | 25 mV |
| extracted tt | 12.5 mV | 157 mV | 36 GHz | divided at 150 mV, swing 107 mV |
| **extracted ss** | **50 mV** | **122 mV** | **30 GHz** | **> 150 mV; divided up to 23 GHz (25 GHz: swing 87 mV)** |
| extracted ff | 12.5 mV | 177 mV | >= 38 GHz | divided at 150 mV, swing 134 mV |

Margin against the VCO: the requirement is 150 mV (assumed VCO swing 300 mV / margin 2) and the
VCO notes give 690-870 mV tank swing; the extracted stage at ss divides from 50 mV (3x below the
requirement, 14x below the smallest tank swing) and up to 30 GHz (9 % above the band) at 150 mV.
The thinnest figure is the output swing at ss 27.5 GHz: 122 mV against the checker's 100 mV.

Trade-offs measured on the way (extracted, ss, 27.5 GHz, 150 mV; `divider_postlayout_explore`
with LOBENCH_DIV_* variables): real tail 505 uA with EF 100/150/250 uA: free-runs / 82 mV / 104 mV
swing; 650 uA EF 100: 98 mV (fails); 650 EF 150: 123 mV, divides at 29 GHz and at 70 mV; 700 EF
150: 127 mV, 30 GHz, 50 mV (+65 uA more); 700 EF 250: 152 mV (+0.3 mA more).  The follower current
matters because the followers drive stage 2's clock pair through ~10 fF of wiring.

**Power.**  Design: stage 1 +0.5 mA at 2.5 V.  Measured on the whole /16 chain (chain decks of the
short sign-off, 150 mV, `lobench signoff divider --short` below): CML current 2.97 / 2.92 / 2.96 mA =
7.4 / 6.6 / 8.2 mW at typ / ss wcs 85 C lo / ff bcs -40 C hi (before: 2.574 mA = 6.44 mW typ, 7.05 mW
ff bcs -40 C hi, 7.30 mW ff bcs 85 C hi).  Change: +0.40 mA, +1.0 mW typ, +1.1 mW at ff -40 C hi.
Against the PLL total (28.5 mW worst, README) that is ~29.6 mW [calc: not re-run; the pll_power
bench takes the divider from `Divider::default()`, so `make` re-measures it], under 30 mW with
~0.4 mW left.  Not done: giving power back elsewhere (the replica's 2 x 50 uA could halve; the
700 uA / EF 250 point above would not fit).

**Short sign-off with the final values** (`LOBENCH_JOBS=2 LOBENCH_BUILD=build/shortrun /usr/bin/time -v
lobench signoff divider --short`, load ~7-10): PASS; sens (schematic, grid 25/150 mV) 27.5 GHz <= 25 mV
at all three corners, 18.75 GHz 150 mV at all three (25 mV no longer divides there: the faster stage
needs more drive at the band's bottom; before it was 25 mV); chain /16 at both band edges and all three
corners; counter M = 9 / 14 at ss, 9 at tt; assembled DRC clean / LVS Match; extracted stage 1 at
150 mV, 27.5 GHz, ss divides (11.0 s).

**Checks.**  `postlayout::check` is now in both forms: the short form (CI) runs the extracted stage 1
at 150 mV, 27.5 GHz, ss (one deck; the schematic point is a `divider_sens` short deck); the long form
the amplitude grid, schematic and extracted.  Planted fault: the same extracted netlist with every
capacitor doubled must fail (`lobench faults`, group "divider post-layout C x2" since issue 15:
10 output edges in 32 cycles, lock 0.02: caught, 9.8 s; 3.6 CPU-s alone).

### Counter long form bounded

The long form's counter decks at M = 747/750/1097/1100 simulated 0.9-1.9 us of transistor stdcells
each (measured here: 8-14 s per simulated ns at ss with the machine shared: hours per deck).  The
long form now checks the counter as follows (`counter::signoff(false)`):

1. **whole output periods, transistor level, full input rate** (1.71875 GHz): M = 9 and 14 at
   ss_typ_typ_typ_85_lo, M = 9 at tt and at ff_typ_typ_typ_m40_hi (as before minus the band ratios);
2. **carry windows, transistor level, ss, full input rate** (`CounterBench::window_deck`): the counter
   programmed for M = 747, 750, 1028, 1097, 1100 is reset, clocked for 12 half-rate (X) periods, the
   input stops, the ripple settles for 4 ns, and the deck reads the X edges seen out of reset and every
   ripple flop's Q: the logical count `Q xor P` must equal `P + edges`.  M = 1028 (P = 511) carries
   through all ten ripple bits on its first count; the band ends' programs carry into bits 4-6 within
   the window.  Planted fault (ripple flop u5 holding, D = Q): `lobench faults`, group
   "counter carry window: u5 holds" since issue 15 (95 CPU-s alone, both decks) -> good (5 edges, read 516,
   expected 516), fault (6, read 501, expected 517): caught;
3. **gate-level model of every ratio** (`cells/divider/logic.rs`): the same `counter_subckt()` text
   parsed and simulated with the kit cells' functions (from the kit Verilog; unit delays, input half
   period 20 units: a functional check, no timing) for all 354 ratios of both sweeps (M = 747..1100), three output
   periods each, must give exactly M.  Planted faults in its unit tests: odd pin low (no swallow) gives
   M-1; u9 clocked from xn7 changes or stops the ratio at M = 747 and 1100.

**Coverage change, plainly:** the band's ratios are no longer simulated over a whole output period at
transistor level in `make`.  What is no longer covered in `make`: the terminal-count decode, the
reload (clear of the ripple flops whose program bit is 0, i.e. the high bits 7-10 of the band
programs) and the swallow *with the band programs' bit pattern* at transistor level; these paths are
exercised at transistor level only with the small programs (M = 9, 14: low bits), and their logic for
every band program by the gate-level model.  What is new: every ratio of both sweeps (354) is checked
logically, instead of 4.  The old whole-period decks are `make divider-long`
(`counter::signoff_full_length`, `lobench study counter-full-length`; hours), not part of `make`.

### Cost of the long form (`lobench signoff divider`)

Measured on commit 26b7012 with the 12-period windows of b73d661 (stage 1: tail asked 550 uA, real
~505 uA, followers 250 uA; the deck count and sizes are the same as now):
`LOBENCH_JOBS=2 LOBENCH_BUILD=build/longrun /usr/bin/time -v lobench signoff divider` **PASS in
61 min 12 s wall, 57.4 CPU-min** (3361 s user + 85 s sys), machine shared (load ~15).  By phase:
divider_sens 210 + 66 + refinement decks and the 3 current decks + 6 chain decks ~31 min; counter
1388 s (9 decks, 225-404 s each, + the logic model 23.8 s); chain layout 56 s, counter layout 84 s,
interface layout 71 s, assembled 103 s; post-layout grid 94 s.  Before: did not finish (whole-period
decks at M = 747-1100, hours each).

Not measured at LOBENCH_JOBS=8: the helpers' rules allow two parallel heavy jobs per helper on this
shared machine.  Estimate for 8 free cores [calc from the per-deck times above]: sens ~8 s per deck
x ~300 decks / 8 ~ 5 min; counter 9 decks in two rounds <= 404 + 336 s ~ 12.5 min; layouts 5.2 min;
post-layout 1.6 min: ~25 min, under the 30 min asked but not by much; the counter's longest deck
(M = 14 at ss, 26 ns) sets the counter phase.

### Cost of the short form (CI, `lobench signoff divider --short`)

Same machine, same conditions (load 3-10), `LOBENCH_JOBS=2 /usr/bin/time -v lobench signoff divider --short`:

| build | wall | CPU | counter decks (ss 9, ss 14, tt 9) |
|---|---|---|---|
| baseline baa63cc (before this branch) | 13 min 11 s | 14.5 CPU-min (850 + 18 s) | 249 / 268 / 210 s |
| b73d661..a10aade (final stage 1, + the post-layout deck) | 12 min 49 s | 15.3 CPU-min (901 + 16 s) | 242 / 263 / 270 s |
| counter slack 12 -> 5 input cycles (counter decks alone, `counter_short`) | | counter 672 s CPU | 214 / 235 / 223 s |
| **final (counter slack 5)**: PASS | **11 min 33 s** | **14.2 CPU-min** (833 + 20 s) | 237 / 271 / 220 s |

The added post-layout check costs one extraction (~2 s) and one stage deck (11.0 s).  The counter
decks ran 12 input cycles past the last expected output edge; 5 are enough (M = 9: 3 edges for 2
periods, M = 14: 2 edges for 1 period, at ss and tt), which takes ~16 % off the three decks that
dominate the short form's CPU time.

## Power give-back (2026-12-16, div-power branch): -0.28 mA, -0.79 mW at ff_bcs_bcs_bcs_85_hi

Issue 6: the PLL total at ff_bcs_bcs_bcs_85_hi was 30.31 mW (limit 30) after stage 1 went to 650 uA /
150 uA followers.  Stage 1's tails and followers are left alone (they are what makes the extracted
stage divide at ss 27.5 GHz: EF 100 uA gave 98 mV swing there, section "Issue 5").  The current comes
from the stages that run slowly and from DC-only branches (`Divider::default()`, `cml.rs`):

| | before | now |
|---|---|---|
| stage 1 replica (DC level of the input only) | 2 x 50 uA | 2 x 25 uA (`CmlStage::rep_ua`) |
| stage 2 (<= 13.75 GHz) reference | 50 uA (stage 1's 100 x 0.5) | 30 uA (x 0.3); tail 250 / EF 50 unchanged |
| stage 3 (<= 6.9 GHz) tail / EF / ref | 125 / 30 / 25 uA | 75 / 20 / 10 uA |
| stage 4 (<= 3.4 GHz) tail / EF / ref | 62.5 / 30 / 15 uA | 40 / 20 / 10 uA |
| knobs | stage_scale 0.5, floor 60 uA | stage_scale 0.3, floor 40 uA (EF floor 20, ref floor 10) |
| design chain current | 2.985 mA | 2.715 mA (-0.27 mA) |

Measured, whole /16 chain, 20 GHz 300 mV (the `pll_power` cml_prescaler deck), old and new values side by side
(`lobench study divider-power`, 89 s wall with 2 jobs; it was an ignored test that asserted both divide, >= 0.25 mA
less at every corner and >= 0.7 mW at ff 85 C hi, with a planted fault `LOBENCH_DIV_POWER_FAULT=1` (new = old values) that failed it: saved 0.000 mA, 90.6 s;
the study prints the same lines, the env switch is gone):

| corner | before | after | saved | last-stage swing before / after |
|---|---|---|---|---|
| tt 27 C nom (2.5 V) | 2.971 mA, 7.43 mW | 2.693 mA, 6.73 mW | 0.278 mA, 0.69 mW | 242 / 224 mV |
| ff bcs 85 C hi (2.75 V) | 3.060 mA, 8.41 mW | 2.774 mA, 7.63 mW | 0.286 mA, **0.79 mW** | 221 / 219 mV |
| ff bcs -40 C hi (2.75 V) | 2.968 mA, 8.16 mW | 2.689 mA, 7.39 mW | 0.279 mA, 0.77 mW | 221 / 221 mV |

Short sign-off with the new values (`LOBENCH_JOBS=2 LOBENCH_BUILD=build/pw /usr/bin/time -v lobench signoff divider
--short`, load ~5-8): **PASS** in 9 min 29 s wall / 12.8 CPU-min.  Sens (stage 1 + 2) unchanged: 27.5 GHz <= 25 mV and
18.75 GHz 150 mV at all three ci corners; chain /16 at 18.75 and 27.5 GHz, 150 mV, at typ / ss wcs 85 lo / ff bcs -40 hi
(CML 2.69 / 2.64 / 2.69 mA = 6.7 / 5.9 / 7.4 mW, was 2.97 / 2.92 / 2.96 mA); counter M = 9 / 14 at ss, 9 at tt;
assembled divider DRC clean, LVS Match (bounding box 359.1 x 274.3 um, was 359.1 x 237.3: the longer bias/degeneration
resistors of the small currents make the stage 3/4 rows taller); extracted stage 1 at ss 27.5 GHz 150 mV divides
(16 edges, lock 1.000, swing 118 mV; was 122-123 mV: the replica's resistors changed in the stage's layout).

Margins not measured here: stage 3/4's own maximum frequency at ss (the chain at ss 27.5 GHz shows it runs at 6.9 /
3.4 GHz input; how far above is not searched); the chain + interface together (the interface still gets an ideal
square in its bench; the last stage's followers now 20 uA: ~2 V/ns into ~10 fF [calc]).

PLL total with the new divider (`lobench signoff pll`, its pll_power decks at the ci corners; then the ignored test `pll_power_ci_corners`,
581 s wall, LOBENCH_JOBS=2): typ 25.12 mW (cml_prescaler 6.73), **ff bcs 85 C hi 29.52 mW** (cml_prescaler 7.63; was
30.31 / 8.41), ff bcs -40 C hi 28.93 mW (7.39): PASS against the 30 mW limit, 0.48 mW left at the worst corner.

## Stability of the local loops (issue 13, branch loops-other)

`cells/divider/stability.rs`, part of `lobench signoff divider` (short and long); rows `loop_phase_margin`
(>= 45 deg), `loop_gain_margin` (>= 10 dB), `loop_ring_decay` (<= 0.1), figures saved as `divider`.

- **Loops.** `bias_s1..4`: each CML stage's reference npn `Xbref` (collector = base = `ibias`), broken at
  `ibias` with the collector on the driver side (`npn_collector` predicate for `loopgain::break_net_by`);
  its base, `Xbline` and the pin (the bench's ideal 100/30/10/10 uA reference, as every divider bench)
  stay on the load side.  `interface_a/b`: the self-biased inverters, broken at `ga`/`gb` with the
  feedback resistor's and the coupling MIM's ends on the driver side (`not_mos_gate`), the gates on
  the load side.  One deck per corner: the chain (`layout::chain_subckt`) drives the interface as in
  the assembled cell (stage 4's 20 uA emitter followers are the source the coupling MIMs see); the
  counter is left out (10 fF on `cin` moved interface_a by 0.01 deg; with its flip-flops the operating
  point ran into NaN); clock held at +-75 mV about `vcm`.
- **Operating point.** With a static clock every latch sits at its balanced point in ngspice's op; a
  `.nodeset` into a held state holds at 27/-40 C but is lost at 85 C (npn13G2 at >= 70 C needs gmin
  stepping, even a single diode-connected npn), so the AC runs at the symmetric point everywhere;
  where the held state could be set (tt, ff_bcs_bcs_bcs_m40_hi) no margin moved by more than 0.8 deg.
  The kick first tips every slave into a held state (100 uA x 50 ps out of `sn`, 3 ns before the first
  kick) and checks it held (`state_s<n>` >= 0.1 V): `.ic` on the slaves made the held op singular at two
  85 C corners.
- **Measured, 21 corners** (`divider_stability`: PM deg / GM dB; every GM is the bound -|T(10 GHz)|, the
  phase never reaches -180 deg in the sweep; swept by hand to 1 THz, |T| stays lower beyond 10 GHz):
  worst bias_s1 97.7 / 15.4, bias_s2 94.2 / 19.9, bias_s3 93.6 / 23.1, bias_s4 95.8 / 19.9,
  interface_a 76.9 (ff_bcs_wcs_bcs_m40_lo) / 20.1 (ff_bcs_bcs_wcs_85_hi), interface_b 66.9
  (ss_wcs_wcs_bcs_m40_hi) / 23.5.  T(0): bias loops 23-46 dB, interface 23.7-26.2 dB; crossovers
  0.14-1.2 GHz.  Interface side b is 7-13 deg lower than side a: its output inverter `Xib` drives nothing,
  so its gain (and the Miller capacitance it puts on `yb`) is higher.
- **Kick** (10 uA x 20 ps, 10 ps edges, 5 ns windows, 5 ps step): no loop rings at any of the 21 corners
  (decay 0: no swing back through the settled value above 1 % of the peak; interface undershoot <= 1.3 %).
  At a 50 ps step the planted interface fault rang at 1.25 GHz, a ring of the step (5 ps: 9.8 ns, the
  loop's own): the step matters.
- **Corners.** 64-corner survey (mos/hbt x res x cap x -40/85 C x lo/hi): every loop's lowest PM at -40 C;
  res wcs with cap bcs lowest for the interface; MOS and HBT paired (no loop holds both).  Set: the 5
  divider ci corners + 16 extremes ({ss_wcs, ff_bcs} x {res wcs cap bcs, res bcs cap wcs} x -40/85 C x
  lo/hi).  Short form: the ci corners and the 8 extremes at -40 C (13 AC decks) and the kick at typ;
  long form: all 21 AC and 21 kick decks.
- **Cost** (2 cores): short form 39.7 CPU-s (AC 13 decks ~32 s: 2.2 s per deck, 7-8 s at 85 C from the
  gmin stepping of each of its 13 operating points; kick 7.6 s); long form ~104 CPU-s AC + ~146 CPU-s kick.
  `lobench signoff divider --short` PASS, 219 s wall, 345 CPU-s in all.
- **Planted faults** (lib tests): interface side a with its feedback resistor split by a 12 um MIM to vss
  and a 15 um MIM on `ya`: PM 25.5 deg, GM 8.8 dB, kick decay 0.31-0.38 per cycle (period 9.8 ns): fails
  all three rows; stage 1's reference npn fed through 26 kohm with 20 um MIMs at its base and on `ibias`:
  PM 38.2 deg, fails; the untouched loops pass.
