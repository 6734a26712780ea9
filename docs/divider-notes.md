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

**Current per stage** (tail per latch / follower per side; bias via 100 uA reference per stage):

| stage | input | tail | follower | stage current (design) |
|---|---|---|---|---|
| 1 | 18.7-27.5 GHz | 500 uA | 250 uA | 1.8 mA (incl. 0.2 mA vcm replica, 0.1 mA ref) |
| 2 | ≤13.75 GHz | 250 uA | 125 uA | 0.85 mA |
| 3 | ≤6.9 GHz | 200 uA | 100 uA | 0.7 mA |
| 4 | ≤3.4 GHz | 200 uA | 100 uA | 0.7 mA |

Measured: stages 1+2 2.68/2.63/2.67 mA (typ / wcs 85 C lo / bcs -40 C hi); whole /16 chain see §4.

Tail 500 uA puts the first stage's self-oscillation at ~33 GHz input (typ; with 800 uA it was ~45 GHz
and 10 GHz needed a large swing), so the most sensitive region sits just above the band and the slow
HBT corner still covers 27.5 GHz.

## 3. Sensitivity (divider_sens)

Stage 1 loaded by stage 2; ideal differential sine around the stage's own `vcm` replica. Amplitude =
differential peak. Pass = 2·(output rising crossings) = input cycles (±2) over 32 cycles after 8,
crossings phase-locked to f/2 (mean phasor > 0.9; a free-running stage scores < 0.1), output swing
> 100 mV. Max step 1/40 of the input period.

CI corners (typ + HBT/res extremes; MOS plays no part): `tt_typ_typ_typ_27_nom`,
`tt_wcs_wcs_typ_85_lo`, `tt_bcs_bcs_typ_m40_hi` (used when spec/corners.toml has no `divider_sens`).

Short form (grid 12.5/25/50/100/150 mV), measured:

| corner | 18.75 GHz | 23 GHz | 27.5 GHz |
|---|---|---|---|
| typ | 25 | 17.7 (refined run) | ≤12.5 |
| wcs 85 C lo | 25 | ≤12.5 | ≤12.5 |
| bcs -40 C hi | 21 | 17.7 | 14.9 |

(mV differential peak; first run with one refinement round.) Requirement: ≤ 150 mV = assumed VCO swing
300 mV / margin 2 → margin ≥ 6× at every corner and band point.

## 4. Counter

See counter.rs header for the architecture and its reasons; results below.
