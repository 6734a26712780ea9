# VCO notes (cells/vco)

## Circuit (struct `Vco`, defaults in cells/vco/mod.rs)

- **Tank**: one-turn octagonal TopMetal2 spiral, w 10 um, outer 126 um: 0.238 nH (Mohan monomial), model
  Q 12 at 20 GHz (our model errs low on Q at high frequency, see docs/inductor-model.md). Centre tap to VDD.
- **Pair**: cross-coupled npn13G2, Nx = 2 per side, bases DC-coupled to the opposite collector (1.2 V).
- **Tail**: sg13_lv_nmos mirror 20 x 300 uA = 6 mA (unit w 10 um, l 0.5 um); the 300 uA reference is an
  input (ideal source in the bench; the PLL's bias in the top level).
- **Bank**: 4 binary bits; bit k = two cap_cmim (4.6 x 4.6 um, m = 2^k) with an sg13_lv_nmos switch
  (12 um x 2^k, l 0.13 um) between the bottom plates, two small pull-downs, and 20 um rppd keepers so the
  plates have a DC level when off. Band code 0 = all off = highest band.
- **Varactor (since branch vco-cross)**: one sg13_lv_nmos across the tank per side (w 23.46 um, ng 23,
  l 0.13 um): gate on one tank node, its source/drain node coupled to the *other* tank node through a
  14.5 x 14.5 um cap_cmim and held at vtune by a 0.5 x 10 um rppd feed (`VarKind::NmosCross`, the
  `Vco::cross_candidate()` of branch vco-kvco, now `Vco::default()`; see "KVCO ratio"). With it the bank
  switches are 9 um per LSB, the tail 22 x 300 uA, the buffer load spiral 145 um and the buffer coupling
  MIM 5.5 um. The width is 23.46 um, not the 23.5 um of the vco-kvco benches: 23.5 / 23 fingers is not on
  the 5 nm grid (the generator refuses it); 1.02 um fingers are, and the benches re-run on it (below).
  The earlier design, `Vco::direct_varactor()` (the rest of this bullet and most tables before "KVCO
  ratio"): thin-oxide sg13_lv_nmos per side (80 um, l 0.13 um), gate on the tank, source/drain on
  vtune (inversion-mode MOS varactor). **Why not sg13_hv_svaricap**: measured in ngspice at 20 GHz with its
  gates at the tank's 1.2 V its differential C moves only 39.9 -> 37.3 fF over well voltage 0-0.9 V
  (Nx = 10); with the gates at 0 V it moves 34.7 -> 25.3 fF over 0-0.9 V, which needs AC coupling and a
  bias network. The lv nmos moves 8.0 -> 4.7 fF per 10 um over vtune 0.3 -> 0.9 V (Q 50-80).
- **Tuning voltage**: 0.3-0.9 V, the charge pump's compliance range.
- **Buffer** (since the vco-buffer branch; see "Output power and current"): npn pair (Nx 4) AC-coupled
  from the tank (5 x 5 um MIM), bases at 0.97 VDD from an rppd divider through 2.1 kohm rppd feeds, tail
  8 mA from an nmos mirror (80 units of 20/1.0 um on the 100 uA reference), load = L-match: centre-tapped
  2-turn spiral (w 6, s 2, outer 140 um; model 1.22 nH and Q 17.6 at 23 GHz) from the collectors to VDD,
  and a series 8 x 8 um MIM (97 fF) from each collector to the output; a 10 kohm rppd from each output to
  ground gives the AC-coupled outputs their DC level. Drives 50 ohm differentially (the bench's ideal 50
  ohm resistor).
- Only kit devices, plus the spiral models (drawn layout devices; their ideal R/L/C is their model).

## Step convergence (the HBT frequency depends on the max time step)

Band 8, vtune 0.6 V, core without buffer, f from 15 cycles after 1.5 ns (typ):

| max step | f (GHz) | vs 0.2 ps |
|---|---|---|
| 0.2 ps | 21.2161 | 1 |
| 0.1 ps | 21.3036 | +0.41 % |
| 0.05 ps | 21.4016 | +0.87 % |
| 0.025 ps | 21.4983 | +1.33 % |

It does **not** converge: every halving adds about 0.45 %. Neither self-heating (`selft=0`: 21.187 ->
21.364 GHz at 0.2 -> 0.05 ps) nor Gear integration (21.148 -> 21.333) changes that, so it is in the
VBIC model as ngspice integrates it (the toolchain notes saw the same: 19.46 / 19.79 / 19.88 GHz at
0.5 / 0.05 / 0.02 ps). **Calibration used**: benches run at 0.2 ps and multiply every frequency by
`STEP_CAL` = f(0.025 ps)/f(0.2 ps) = 1.0133. Because the trend continues below 0.025 ps, the true
frequency is probably higher still (perhaps another 0.5-1 %); the band plan keeps >= 2 % margin at the
low end, where an upward error would hurt. The long form (`signoff(false)`) re-measures the ratio.
A 0.025 ps run costs about 8 x a 0.2 ps run, which the CI budget does not allow.

## Tuning (typ, 0.2 ps x 1.0133; see the final table in the signoff output)

Short form (`lobench signoff vco --short`), typ corner, 4 bands x vtune 0.3/0.6/0.9 V, frequencies
x 1.0133 step calibration:

| band | fmin GHz | fmax GHz | KVCO GHz/V (min..max) | KVCO ratio | tank amp V (diff pk) |
|---|---|---|---|---|---|
| 0 | 26.364 | 28.376 | 3.18..3.53 | 1.11 | 0.873 |
| 7 | 21.602 | 22.759 | 1.81..2.05 | 1.13 | 0.767 |
| 8 | 20.948 | 22.000 | 1.63..1.88 | 1.15 | 0.754 |
| 15 | 18.236 | 18.939 | 1.06..1.29 | 1.21 | 0.690 |

Overlap band 7/8 (the MSB step, the largest): 37.8 % of the smaller band's range. tuning_low 18.236 GHz
(limit <= 18.75, margin 2.7 %), tuning_high 28.376 GHz (limit >= 27.5, margin 3.2 %).
(Final design, buffer bias 0.96 VDD; run time 11 min wall / 20 min CPU on a heavily loaded 8-core machine
with 4 jobs; the same run took 108 s wall / 4.1 min CPU with 2 jobs when the machine was quiet.)
Overlap is (fmax(k+1) - fmin(k)) / min(range k, range k+1). The other 12 bands and their overlaps are
only run in the long form (`signoff(false)`, 16 bands x 5 points); **the long form has not been run in
this session**, so the overlaps of bands 0-6 and 9-15 are not measured yet. Per-band range shrinks
towards band 15 (0.70 GHz) while the LSB step does too; the MSB step (7/8) is the binary bank's largest.

## Output power and current

### Hand analysis (checked by simulation, numbers below)

- A fully switched pair's differential collector current is a +-I/2 square wave: fundamental amplitude
  (4/pi)(I/2) = (2/pi) I = 0.64 I. Into a resistance R: P = (0.64 I)^2 R / 2. 0 dBm into 50 ohm directly
  needs I = 9.9 mA; into 100 ohm 7.0 mA; into 150 ohm 5.7 mA (the brief's hint holds). The old buffer drove
  the 50 ohm directly and needed 14 mA for +1.2 dBm at typ, the square wave not being fully switched.
- Impedance step-up (L-match): series C from each collector to the load, shunt L (the load spiral) across
  the collectors. With X_s the differential series reactance, the load seen from the collectors is
  R_p = 50 (1 + Q^2), Q = X_s / 50, in parallel with C_s Q^2/(1+Q^2), which the spiral resonates. Chosen by
  sweep (below): 8 x 8 um MIMs (97 fF each, 48.6 fF differential: X_s = 149 ohm at 22 GHz, Q = 3.0,
  R_p = 490 ohm, C_p = 43.7 fF) and the 1.22 nH spiral (resonates 42.9 fF at 22 GHz; the devices' output
  capacitance moves the resonance down). Spiral loss in parallel: Q_L w L = 17.6 x 169 = 3.0 kohm.
- At that R_p a fully switched 7.5 mA pair would swing 0.64 x 7.5 mA x 420 ohm = 2 V differential. Measured
  (buffer-alone bench below): 2.04 V differential peak at ff / 22.5 GHz (the full swing), but at ss only
  1.25 V (22 GHz) and 0.78 V (28.3 GHz, collector minimum 0.50 V at VDD 1.08 V, Pout +0.43 dBm, i.e. an
  effective 280 ohm): at ss the pair is not fully switched by the 0.53-0.80 V tank drive through the 5 um
  coupling MIM, and at the band ends the match's R_p falls. This is why a smaller tail still gives the
  power: the step-up multiplies what current there is.
- Bandwidth: a Q = 3 L-match is about 35 % wide at -1 dB; the bench spans 17.5-28.7 GHz (48 %, the ss
  corner's bands), so the response is peaked in the middle (+2.6 dBm at 22 GHz at ss) and about 0 dBm at
  both ends. Damping the Q with a shunt rppd across the collectors (400/600 ohm) flattened it but lost 1.5-3 dB
  everywhere; a lower step-up lost more at the ends than it gained (sweep files not kept; see below).
- Headroom: the old tail sat in triode at ss because the bases were at 0.92-0.96 VDD and 14 mA needed
  Vbe 0.84 V plus 90 mV across 5.2 kohm feeds. Now: 8 mA (Vbe lower), feeds 2.1 kohm, a mirror with 20/1.0 um
  units (lower Vdsat than 8/0.5 um; L 1 um for output resistance: with 10/0.5 um units the ff current was
  8.5 mA for 7.5 mA nominal), and bases at 0.97 VDD: the emitter node's minimum is 0.19 V at ss (typ 0.30 V).
  A replica-biased rppd tail (bases at Vbe + I R of a diode replica) was tried first: its current moved
  4.9 / 6.8 / 8.7 mA over ss / tt / ff (rppd and Vbe spread), worse than the mirror's 6.6 / 7.7 / 9.0 mA.
- The collector's DC level is VDD (spiral centre tap), the base's about VDD - 0.04 V: at full swing the
  conducting device's base-collector junction is forward biased by up to 0.6 V (ss) to 0.8 V (ff) at the
  swing's extreme (soft saturation, part of the limiting; the notes' BVceo/BVcbo limits are not approached:
  the collector never rises above VDD + 1 V).

### Design sweep (buffer alone, ideal tank-like drive)

Dev bench: the buffer subcircuit driven at tp/tm by two ideal sines about VDD (the tank's amplitude as
measured in the full bench: ss 0.53 V at 17.5 GHz, 0.65 V at 22 GHz, 0.80 V at 28.3 GHz), 50 ohm load,
0.2 ps step, 1.5 ns (about 1 s per point). Pout at 17.5 / 22 / 28.3 GHz at ss, 80 units of 10/0.5 um:

| spiral outer (2 turns, w 6) | series MIM side | Pout dBm |
|---|---|---|
| 120 um | 9 / 10 / 11 um | -0.73 2.38 0.74 / 0.45 1.79 0.07 / 0.74 1.08 -0.42 |
| 130 um | 9 / 10 um | 0.63 2.26 0.04 / 1.31 1.40 -0.48 |
| 140 um | 8 / 9 um | 0.15 2.62 0.07 / 1.49 1.69 -0.44 |
| 150 um | 8 / 9 um | 1.09 2.00 -0.45 / 1.90 0.93 -0.78 |

The sweep above was run with a throw-away script (not committed) on the same circuit; the chosen point
(140 um / 8 um, mirror units 20/1.0 um, bases at 0.97 VDD) is re-measured by the committed bench
`bench::buffer_deck` (`lobench study vco-buffer`,
12 s on a quiet machine):

| corner | f GHz / tank drive V | Pout dBm | buffer Idd mA (with bias) | emitter min V | collector diff peak V |
|---|---|---|---|---|---|
| tt | 18.2 / 0.69, 22.0 / 0.76, 28.4 / 0.87 | 2.08, 4.61, 1.69 | 7.78, 7.65, 8.39 | 0.246-0.319 | 1.54, 1.66, 0.98 |
| ss_wcs_wcs_wcs_85_lo | 17.5 / 0.53, 22.0 / 0.65, 28.3 / 0.80 | 0.30, 2.81, 0.43 | 7.14, 7.09, 7.75 | 0.162-0.192 | 1.18, 1.25, 0.78 |
| ff_bcs_bcs_bcs_m40_hi | 18.3 / 0.81, 22.5 / 0.85, 27.5 / 0.90 | 2.06, 5.72, 3.50 | 8.52, 8.17, 9.04 | 0.340-0.419 | 1.73, 2.04, 1.37 |
Input: the coupling MIM is kept at 5 um (the tank's load, and so the band plan, unchanged); 7 um would add
about 1 dB but pulls the ff band top below 27.5 GHz (see the ss subsection below, variant E).

### Measured in the VCO bench (core + buffer, tuning decks)

Short-form bands (0, 7, 8, 15) x vtune 0.3/0.6/0.9 V at the five corners of the vco_tuning and vco_output
`ci` sets (the ignored test `vco_tuning_at_corners` at these five corners, removed in issue 15 (git keeps it at
commit 2450c4a); the vco_tuning ci corners of today are `lobench signoff vco [--short]`), 32 min wall on the
loaded machine; figures from the decks' logs, frequencies x 1.0133):

| corner | tuning low-high GHz | overlap 7/8 | KVCO ratio (worst band) | Pout min dBm (where) | Idd mA | P mW |
|---|---|---|---|---|---|---|
| tt_typ_typ_typ_27_nom | 18.150-28.415 | 38.3 % | 1.24 (15) | +1.65 (band 0, 28.4 GHz) | 13.88-14.67 | 17.6 |
| ss_wcs_wcs_wcs_85_lo | 17.724-28.626 | 23.9 % | 1.97 (15) | +0.20 (band 0, 28.6 GHz); band 15 +0.21 | 12.91-13.72 | 14.8 |
| ff_bcs_bcs_bcs_m40_hi | 18.561-27.829 | 38.9 % | 1.74 (15) | +2.21 (band 15, 18.6 GHz) | 14.74-15.61 | 20.6 |
| ss_wcs_typ_wcs_85_lo | 17.724-28.625 | 24.0 % | 1.97 (15) | +0.23 | 12.95-13.76 | 14.9 |
| ff_bcs_typ_bcs_m40_hi | 18.561-27.826 | 38.6 % | 1.74 (15) | +2.21 | 14.72-15.59 | 20.6 |

(P = the largest Idd x the corner's VDD.) Every figure passes its spec row at every corner: Pout >= 0 dBm
(the ss margin is thin: 0.2 dB at both band ends), KVCO ratio <= 2 (ss 1.97, thin; the core is unchanged,
the old buffer gave 2.01 there), overlap >= 10 %, tuning low <= 18.75 and high >= 27.5 GHz (ff top 27.83 GHz,
was 27.86). Against the old buffer: typ supply 14.7 mA / 17.6 mW (was 19.4 mA / 23.3 mW), ff 20.6 mW (was
27.95 mW), typ Pout min +1.65 dBm (was +1.18), ss Pout min +0.20 dBm (was -3.1 / -4.7).
PLL budget at ff with the other blocks' measured worst figures (docs/pll-notes.md: CML 7.3, counter 0.4,
PFD + pump 0.7 mW): 20.6 + 8.4 = 29.0 mW <= 30 mW (not re-measured by pll_power on this branch).
The ss_wcs_typ_wcs_85_lo decks printed every figure but their logs carried "singular matrix" before
ngspice's gmin stepping (the parser then rejects the deck): the buffer now gets a `.nodeset` of its bias
nodes (`bench::buffer_nodeset`); re-run with it, tt band 8 and ss_wcs_typ band 15 gave the same figures
to the printed digits (f 20.775/21.251/21.816 GHz, Pout 4.495/4.753/4.828 dBm; f 17.724/18.103/18.296 GHz,
Pout 0.226/0.407/0.689 dBm), in 20 s each on the then quiet machine. The divider's rppd lengths were
then put on the 10 nm grid for the layout (l 1.3846 -> 1.38 um: 1.2 ohm of 12 kohm, vbb moves 0.1 mV).

## Phase noise

Method (cells/vco/pnoise.rs): (1) static case = same devices and bias with the pair's bases on a DC
source (no loop gain); `.noise` with a 1 A AC source across the tank gives the tank-equivalent noise
current i_n at f0 (tank losses + pair shot noise + tail). Both pair devices carry half the tail here, as
at the zero crossing of the oscillation, so this over-states the pair's noise averaged over a cycle
(conservative). (2) A white current source across the tank, rms NA = i_n / sqrt(2 NT) (Gaussian samples
every NT = 2 ps, linearly interpolated: what `trnoise(NA NT 0 0)` draws; one-sided density 2 NA^2 NT).
(3) Check: the static case in transient with only that source gives rms v(tp,tm) (6 ns), compared with
the `.noise` integral over 1-100 GHz; the bench fails outside 0.5-2x. (4) The oscillator with the source
boosted 4000x in power (so the phase walk stands above the simulator's timing noise; the 1/f^2 phase
noise is linear in the noise power, the result is divided by 4000) runs 8 ns; from the rising zero
crossings t_k after 1 ns (about 150), s^2(m) = var(t_{k+m} - t_k) = a + c m T, and L(df) = f0^2 c / df^2
(Demir 2000; Hajimiri & Lee 1998), reported at 1 MHz. Typ corner only (the transient is the slow part).

**Seeding.** ngspice 45's `trnoise` cannot be seeded: on a 1 mA trnoise into 1 kohm || 1 pF (200 ps,
rms printed) two runs of the same deck differed with `setseed 7` + `reset` in the control block (0.00301
/ 0.00372 V), with `.option seed=7` (0.00584 / 0.00951), with `set rndseed=7` in .spiceinit, with
`setseed 7` before `source`-ing the circuit, and two `setseed 7; reset; tran` in one run gave 0.00482
and 0.00299 V, the next run of the same deck 0.00586 and 0.00672 V. So the samples now come from our own seeded generator
(`noise_samples`: splitmix64 + Box-Muller) through an XSPICE `filesource` current source (a bench
stimulus; an inline PWL of 24000 samples cost 9 s CPU on a bare RC against 0.3 s). The deck text and
sample file are a function of the seed only (unit test `seeded_noise_repeats_and_has_its_rms`), and a
re-run of the same decks printed identical figures (see "Repeatability" below).

**Estimator.** The old fit (through the origin, lags up to n/4) of ~100-220 crossings is what scattered
(boost-ratio 8.4x / 4.43x / 0.64x). Measured on 400 synthetic random walks of 150 crossings
(`estimator_scatter`), with white crossing error of w x the period-jitter variance added:

| fit | w = 0 | w = 1 | w = 5 | bias |
|---|---|---|---|---|
| lags 1-2, intercept | 20 % | 37 % | 124 % | -3 % |
| lags 1-4, intercept (used) | 22 % | 26 % | 50 % | -5 % |
| lags 1-16, intercept | 37 % | 37 % | 39 % | -22 % |

The intercept takes the white (non-accumulating) crossing error, e.g. the simulator's interpolation of
the zero crossing; the quadratic detrend's bias (-5 %) is divided out. L is the mean over 3 fixed seeds
(1, 2, 3), so the standard error is about 27 % / sqrt(3) = 16 % of c (about +-0.7 dB at 1 sigma,
+1.3/-1.6 dB at 95 %); the bench prints both the seed-to-seed standard error and this synthetic value
and uses the larger. **Boost check**: seed 1 is also run at 1000x with the same samples scaled (common
random numbers), so the ratio c(4000x)/c(1000x) is not diluted by sampling scatter: it must be 3-5
(ideal 4), else the result is the simulator's floor or non-linear.

Measured with this bench (typ, band 8, vtune 0.6 V, f0 21.437 GHz; `lobench signoff vco --short`,
its phase-noise bench at typ):

- `.noise` static case: tank-equivalent noise current 30.60 pA/rtHz -> rms 15.30 uA at NT 2 ps.
- Sizing check: rms v(tp,tm) 0.478 mV from the `.noise` integral (1-100 GHz) vs **0.479 mV** from the
  6 ns transient with the seeded source (+0.1 %); the same deck re-run gave 0.478535 mV again, to the
  last printed digit (with trnoise this figure had scattered 0.421-0.470 mV run to run).
- Oscillator, 8 ns, 142 crossings after 1 ns per run (each run about 8 CPU-minutes; 27-29 min wall on
  the loaded machine). Boost 4000x: seed 1 -97.55, seed 2 -95.96, seed 3 -94.45 dBc/Hz. Mean of c over
  the 3 seeds: **L(1 MHz) = -95.6 dBc/Hz**, seed-to-seed std of c 35 % (larger than the 28 % the
  synthetic random walk predicts for 142 crossings: the real phase increments are correlated over a few
  cycles), standard error 20 % -> **95 % interval -97.8 to -94.1 dBc/Hz**: passes -90 dBc/Hz by more than
  4 dB at the interval's upper end. (The bench's own run printed the same per-run figures and then failed on the boost check below;
  the mean/interval line is `estimate()` applied to the 4 logs by the dev test `estimate_from_logs`.)
- **Boost check: 2.98x for 4x the noise power (seed 1, same samples at 1000x): just outside the 3-5
  window, so the bench as committed FAILS its own check.** Read as c = floor + k x boost, the floor is
  about 11 % of c at 4000x (makes the reported L about 0.5 dB pessimistic), so the 1000x run is too close to
  the simulator's floor for a 3-5 window. Not fixed: the options are a larger boost pair (e.g. 4000x/16000x,
  after checking linearity) or a 0x run that measures the floor directly; the window was not widened.
- **Repeatability**: seed 2 at 4000x was run twice (the bench's deck, and a hand copy of the deck with
  the seed-2 sample file written by the dev test `write_noise_file`): all 142 crossing times were
  identical to the printed 6 digits (`diff` of the `LOBENCH tc_` lines empty) and so was c (2.204e-15 s);
  the static sizing deck re-ran to the same 0.478535 mV.
- The last figure from the old unseeded bench was -98.4 dBc/Hz (run-to-run scatter about 2 dB, the
  boost check failing on one run in three). For scale only, with it: FoM = L - 20 log10(f0/df) +
  10 log10(P/1 mW) with P = 23.3 mW (core + buffer): -98.4 - 86.6 + 13.7 = -171.4 dBc/Hz; FoMT with TR
  43.5 %: -184.1 dBc/Hz. Published K-band VCOs: 19.64 GHz 65 nm CMOS, -113.2 dBc/Hz at 1 MHz, 4.18 mW,
  FoM -186.8 dBc/Hz (RFIC paper 1399); 24.37 GHz 90 nm CMOS, -97.2 dBc/Hz, 6.5 % tuning range
  (Micromachines 16(6) 682, 2025).
- Caveats (unchanged): one corner; the static-case sizing puts both pair devices at half the tail all
  cycle; flicker noise is not modelled; the tank spiral's Q comes from our model, which errs low.

## Corners

With the L-match buffer (vco-buffer branch) every short-form figure passes at every ci corner: see
"Output power and current", "Measured in the VCO bench". The table below is the **old** buffer's
(bias 0.92 VDD, 4 um mirror units, 14 mA into the 50 ohm directly), kept for the comparison; run then with
the ignored test `vco_tuning_at_corners` (removed in issue 15; git keeps it at commit 2450c4a).

| corner | tuning low-high GHz | overlap 7/8 | KVCO ratio | Pout min dBm | Idd mA |
|---|---|---|---|---|---|
| tt_typ_typ_typ_27_nom | 18.240-28.415 | 37.8 % | 1.21 | +0.51 | 18.4 |
| ss_wcs_wcs_wcs_85_lo | 17.824-28.715 | 23.4 % | 2.01 (band 15) | -4.71 | 12.4-13.4 |
| ff_bcs_bcs_bcs_m40_hi | 18.641-27.862 | 38.7 % | 1.77 | +2.71 | 20.4-20.8 |

The short form (`lobench signoff vco --short`) now runs the `ci` sets of spec/corners.toml: the union of
vco_tuning's and vco_output's (they differ in the resistor library only), each figure taken at its own
bench's set. Before, it ran typ only, so the ss failure was not in it.

### ss_wcs_wcs_wcs_85_lo with the old buffer: cause of the output-power failure, and what was tried (fixed since by the L-match buffer)

Current design (buffer bias 0.96 VDD, 8 um mirror units), band 15, vtune 0.3 V, at ss/wcs/85 C/1.08 V:
Pout **-3.14 dBm**, tank amplitude 0.51 V, Idd 13.9 mA. The DC point (`op` of the same bench) shows why:
the buffer's emitters sit at **0.082 V**: vbb 1.014 V, 90 mV lost across the 5.2 kohm base feeds
(wcs beta), and Vbe about 0.84 V (wcs, 1.75 mA per emitter); the nmos tail is in triode and carries
about 6.5 of its 14 mA. Variants measured by editing the deck of that point (all at ss, band 15; f raw,
x1.0133 for the calibrated value):

| variant | Pout dBm (vt 0.3/0.6/0.9) | f GHz raw (0.3/0.6/0.9) | KVCO ratio | Idd mA |
|---|---|---|---|---|
| current design | -3.14 / - / - | 17.581 / - / - | (2.01 earlier) | 13.9 |
| A: vbb 0.99 VDD, feeds 1.6 kohm, mirror units 16/0.25 um | -1.43 / -1.60 / - | 17.566 / 17.957 / - | - | 16.9 |
| B: A + core tail 24 x, buffer 130 x | -1.02 / - / - | 17.376 | - | 17.6 |
| C: A + coupling MIM 7 um | +0.02 / - / - | 17.462 | - | 17.3 |
| D: vbb 0.99, feeds 1 kohm, units 32/0.25 um, core 24 x, buffer 130 x, MIM 6.5 um | +0.41 / +0.25 / +0.39 | 17.294 / 17.660 / 17.850 | 1.92 | 18.6 |
| E: as D with vbb 0.985, buffer 120 x, MIM 7.5 um | +0.41 / - / - | 17.257 | - | 18.0 |
| F: as E with units 64/0.5 um | +0.84 / +0.69 / +0.82 | 17.253 / 17.619 / 17.801 | 2.00 | 18.8 |

So headroom (bias, feeds, a low-Vdsat mirror) plus more drive (coupling MIM, core current) brings the
ss output power above 0 dBm, and 24 x core current brings the ss KVCO ratio to 1.92 (D). But each
variant that passes at ss costs power and band top:
- typ supply current: D 21.8 mA (band 8, vtune 0.6, Pout +2.67 dBm), F 22.1 mA (band 15, vtune 0.3,
  Pout +2.90 dBm), against 19.4 mA now: +2.9 mW, which the PLL budget (31.2 mW against 30 mW) cannot take;
- band top: E at ff_bcs_typ_bcs_m40_hi, band 0, vtune 0.9: 26.19 GHz raw = **26.54 GHz calibrated,
  below the 27.5 GHz limit** (the larger core swing and coupling MIM pull the tank down; the current
  design gave 27.86 GHz at ff_bcs_bcs_bcs_m40_hi; the same-run baseline at ff was stopped for time).
None of these was committed: the design in cells/vco/mod.rs is unchanged, and the VCO stays out of
cells/SIGNOFF. A fix needs a structural change that this session did not reach, e.g. a buffer whose tail
does not sit under the base bias (resistor/inductor-fed emitters or an AC-coupled, lower-biased pair with
the load spiral taking the headroom), and a re-centred bank (fixed MIM down / top band up) to buy back
the ff band top before adding drive.

## Behavioural model (Verilog-A)

`cells/vco/va.rs`: per band f(vt) = f0 + k1 (vt - 0.6) + k2 (vt - 0.6)^2, amplitude = the band's mean
tank amplitude; the phase is `idt(f)` on an internal node (`tran ... uic`). The band code is read from
the bit voltages. Fitted on the transistor curves of the same run; bands not simulated take the nearest
fitted band (the short form fits 4 bands only; the lock bench needs the long form's 16).
The check compares model and transistor at the curves' points (3 per band). In the short form those are
the fit points, so it checks the model's implementation (code decoding, idt, clamping), not its
interpolation. Output: build/vco_va/vco_beh.va (compile with `openvaf vco_beh.va`, `pre_osdi vco_beh.osdi`).

Short form: worst frequency error 0.00 % and amplitude error 0.8 % over 4 bands x 3 points (limits 1 % and
5 %); since those are the fit points this shows the model file, its code decoding and the idt phase work.

## Layout (cells/vco/layout.rs, cells/vco/signoff_layout.rs, cells/vco/guard_ring.py)

Generated with gds21 from `Vco::core_subckt()` (the netlist the benches simulate): every kit-device
instance is drawn by `src/layout/devices` (an `m=K` instance as K devices; the CDL expands `m` the same
way). Drawn: the cross-coupled npn13G2 pair (Nx=2), the tail mirror (1 + 20 sg13_lv_nmos 10/0.5), the 4-bit
bank (30 cap_cmim 4.6 x 4.6 um units, 4 sg13_lv switches, 8 pull-downs, 8 rppd 0.5/20 with ties), the two
80-finger varactors, the spiral, and a closed ptap guard ring (1.5 um Activ/pSD, contacts, Metal1) tied
to vss around everything but the spiral. The buffer is not drawn.

RF floor plan (since branch vco-core; the earlier one-device-per-row plan ran the tank nets on 0.9 mm
Metal3 trunks and lost 36-39 % of the top band). Mirror-symmetric about the spiral's axis; every
coordinate is computed from the drawn devices' sizes (no hand coordinates):

- The spiral's TopMetal1 leads drop into two TopMetal1 *bars* (tp left, tm right, 4 um high) running out
  from the axis. The pair sits under the bars by the axis: collectors go straight up (minimal stacks) into
  TopMetal1 tabs hanging from the bars, the bases cross to the other side's tab on Metal4 (q1 -> tm) and
  Metal5 (q2 -> tp), q1 6 um lower than q2 so the two crossings meet no pad. The varactors sit outboard of
  the pair, their gate bars stacked straight up into the bars.
- The tail mirror row lies between the bars and the spiral (the leads pass over it); the emitters reach it
  on a Metal3 trunk on the axis.
- Bank: one slice per bit below the pair/varactor row. The switch is centred on the axis; per side the
  bit's MIM units (4 per row) sit under one TopMetal1 plate whose outer edge lies on that side's TopMetal1
  *spine* (4 um wide, hanging from the bar); one Metal5 bottom plate (the bank node a_k / c_k) reaches in
  over the node's Metal3 trunk beside the switch; the pull-down and the rppd (two columns, even bits inner)
  sit between that trunk and the units, so the bank-node lines are a few um long.
- Bank switches (branch vco-post): drawn by `devices::nmos_split_contacts` (the same Activ/GatPoly as
  `nmos`, so LVS and the model see the same device): each drain column (a_k) is contacted and covered by
  Metal1 only over the top 60 % of the finger (21 of 35 contacts on a 12 um finger), each source column
  (c_k) over the bottom 60 %, and each net's Metal2 bar sits inside its own part (drain bar at 70 %, source
  bar at 30 % of the finger height, so the bars cross no Metal1 of the other net). The interdigitated 12 um
  strips at the 0.35 um minimum spacing (Magic's Metal1 sidewall 28.7 aF/um / (s - 0.057 um), about 98
  aF/um there) now face each other over about 2.4 um instead of 12. Cost, NOT in any simulation (PSP sees
  no contact positions, Magic extracts no diffusion R): current runs along the uncontacted 4.9 um of each
  diffusion column; for a column of width 0.38 um and a silicided Activ sheet resistance Rsh (not in the
  kit files read here; 5-10 ohm/sq assumed) that is about Rsh/0.38 * u^3 / (3 W^2) = 3.5-7 ohm per side of
  a finger, i.e. 7-14 ohm added to the 49.5 ohm Ron of a 12 um finger (ngspice op, typ, Vgs 1.2 V,
  Vds 10 mV): +14-28 % Ron in the on state (bank Q). `layout::SW_CONTACT_FRAC` sets the split (1.0 =
  the plain device).
- Bank-node Metal5 (since vco-post): the bottom plate covers only the bit's MIM units (+0.6 um); a 3 um
  strap (`STRAP_H`) joins it to the node's Metal3 trunk (it used to be one plate reaching over the
  pull-down / rppd columns to the trunk).
- vtune, b_k, iref, vss leave on Metal2 lines to Metal3 trunks in two outer channels (never on the tank
  metals); nets with trunks on both sides are joined on Metal4 below the bank; pins at the bottom (Metal3).
- A router extends each device's Metal2 stubs to the nearest trunk of its net and checks every routed
  shape against every other net's (spacing + 20 nm) before anything is written; same-net shapes closer
  than the spacing are merged (no notches).
- Buffer port: the `tp` / `tm` pins are TopMetal1, 2 x 4 um at the outer ends of the bars (centres
  x = -/+ 54.6 um, y = -2 um; the bars end at -/+ 55.6 um, 9.5 um inside the ring's inner edge). The
  buffer's coupling MIMs attach there through a TopMetal1 lead out over the ring's side (drawn with the
  buffer; the ring is Activ/Metal1 only, so the lead crosses it freely). Nothing else sits on that edge
  at the bars' height except the channel trunks (Metal3).
- **Cross varactor (branch vco-cross)**: drawn from the struct when `var_w` is 0 and `var_groups` is one
  `NmosCross` group (the generator refuses every other group mix: unit test
  `layout_refuses_groups_it_does_not_draw`). Per side, outboard of the pair under the bar: the device
  (gate bar stacked straight up into the bar as before), then the coupling MIM whose TopMetal1 top plate
  runs straight up 3 um into the same side's bar (left: `Xcx1m tp x1m`, right: `Xcx1p tm x1p`; the netlist
  now writes the tank node first, i.e. on the top plate; the kit model is 55 mohm + C, so the order does
  not change the simulation), its Metal5 bottom plate strapped to a Metal3 trunk just outboard, and the
  feed rppd beyond that trunk (its x head on the trunk, vtune head to the vtune channel). Each device's
  S/D node (Metal2 bar -> Metal3 trunk at the device's centre) crosses the axis on Metal4 under the
  row to the other side's MIM trunk: x1p at y = -24.7 um (x -20.0 .. +44.8 um), x1m 2.5 um lower
  (x -44.8 .. +20.0 um), about 65 um each; the tank nodes themselves do not cross. MIMs at x = +-28.1 ..
  +-42.6 um (mirror-symmetric), devices at +-(12..28) um. Not symmetric: the rppd bodies (x -49.3 and
  +46.5 um), because the rppd generator puts its substrate tap on its right side on both halves (feed,
  not on the tank). Core 158 x 298 um = 0.0472 mm2 (guard ring 154.1 x 135.3 um).
  `lobench signoff vco_layout`: DRC clean (full deck, no density, 63.5 s), LVS deep Match (16.8 s; the CDL
  has Mv1p/Mv1m w=23.46u ng=23, Ccx1p/Ccx1m 14.5 um, Rrx1p/Rrx1m 0.5/10 um), 55 single fingers merged
  back (varactors 2 x 23, switches), npn fixes applied on both pair devices, C extraction 158 parasitic C,
  RC extraction of tp/tm 206 resistors, guard-ring script clean; 77.6 s wall, 58 s user CPU (load 7-11).
  Extracted tank: tp total 48.6 fF (vss 28.1, tm 3.1). Faults (`lobench faults`, group "vco layout faults", 80.7 s): control LVS Match; tail short LVS Mismatch; bank
  spacing DRC TM1.b 1; ring deleted GR.1: all caught.
- Size (direct varactor, before vco-cross): 165 x 299 um bounding box = 0.0494 mm2 (spiral included); guard ring 165.1 x 136.2 um
  (was 149 x 1045 um, ring 149.5 x 883.4 um).
- Spiral: one octagonal turn on TopMetal2 (outer 126, width 10, gap 3 um = the `Spiral` fields); its ends
  go down through TopVia2 to TopMetal1 leads (ports LA/LB -> tp/tm); the centre tap leaves the top of the
  turn on TopMetal2 and comes down beside it to the same bottom edge (LC -> vdd). The kit's recognition
  layers are drawn (IND 27/0, pins 27/2, texts LA/LB/LC 27/25, TEXT "inductor3"), and the kit LVS extracts
  `inductor3 w=10u s=3u d=124u nr_r=1`. The CDL's `d` is derived as the kit's extractor measures it
  (custom_extractor.lvs `calc_ind_params`): the length of the marker-extent edges that touch no port,
  minus 2(n-1)s + 2nw. With LC on the top edge the extractor gives d = 0 (edges sharing a corner with a
  port edge are dropped too), and a pin touching the side of the extent does the same; hence all three
  ports on the bottom edge and the LC pin kept 1 um off the lead's outer side. d = outer + 8 um + w - 2w.
- The spiral is a child cell (`vco_spiral`) and LVS runs in deep mode (flat, the IND texts also name the
  nets and the ports come out as `LA,tp` and mismatch).
- The rppd's two heads are interchangeable for LVS and Magic: the bank node is drawn on the top head.
- Sign-off (`lobench signoff vco_layout`, and
  inside `lobench signoff vco`, short form included), shared machine (load 25-32 on 8 cores):
  DRC full deck, no density: clean, 25-49 s; LVS deep: Match, 8-16 s; Magic C extraction 1.4-4 s (135
  parasitic C); Magic RC extraction of tp/tm 4.2 s (204 resistors); guard-ring script clean, 3-5 s;
  32-53 s wall, 36-45 s user CPU in all (DRC, LVS, extraction in parallel). This is the CI form
  (`vco_layout` in cells/SIGNOFF); the post-layout band check below is in the long form only. vco-post: the
  same stages plus the finger merge and a printed tank-parasitic line (both milliseconds); `lobench signoff
  vco_layout` took 73 s wall before the vco-post changes and 80-92 s after, on the same machine at load 10-14
  (DRC 60-78 s of it in both cases: the difference is load, not work). `lobench signoff pll_layout`: DRC clean
  (241.5 s), LVS deep Match; `--short` LVS Match, 43 s.
- Magic `extresist` restricted to the tank nets (`extract_with(.., &["tp", "tm"])`: `extresist include tp`,
  `extresist include tm`, `extresist all`) now finishes in about 5 s (on the 0.9 mm plan it had not
  finished in 10 min): 204 resistors on tp/tm, 0.007-7.5 ohm each. Magic reports "Missing terminal/gate
  connection" for the two pair devices and leaves their tp/tm terminals on the port node (the pin at the
  bar's outer end, about 12.5 squares of 4 um TopMetal1 = 0.2 ohm from the pair); every other device gets
  its own node. The post-layout decks use this RC netlist when it exists (else the C-only one); series R
  is NOT extracted on vtune, tail, the bank nodes or vss.
- Magic C extraction (`extract_c`: devices + every parasitic C, cthresh 0) with the npn fixes checked and
  applied (le/we swapped back on both pair devices, both dangling emitters joined to `tail`, Nx=2 restored;
  the run fails unless exactly the two pair devices show and lose each defect). Magic gets a copy without
  the spiral (it has no inductor device; with it tp, tm and vdd come out shorted). Magic leaves each rppd
  body as a node with capacitors only (`**FLOATING`); ngspice then stops on a singular matrix, so the
  post-layout decks give each such node a 1 Gohm leak to vss (8 nodes; bench side only).
- Finger merge (since vco-post; `signoff_layout::merge_fingers`, part of `fix_extracted`): Magic writes
  every gate finger of a multi-finger MOS as its own `ng=1` device. The kit model is not invariant under
  that split: sg13_lv_nmos has `cfrw = 2e-16 / ng` (sg13g2_moslv_parm.lib), so the outer fringe is per
  device, not per finger. Measured (ngspice AC at 20 GHz, gate 1.2 V DC, typ) on the varactor: Cgg 124.6 /
  73.2 fF at vtune 0.3 / 0.9 V as `w=80u ng=80` (the schematic, and the device the kit PCell draws), but
  155.9 / 104.5 fF as 80 devices `w=1u` (Magic's netlist) and 155.7 / 103.3 fF as one `w=80u ng=1`:
  31 fF per side that no wire causes. Swapping only the varactor lines of the schematic deck for Magic's 80
  lines moved band 0 (0.6 V) from 26.949 to 25.587 GHz raw (-5.1 %); the bank's (switches ng = 2/4/8)
  -2.7 %; the pair 0.0 %. The merge puts the fingers back as the schematic describes them: per schematic
  instance with ng > 1 (varactors, switches), the extracted devices with its terminals (d/s either way;
  on the RC netlist the base net before Magic's `.tN` node suffix), l and finger width are merged per
  distinct terminal-node set into one `w = n wf, ng = n` device without ad/as/pd/ps (the kit computes them
  from ng as for the schematic; for the switches Magic's areas summed to the kit's anyway, e.g. ad 18.24
  pm2 for bit 3). It fails unless each instance's merged finger count equals its ng (unit test
  `merge_fingers_restores_ng_and_refuses_a_wrong_count`, which also plants a missing finger), and the sign-off
  fails if nothing was merged. 169 devices merged on the C netlist. On the RC netlist each varactor lands
  on 2-3 tp/tm nodes (40+39+1 and 59+20+1 fingers), so it stays 3 devices per side: two extra `cfrw`
  units, about 0.8 fF. Which description is physically right (the kit's per-device fringe or 80 of them)
  is a question about the kit model that this work does not settle; the merge makes the extracted core
  use the model the way the schematic does, so the post-layout shift measures the layout.
- Guard-ring rule script (cells/vco/guard_ring.py, run by src/verify/script.rs): GR.1 a merged p+ (Activ
  AND pSD) polygon whose hole contains every core device (GatPoly, TRANS, MIM, PolyRes); GR.2 ring width
  >= 1 um; GR.3 contacted and covered by Metal1.
- Planted faults (`lobench faults`, group "vco layout faults"; test `vco_layout_faults_are_caught`), each
  in a flat copy of the body with the spiral instance put back; a control (the good body rebuilt the same
  way) must match LVS first: control LVS Match; tail shorted to vss (Metal5 strap between the labels):
  LVS Mismatch (caught); the closest pair of bank TopMetal1 plates (now one per bit and side) brought to
  1.0 um: DRC TM1.b 1 (caught; a notch, the plates share the spine); guard ring's Activ deleted: GR.1
  (caught). On the final layout the test took 36 s wall (control + three faults). On the vco-post layout (split-contact switches, Metal5
  straps): control Match, tail short LVS Mismatch, bank spacing DRC TM1.b 1, ring deleted GR.1: all caught,
  99 s wall on the shared machine (`lobench faults`, group "vco layout faults").

### Extracted tank parasitics (Magic, C only; fF per side; `build/vco/verify/ext/vco_core.fixed.spice`)

| layout | tp total | to vss | to vtune | to bank nodes | to tm | a0 total | a3 total |
|---|---|---|---|---|---|---|---|
| first compact plan (spines outboard, pair at the bottom) | 88.4 | 61.5 | 6.0 | 16.6 | 1.2 | - | - |
| spine on the plates, pins on the bars, fewer stacks | 56.3 | 37.1 | 5.7 | 10.3 | 1.0 | 17.3 | 28.5 |
| + pair under the bars, tail row above | 58.1 | 36.3 | 5.7 | 10.2 | 3.1 | 17.1 | 28.4 |
| + pull-downs / rppds inboard (vco-core final) | 58.0 | 36.5 | 5.7 | 9.9 | 3.1 | 10.9 | 27.7 |
| + split-contact switches (vco-post) | 58.0 | 36.5 | 5.7 | - | 3.1 | 9.5 | 20.1 |
| + Metal5 plate on the units, 3 um strap (vco-post final) | 57.7 | 36.8 | 5.7 | - | 3.1 | 8.4 | 18.5 |

Across each off switch, a_k-c_k (bits 3 / 2 / 1 / 0), printed by the sign-off since vco-post
(`tank_cap_summary`; the dev test `print_tank_caps` that printed it for any netlist was removed in
issue 15): vco-core final 10.60 / 5.27 / 2.68 / 1.43 fF; split-contact switches 3.16 / 1.54 /
0.79 / 0.45 fF; final 3.00 / 1.50 / 0.76 / 0.42 fF (-72 %). a_k totals final 18.5 / 11.4 / 9.8 / 8.4 fF
(were 27.7 / 15.8 / 12.7 / 10.9); of a3's 18.5 fF, 8.8 fF go to vss, 5.2 fF to tp (fringe around its own
MIMs), 3.0 fF to c3, 1.4 fF to b3.

Where the 36.5 fF to vss comes from (Magic's node areas for `tp`, sg13g2 extract tech coefficients):
TopMetal1 about 1350 um2 at 5.6 aF/um2 (7.6 fF) and 490 um of edge at 37.4 aF/um (18 fF: the bar, the
spine and the leads; the edges of the plates are over their Metal5 and count to the bank nodes); the
varactor gate bars and their stacks (Metal1/poly fringe) most of the rest. The perimeter fringe of
TopMetal1 (37 aF/um) is what a 20-27 GHz tank of about 170 fF per side at band 0 cannot afford: 10 um of
TopMetal1 line costs 0.75 fF, 0.44 % of the band-0 tank.

### Post-layout tuning (typ)

**vco-post (current layout and extraction)**: `lobench signoff vco` (the long form's post-layout check; RC netlist,
fingers merged; 198 s of simulation, 5.0 min wall with the build, LOBENCH_JOBS=2):

| band | vtune V | f schematic GHz | f extracted GHz | shift | extracted amplitude V |
|---|---|---|---|---|---|
| 0 | 0.3 / 0.6 / 0.9 | 26.318 / 27.308 / 28.415 | 22.827 / 23.450 / 24.141 | -13.3 / -14.1 / -15.0 % | 0.84-0.85 |
| 7 | 0.3 / 0.6 / 0.9 | 21.417 / 21.953 / 22.574 | 19.686 / 20.072 / 20.501 | -8.1 / -8.6 / -9.2 % | 0.76-0.77 |
| 8 | 0.3 / 0.6 / 0.9 | 20.775 / 21.251 / 21.816 | 19.132 / 19.485 / 19.883 | -7.9 / -8.3 / -8.9 % | 0.75 |
| 15 | 0.3 / 0.6 / 0.9 | 18.150 / 18.453 / 18.829 | 17.177 / 17.435 / 17.741 | -5.4 / -5.5 / -5.8 % | 0.68 |

Check result: largest |shift| 15.04 % (limit 5 %) FAIL; tuning_high (extracted) 24.14 GHz against >= 27.5
FAIL; tuning_low 17.18 GHz pass; overlap 7-8 26.1 % pass. (The schematic column is today's schematic; it
differs slightly from the vco-core table below, e.g. band 7 21.417 vs 21.602 GHz at 0.3 V.)

Step by step, same bench (band 0 at 0.3 / 0.6 / 0.9 V; extracted top of band 0):
- vco-core final (table below): -18.3 / -19.4 / -20.6 %, 22.54 GHz.
- split-contact switches only: -17.7 / -18.8 / -20.0 % (band 15 -7.2 / -7.4 / -7.8 %), 22.72 GHz: the
  switch coupling, cut by 72 %, was worth only +0.8 % at band 0.
- + finger merge: -13.5 / -14.4 / -15.3 % (band 15 -5.4 / -5.6 / -5.8 %), 24.06 GHz. This is not a layout
  gain: it removes a model-description difference (see "Finger merge" above).
- + bank-node Metal5 strap: the table above, 24.14 GHz (+0.3 %).

Where the remaining band-0 shift comes from (`vco_post_layout_diag`, `VCO_POST_KEEP_C=none|tank|notank`,
band 0 / 15 at 0.6 V, before the strap; each the extracted devices + series R on tp/tm plus the selected
capacitors): devices alone +0.27 / +0.41 % (so after the merge the devices match the schematic); only the
capacitors touching tp/tm -10.94 / -5.50 %; only the others (bank-node and other internal nodes) -4.40 /
+0.36 %; all -14.38 / -5.56 %. In units of C0 (the schematic's band-0 tank at 0.6 V, k = 1/f^2): the added
capacitance is 0.364 C0 at band 0, 0.31 at bands 7/8 and 0.266 C0 at band 15, the same at each vtune within
0.01 (from the run before the strap; after it 0.356 / 0.263 C0 at bands 0 / 15): about 0.27 C0 of tank-wiring capacitance present in every band, plus about 0.1 C0 of bank-node
capacitance that only matters while the bits are off.

**Re-centring: what it needs (numbers; not done, defaults unchanged).** From a schematic probe with the bank
halved (`vco_recentre_probe`, VCO_PROBE=3.25,6,126: band 0 28.913 / 31.758 GHz, band 15 22.412 / 23.826
GHz at 0.3 / 0.9 V) the schematic tank splits into a non-bank part N(0.3 V) = 0.707, N(0.9 V) = 0.555 C0
(varactor swing 0.152 C0) and a bank part Bk(band 0) = 0.368, Bk(band 15) = 1.56 C0. The extracted tank is
N + beta Bk + dX with dX = 0.364 / 0.266 C0 (bands 0 / 15). The extracted range must reach 27.5 GHz at band
0 / 0.9 V and, because the CI short form checks the SCHEMATIC tuning_low at ff (+2.3 % over typ at band 15)
and the schematic runs 5.5 % above the extracted core at band 15, the extracted band 15 must start at or
below 18.75 / 1.023 / 1.055 = 17.37 GHz: a capacitance ratio C(15, 0.3 V) / C(0, 0.9 V) >= 2.51 (2.56 with
2 % margin); today it is 1.97 (2.527 / 1.280). With dX independent of the bank size this needs the bank scaled by beta >=
2.24 (beta >= 4.5 if all but the 0.17 C0 of tp wiring scaled with the bank), and then L <= 0.54 x 0.238 nH
for the top band (about outer 84 um: 0.132 nH). Two things then break: (1) the bank step per LSB becomes
2.24 x 0.079 = 0.178 C0, larger than the varactor's 0.152 C0 swing, so neighbouring bands stop
overlapping (probe 6.9 um / 27 um / 126 um, 4 bits: band 0 22.035-23.214, band 1 20.953-21.946 GHz: a gap),
hence 5 bits (or a larger varactor: the vco-kvco branch's area); (2) with that tank the pair and tail no
longer hold the amplitude: probe 4.79 um / 13 um / 84 um / 5 bits (schematic, typ): band 0 31.448-33.753
GHz at 0.35-0.37 V, band 15 0.19 V, band 31 17.508-17.872 GHz at 0.037 V (was 0.87 / 0.69 V at bands 0 /
15), so power and start-up at ss would fail. Re-centring therefore needs a tank/core redesign (bank bits,
varactor, pair/tail current, L) with the extracted parasitics inside the loop, together with the varactor
work; it was not attempted on the defaults.

**vco-core history** (before vco-post: unmerged fingers, full-contact switches):

Bench: `post_layout_shift` / test `vco_post_layout_shift` (typ) and `vco_post_layout_shift_corner`
(`VCO_POST_CORNER=<corner>`): the bench's tuning deck with `vco_core` replaced by Magic's devices +
parasitic C + series R on tp/tm (npn fixes applied), plus our spiral model; both columns x 1.0133 step
calibration (it cancels in the ratio). Final layout, RC netlist:

| corner | band | vtune V | f schematic GHz | f extracted GHz | shift | extracted amplitude V |
|---|---|---|---|---|---|---|
| typ | 0 | 0.3 / 0.6 / 0.9 | 26.364 / 27.317 / 28.376 | 21.533 / 22.023 / 22.537 | -18.3 / -19.4 / -20.6 % | 0.84-0.86 |
| typ | 15 | 0.3 / 0.6 / 0.9 | 18.236 / 18.553 / 18.939 | 16.896 / 17.141 / 17.430 | -7.4 / -7.6 / -8.0 % | 0.66-0.67 |
| ss_wcs_typ_wcs_85_lo | 0 | 0.3 / 0.6 / 0.9 | 26.779 / 27.877 / 28.665 | 21.710 / 22.264 / 22.643 | -18.9 / -20.1 / -21.0 % | 0.79-0.80 |
| ss_wcs_typ_wcs_85_lo | 15 | 0.6 / 0.9 | 18.210 / 18.406 | 16.864 / 17.014 | -7.4 / -7.6 % | 0.50 |
| ff_bcs_typ_bcs_m40_hi | 0 | 0.3 / 0.6 / 0.9 | 26.000 / 26.708 / 27.825 | 21.380 / 21.740 / 22.295 | -17.8 / -18.6 / -19.9 % | 0.89-0.90 |
| ff_bcs_typ_bcs_m40_hi | 15 | 0.3 / 0.6 / 0.9 | 18.648 / 18.886 / 19.312 | 17.241 / 17.412 / 17.736 | -7.5 / -7.8 / -8.2 % | 0.77 |

(ss band 15 at 0.3 V: the deck oscillates (0.50 V) but its frequency count printed no value, so the deck
is reported failed; the 0.6/0.9 V values are from build/vco_tuning/post_ss_wcs_typ_wcs_85_lo_b15/deck.log,
x 1.0133.) The same at typ from the C-only netlist: band 0 -16.7 / -17.7 / -18.7 %, band 15 -6.5 / -6.7 /
-7.0 % (series R on tp/tm costs another 1.6-1.9 % at band 0 and about 0.9 % at band 15, and 3-6 % of the
amplitude). The first compact plan (C only): band 0 -17.0..-19.1 %, band 15 -6.5..-7.0 %; the old 0.9 mm
plan: band 0 -35.7..-38.5 %, band 15 below about 12 GHz.

**The band plan is NOT met after layout.** The extracted top of band 0 is 22.5 GHz at typ (spec
tuning_high >= 27.5 GHz), the bottom of band 15 16.9 GHz (tuning_low <= 18.75: met). The shift is
systematic but not uniform: a constant added capacitance X per side would give band 15 (tank C about 2.09
times band 0's, (26.364/18.236)^2) -7.6 % -> X = 0.36 C0, and then band 0 only -14 %; band 0 loses
another 4-6 %, i.e. the bank's off state carries about 0.17 C0 more than the schematic. The extraction shows where: the
coupling between each bit's two bank nodes, a_k-c_k = 10.6 / 5.3 / 2.7 / 1.4 fF (bits 3..0), which sits
across the off switch (the interdigitated 12 um drain/source Metal1 strips and their Metal2 bars of the
switch itself; the PSP model has no metal coupling) and, for a differential tank, counts about twice per
side. Moving the pull-downs and rppds inboard cut a0 from 17.3 to 10.9 fF and moved band 0 by only +0.4 %
(measured), so the bank-node wiring is not the lever; the switch's own layout is. What it would take
(not done): (1) switch layout with less drain-source metal coupling (contacts on part of the finger,
wider source/drain spacing, drain and source bars on different metals far apart), re-simulated; (2)
then re-centre the tank: band 15 needs about 7 % more frequency -> about 15 % less total C or L, band 0
about 20 %: with a constant parasitic of about 0.36 C0 left, shrinking the varactor/bank/L alone cannot
restore both ends and the 10 % overlaps; the tank (L, bank LSB, varactor) has to be re-designed with the
extracted parasitics inside the loop, and the schematic tuning re-run at the ci corners. Neither was
possible in this task's time; the Vco defaults are unchanged.

Long sign-off check (`post_layout_check`, a pass/fail item of `lobench signoff vco` long form only, test
`vco_post_layout_check`): bands 0, 7, 8, 15 at typ; fails unless every extracted point counts, every
|shift| <= 5 %, and the extracted tuning_high, tuning_low and 7-8 overlap meet the spec rows (as
`Extracted` figures). Measured on the final layout (19.8 min wall on the shared machine, 8 decks, 2 jobs;
band 0 and 15 as in the table above, identical to the separate run):

| band | vtune V | f schematic GHz | f extracted GHz | shift |
|---|---|---|---|---|
| 7 | 0.3 / 0.6 / 0.9 | 21.602 / 22.145 / 22.759 | 19.041 / 19.390 / 19.771 | -11.9 / -12.4 / -13.1 % |
| 8 | 0.3 / 0.6 / 0.9 | 20.948 / 21.437 / 22.000 | 18.614 / 18.941 / 19.298 | -11.1 / -11.6 / -12.3 % |

Result: largest |shift| 20.58 % (limit 5 %) FAIL; tuning_high (extracted) 22.54 GHz against >= 27.5 FAIL;
tuning_low 16.90 GHz against <= 18.75 pass; overlap 7-8 37.6 % against >= 10 % pass. So the long
`lobench signoff vco` now also fails on the layout, as it should; the check runs only there (its 8 decks
cost about 20 min wall / 39 CPU-min here, far above the 2 CPU-min allowance for the CI short form).

## Short sign-off with the L-match buffer

`lobench signoff vco --short` (LOBENCH_JOBS=2, 5 min 33 s wall, 14 CPU-min, 8-core machine at load 8-14):
**PASS**. Every vco_tuning / vco_output figure passes at every ci corner (the table in "Measured in the VCO
bench"; the sign-off's own run printed the same figures), the behavioural model check passes (0.00 % / 0.9 %),
phase noise at typ: seeds 1/2/3 at 4000x -94.57 / -96.37 / -94.91 dBc/Hz, reported L(1 MHz) = -95.0 dBc/Hz
(limit -90), **boost check 4.89x** (window 3-5; it was 2.98x with the old buffer), and both layouts (core:
DRC clean, LVS Match, extraction fixes, guard-ring script; buffer: DRC clean, LVS Match). The boost check
was not changed; it passed this time, but its move from 2.98x to 4.89x with a buffer change shows that one
seed's 4000x/1000x ratio scatters by about +-1 inside a 3-5 window, so it is a weak gate (near the top of the
window now, where a non-linearity would show). Phase noise is still measured at typ only.

## Output buffer layout (cells/vco/buffer_layout.rs)

Generated from `Vco::buffer_subckt()` in the style of cells/vco/layout.rs (its row/trunk drawing helpers
copied, so the two generators stay independent): one row per kit device (the 80-unit mirror as 80 rows of
20/1.0 um), a closed ptap guard ring tied to vss. **The load spiral is not drawn** (two turns need a
TopMetal1 underpass and the kit's inductor3 recognition with nr_r = 2): its nets cp, cm and vdd are pins,
and the CDL leaves the spiral out (the cell's ports gain cp, cm). A sign-off floor plan, not an RF one (no
post-layout simulation of it).

Compact floor plan (branch buf-compact; was the fold below at 228.9 x 285.8 um = 0.065 mm2):

- **Mirror as multi-finger devices.** The `m=80` tail mirror (20/1.0 um units) is no longer 80 rows: `rows`
  draws an `m=K` nmos as ceil(K / F) devices of up to F gate fingers each (shared diffusion, every finger the
  unit's 20/1.0 um, sources strapped to the tap). The kit LVS extracts one device per finger and its
  simplify step combines parallel devices (W summed) on both sides, so the 80 CDL units and the drawn fingers
  compare as one 1600/1.0 um device (the CDL is unchanged: still 80 `Mmt_k` lines). Electrically the
  chunks share diffusion (less junction area per unit than 80 separate devices); not re-simulated, it is the
  DC tail mirror, not an RF node.
- **Rows reversed.** The netlist lists the RF devices (coupling MIMs, bias feeds, pair, series MIMs, output
  resistors) first; drawn in reverse order the mirror fills the first columns and the RF devices the last
  one, next to the right edge where every pin sits (the edge the PLL turns to face its channel): tp/tm,
  op/om, cp/cm bus lines run only across that column's trunk channel.
- **Search instead of a fixed fold target.** `layout` tries every chunk size F = 1..K that gives a
  different device count (at most 24 rows) and every fold target at a row boundary (`fold`, unchanged),
  draws each (`layout_with`) and keeps the smallest bounding box with aspect <= 2 (about 0.5-0.7 s for all
  candidates). Nothing is placed by hand: a change of sizes or `buf_ratio` re-searches.
- Narrower routing: trunks 1.0 um at 2.0 um pitch (were 1.5 / 3.0), bus lines 1.0 um apart (1.5), ring
  clearance 3 um (4).

Result (default sizes): mirror in 3 devices of 27/27/26 fingers, 16 rows in 4 columns,
**158.2 x 112.5 um = 0.0178 mm2** (aspect 1.41; -73 % of the box). In the PLL (held transposed) it is
112.5 um along the channel and 158.2 um deep.

- `lobench signoff vco_buf_layout --short` (commit b03d623): DRC full deck, no density, clean (0 items in
  `build/vco_buf/verify/drc/vco_buf_vco_buf_full.lyrdb`, 76.8 s under load), LVS deep Match (16.9 s, "Netlists
  match" in the log); 77.3 s wall, 48.4 s user (`/usr/bin/time`, machine shared with 4 helpers).
- Planted faults (`lobench faults` group "vco buffer layout faults"): control (good layout, same CDL) LVS Match; mirror
  units 10 % narrow: Mismatch (caught); **new:** one mirror unit missing (`buf_ratio` 79 drawn, 80 in the
  CDL, i.e. one finger short in the combined device): Mismatch (caught). 72.6 s wall.
- Unit tests (`cargo test --release --lib cells::vco::buffer_layout`, 6 tests, 1.6 s wall):
  `mirror_chunks_keep_every_unit` (gate count and total W for F = 1, 7, 27, 80; finger width = unit width),
  `buffer_is_compact_and_draws_the_rf_rows_last` (bbox <= 0.03 mm2: the previous generator gives 0.065 mm2,
  measured with the dev probe; last row is cc1), and the earlier ones. Dev probe:
  `probe_chunks` (wrote build/bufdev/vco_buf.gds; removed in issue 15, git keeps it at commit 2450c4a).
- Whole PLL, this branch (old 0.263 mm2 pump), `lobench signoff pll_layout`: **1073.7 x 712.8 um = 0.7653 mm2**
  (was 0.7711 with the 285.8 x 228.9 buffer), DRC full deck clean (230.8 s), LVS deep Match (45.8 s, 34
  ports), 240.7 s wall, 177 s user; tank core -> buffer vco_tp 226.0 / vco_tm 227.2 um. (A first run had
  KLayout segfault at exit of the maximal pass after it had finished, 0 items in both lyrdbs; re-run clean.)
  What-if line of the same run, pump as an empty 200 x 200 um box: 0.4371 mm2 (was 0.5109).
- Whole PLL with the compact pump (scratch branch buf-compact-scratch = this branch + `git merge cp-compact`,
  not on buf-compact): `lobench signoff pll_layout --short`: **734.1 x 652.7 um = 0.4792 mm2** (limit 0.5:
  pass, margin 0.021), LVS deep Match (31.5 s), 42.1 s wall / 26.8 s user; the long form there: DRC clean
  (172.9 s, 0 items), LVS Match, 183 s wall. Plan kept: upper [vco | loop_filter | cp | pfd], lower
  [vco_buf | buf_spiral | divider]; tank core -> buffer vco_tp 222.4 / vco_tm 223.6 um (whole nets with
  the divider branch 672.1 / 606.6 um).
- cells/pll/layout.rs unit tests (11, incl. `the_buffer_sits_at_the_tank_with_short_symmetric_routes`) pass
  with the compact buffer (12.0 s wall), no change to cells/pll.

Previous folded plan (for the record): one row per kit device (the mirror as 80 rows), rows in
netlist order folded into columns of about equal height, the target height sqrt(sum of row heights x
estimated column width) so the cell comes out near square; a new column starts when the next row would
pass it (`fold`). Each column has its own channel of Metal3 trunks (its nets only, Metal2 lines from the
devices, Via2 at the crossing). Below the columns a bus of horizontal Metal2 lines, one per net used in
more than one column (be, ibias, vss) and one per pin net, joins the columns' trunks (Via2 at each trunk's
own line); the pin nets' lines run to the right edge, where **every pin is a Metal3 pad on that one edge**
(same names: tp tm op om ibias vdd vss cp cm). Every column's vss trunk also drops to the ring's bottom
side (all of this is kept in the compact plan). Result then: 9 columns, 228 x 285 um (0.065 mm2).

- `lobench signoff vco_buf_layout` (folded, commit 242a209 and later): DRC (full deck, no density) clean
  (0 items in the lyrdb), 39.7 s; LVS (deep) Match, 7.8 s (machine shared).
- Unit tests (0.01 s): `fold_starts_a_column_only_when_the_next_row_overflows`;
  `folded_cell_is_near_square_with_pins_on_one_edge` (aspect <= 4, all pins share one right edge, inside
  the ring): fails on the unfolded cell (fold target forced to infinity: 74.1 x 2161.1 um, measured).
- Whole PLL with the folded buffer, `lobench signoff pll_layout`: **1102.8 x 850.2 um = 0.9377 mm2**
  (was 1.7773 with the one-column buffer; limit 0.5: still FAIL), plan upper [vco | cp | pfd], lower
  [vco_buf | divider | loop_filter]; DRC clean (212.6 s, machine loaded), LVS deep Match (24.9 s), 216 s
  wall. `--short`: LVS Match, 29.4 s.
- **cells/pll/layout.rs unit test `the_buffer_sits_at_the_tank_with_short_symmetric_routes` fails** with
  the folded buffer (not changed, outside this area): `tank_path_um` reports vco_tp 668.9 / vco_tm 617.3 um
  (limit 300, 2 %). It counts every route below the channel track as the buffer's, and with the divider
  now beside the buffer in the lower row its branch (Metal5 ~112 um down to the divider + Metal4 ~270-320 um
  along the track) is counted. The printed routes give the real core-to-buffer paths: vco_tp TM1 118.1 +
  M5 21.4 + M4 track 56.1 (x 30.2 -> 86.3) + M5 17.2 + M3 9.9 = 222.7 um; vco_tm 118.1 + 23.2 + 56.9 +
  15.4 + 9.9 = 223.5 um (shorter than the 255 um before, symmetric within 0.4 %; from the probe test
  `probe_layout`, removed in issue 15; `lobench signoff pll_layout` draws the same layout). The metric (or the test) in cells/pll needs
  to separate the divider branch; the first fold (pins on the top edge, commit 8b2b29f) failed it too,
  with real asymmetric routes (703.5 / 964.1 um).
- `lobench signoff vco_buf_layout`: DRC (full deck, no
  density) clean, 40 s; LVS (deep) Match, 6.5 s (quiet machine; one-column plan). Also run by
  `lobench signoff vco`. First run: 52182 off-grid errors and an LVS mismatch, both from the divider's rppd length 1.3846 um
  (off the 5 nm grid, every later row shifted off it; LVS compares sizes exactly): lengths now on 10 nm.
- Planted fault (`lobench faults`, group "vco buffer layout faults"; test `vco_buffer_layout_fault_caught`):
  the layout generated from a copy of the struct with the mirror units 10 % narrow, the CDL from the default:
  LVS Mismatch (caught); control (the good layout, same CDL) Match first. 16 s (folded plan: caught,
  control Match, 19.4 s).

## KVCO ratio over 0.3-0.9 V at the ci corners (branch vco-kvco; drawn and made the default on branch vco-cross)

Spec row kvco_ratio: max/min KVCO within a band over vtune 0.3-0.9 V <= 2 at every ci corner (5 points,
4 secants). The drawn design (one 80 um inversion-mode sg13_lv_nmos per side, gate on the tank, S/D on
vtune) fails at ss and ff. All tables below: frequencies x 1.0133 step calibration, 0.2 ps max step,
LOBENCH_JOBS=2 on the shared machine (load 15-25 on 8 cores).

### Before: the drawn varactor

`lobench signoff vco --short` (its tuning decks at the three ci corners: 12 decks, 5 min 31 s wall, 7.1 CPU-min):

| corner | band | f GHz at vtune 0.3 / 0.45 / 0.6 / 0.75 / 0.9 | KVCO ratio | tank amp V |
|---|---|---|---|---|
| tt | 0 | 26.318 / 26.745 / 27.308 / 27.903 / 28.415 | 1.39 | 0.85 |
| tt | 15 | 18.150 / 18.271 / 18.453 / 18.659 / 18.829 | 1.70 | 0.70 |
| ss_wcs_wcs_wcs_85_lo | 0 | 26.698 / 27.238 / 27.828 / 28.348 / 28.626 | 2.12 | 0.80 |
| ss | 7 / 8 | 21.326..22.389 / 20.603..21.553 | 3.77 / 3.98 | 0.61-0.63 |
| ss | 15 | 17.724 / 17.889 / 18.104 / 18.263 / 18.297 | **6.31** | 0.53 |
| ff_bcs_bcs_bcs_m40_hi | 0 | 25.897 / 26.142 / 26.632 / 27.226 / 27.830 | 2.46 | 0.89 |
| ff | 15 | 18.561 / 18.634 / 18.792 / 18.988 / 19.193 | **2.80** | 0.81 |

Overlap 7-8: 38.3 / 23.9 / 38.9 %; tuning 18.150-28.415 / 17.724-28.626 / 18.561-27.830 GHz.

### Why: C-V of the varactor per corner

Small-signal C at 20 GHz of one side (80 um, gate at VDD, S/D at vtune; `lobench study varactor-cv`, 2 s):

| vtune V | 0.0 | 0.3 | 0.45 | 0.525 | 0.6 | 0.675 | 0.75 | 0.825 | 0.9 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.2 V) fF | 128.8 | 124.6 | 119.9 | 115.4 | 106.8 | 90.8 | 77.3 | 74.0 | 73.2 | 70.7 |
| ss / 85 C / 1.08 V | 121.6 | 114.8 | 103.6 | 90.2 | 76.0 | 71.3 | 70.3 | 69.7 | 69.2 | 66.8 |
| ff / -40 C / 1.32 V | 136.4 | 133.8 | 131.5 | 129.6 | 126.9 | 122.2 | 112.4 | 92.3 | 79.3 | 75.3 |

The step is only about 0.2 V wide and sits at vtune = VDD - 0.5 V: 0.55 V (ss), 0.68 V (tt), 0.83 V (ff). In
gate-to-channel voltage the midpoint moves only 0.49-0.53 V over the corners: **the shift is the supply
(+-10 %), not Vth.** Only the tank swing smooths the step (each gate swings +-A, A = half the differential
amplitude: 0.26 V at ss band 15, 0.45 V at ff band 0), so the corner with the least swing (ss, low bands)
is the worst: at ss the window's top 0.75-0.9 V sees almost no slope (6.31).

What this rules out (measured / computed from these C-V grids, `build/` scratch, not committed):
- Any inversion varactor with its fixed terminal at or below VDD (nmos: gate bias; pmos: channel bias) has
  its step at or below about VDD - 0.45 V, i.e. <= 0.55-0.63 V at ss (VDD 1.08 V). Staggered groups biased
  from an rppd ladder of VDD can only put steps *lower*, and they move with VDD like the main one; a
  describing-function model fitted to the run above (f = K/sqrt(Cx + C_var,eff), C_var,eff the fundamental
  of the C-V over the swing; it reproduced the measured ratios within about 20 %) gave no ladder mix under
  2.4 at all three corners with the band edges kept.
- pmos (sg13_lv_pmos, S/D and n-well on the tank, gate on vtune; its step is wider and 0.08 V higher at ss):
  measured 100 um/side, no nmos: ss band 0 / 15 ratio 1.34 / 1.87, but ff 5.62 / 6.65 (step at 0.85 V).
- pmos body (n-well on vtune) tuning: body coefficient about 0.12 V/V, far too weak. The kit's
  sg13_hv_svaricap: broad, corner-insensitive C-V but Q 4-5 at 20 GHz (Nx 10, l 0.3 um) and C_max/C_min
  about 1.3 over the window: it would need twice the fixed C.
- Measured mix (30 um nmos direct + 40 um pmos direct + 20 um nmos AC-coupled at 0.7 VDD through a 10.5 um
  MIM): ss 1.57 / 2.34, ff 1.92 / 2.04 (bands 0 / 15). Not enough.

### The fix that works: the varactor across the tank ("cross", `VarKind::NmosCross`)

Per side one sg13_lv_nmos with its gate on one tank node and its source/drain node AC-coupled to the *other*
tank node through a cap_cmim, the S/D node held at vtune by an rppd feed (no DC current: the S/D junction is
reverse biased). The DC point is unchanged (Vgs = VDD - vtune), but the device sees the **differential**
swing, 2A instead of A, which smooths the step over the whole window; and a device across the tank counts
four times its C per side. Netlist (`Vco::var_groups_text`):
`Xv1p x1p tp x1p vss sg13_lv_nmos`, `Xcx1p x1p tm cap_cmim`, `Xrx1p vtune x1p vss rppd` and the mirror.

Measured (the dev test `vco_kvco_variant` with `VCO_VAR`/`VCO_TANK`, removed in issue 15, git keeps it at
commit 2450c4a; spiral 126 um, bank LSB 4.6 um unless stated; worst KVCO ratio of bands 0/7/8/15):

| variant | tt ratio / ss / ff | tuning low-high GHz tt / ss / ff | overlap 7-8 min | ss band 15 amp V, Pout dBm |
|---|---|---|---|---|
| drawn (80 um direct) | 1.70 / **6.31** / **2.80** | 18.15-28.42 / 17.72-28.63 / 18.56-27.83 | 23.9 % | 0.53, +0.21 |
| C: cross 30 um, MIM 14 um, feed 5.2 k, switch 12 um | 1.13 / 1.57 / 1.34 | 17.60-26.45 / 17.15-26.72 / 18.03-**26.04** | 26.0 % | 0.52, **-0.98** |
| V5: cross 25 um, MIM 14.9, feed 2.6 k, switch 9 um | 1.18 / **2.17** / 1.33 | 17.92-28.29 / 17.39-28.58 / 18.43-27.87 | 20.0 % | 0.41, **-1.94** |
| V7: as V5, switch 10 um, tail 22 x (6.6 mA) | 1.15 / 1.64 / 1.32 | 17.77-27.47 / 17.35-27.81 / 18.19-**27.02** | 17.7 % | 0.49, **-0.93** |
| V10: cross 22 um, MIM 14, feed 2.6 k, switch 10 um, tail 22 x | 1.14 / 1.67 / 1.32 | 18.00-28.10 / 17.55-28.39 / 18.44-27.68 | **6.6 %** | 0.48, **-0.80** |
| V9: V10 + buffer spiral outer 150 um | 1.13 / 1.69 / 1.32 | 17.99-28.15 / 17.53-28.43 / 18.44-27.75 | **7.1 %** | 0.48, +0.34 (band 0 **-0.33**) |
| V11: cross 23.5 um, MIM 14.5, feed 5.2 k, switch 9 um, tail 22 x, buffer spiral 145 um | 1.15 / 1.85 / 1.31 | 17.90-28.17 / 17.45-28.50 / 18.33-27.71 | 14.8 % | 0.45, **-0.68** (band 0 **-0.10**) |
| V13: V11 + buffer tail 88 units (ss, ff only) | - / 1.85 / 1.34 | - / 17.45-28.48 / 18.33-27.67 | 14.8 % | 0.45, **-0.42** (band 0 +0.46) |
| V14: V11 + buffer coupling MIM 5.5 um (`Vco::cross_candidate()`; ss, ff only) | - / 1.85 / 1.34 | - / 17.40-28.44 / 18.30-27.67 | 14.9 % | 0.45, +0.06 (band 0 +0.17) |
| V12: cross 24 um, MIM 14.6, feed 5.2 k, switch 9.5 um, tail 22 x, buffer spiral 145 um | 1.14 / 1.73 / 1.32 | 17.85-27.87 / 17.41-28.20 / 18.27-**27.42** | 15.3 % | 0.47, **-0.43** (band 0 **-0.01**) |
| V2: C with spiral 116 um, LSB 4.82 | 1.24 / **2.49** / 1.54 (bands 0/15) | 18.15-28.43 / 17.55-28.63 / 18.77-28.11 | - | 0.39, **-2.14** |

Variant strings (`VCO_VAR` / `VCO_TANK` = spiral outer, LSB side, switch um, tail ratio, buffer spiral outer):
C `0;x:30:30:1:14` / default; V2 `0;x:30:30:1:14` / `116,4.82,12`; V5 `0;x:25:25:0.5:14.9` / `126,4.6,9`;
V7 `0;x:25:25:0.5:14.9` / `126,4.6,10,22`; V9 `0;x:22:22:0.5:14` / `126,4.6,10,22,150`; V10 the same without
the 150; V11 `0;x:23.5:23:1:14.5` / `126,4.6,9,22,145` (V13: + `VCO_BUF=88,5`, V14: + `VCO_BUF=80,5.5`); V12 `0;x:24:24:1:14.6` / `126,4.6,9.5,22,145`. Each
run: 12 decks, 11-12 min wall with LOBENCH_JOBS=1 (two runs side by side; load 20-25).
(Every variant keeps KVCO monotonic; all the cross variants oscillate at every point.) So the cross
varactor brings the KVCO ratio from 6.31 / 2.80 to **1.57 / 1.34** (ss / ff) at the drawn tank, with more
overlap (26 % vs 23.9 %), but its C_min is larger for its C swing (four device C_min through the MIM): the
band top falls 5-7 % (ff 26.04 GHz against >= 27.5) and the lowest band falls to 17.15 GHz at ss, where the
L-match buffer gives -0.98 dBm (>= 0). Buying the top back costs the ss low band's amplitude, which is what
smooths the C-V and drives the buffer:
- a smaller spiral (L down) costs Q (model: 126 -> 116 um, Q(23 GHz) 11.6 -> 10.0; `tank_spiral_sizes`):
  V2's ss band 15 amplitude fell to 0.39 V and its ratio rose to 2.49;
- narrower bank switches cut the off-state C (switch 12 -> 9 um: band 0 +3.3 %), but their on-resistance
  costs the low bands' Q (V5: ss band 15 amp 0.41 V, ratio 2.17);
- more tail current raises the swing (V7: 0.49 V, ratio 1.64) but the larger swing pulls the tank down
  (ff top 27.02 GHz) and adds about 0.8 mW at ff to a PLL budget of 29.0 of 30 mW.
- a smaller cross device buys the top back but loses overlap fast (x 25 -> 22 um at switch 10 um, tail 22 x:
  ff top 27.02 -> 27.68 GHz, overlap 17.7 -> 6.6 %);
- moving the buffer's L-match down (load spiral 140 -> 150 um) lifts ss band 15 from -0.80 to +0.34 dBm
  but drops ss band 0 from +0.32 to -0.33 dBm.
**V14 (`Vco::cross_candidate()`) passes every schematic row of the short form at the three ci corners**, with
thin margins. `Vco::cross_candidate()` is `Vco::default()` since, so these are `lobench signoff vco --short`'s benches
(`bench::signoff_with(&Vco::cross_candidate(), short, save = false)` at the time: the same benches as `lobench signoff vco
--short`, without the layout stages; LOBENCH_JOBS=2, **7 min 44 s wall, 9.9 CPU-min**, machine at load 20-25):

| corner | band | fmin-fmax GHz | KVCO GHz/V min..max | ratio | amp V | Pout min dBm | Idd mA |
|---|---|---|---|---|---|---|---|
| tt | 0 / 7 / 8 / 15 | 26.600-28.110 / 21.435-22.322 / 20.760-21.566 / 17.859-18.419 | 2.35..2.60 / 1.35..1.54 / 1.24..1.41 / 0.86..0.99 | 1.11 / 1.14 / 1.14 / 1.15 | 0.85 / 0.72 / 0.71 / 0.65 | 1.48 / 4.99 / 5.12 / 2.18 | 14.5-15.3 |
| ss_wcs_wcs_wcs_85_lo | 0 / 7 / 8 / 15 | 26.894-28.441 / 21.350-22.347 / 20.578-21.485 / 17.403-17.973 | 2.43..2.65 / 1.34..1.86 / 1.18..1.69 / 0.61..1.13 | 1.09 / 1.39 / 1.43 / **1.85** | 0.79 / 0.55 / 0.53 / 0.45 | 0.17 / 2.48 / 2.68 / **0.06** | 13.4-14.3 |
| ff_bcs_bcs_bcs_m40_hi | 0 / 7 / 8 / 15 | 26.258-**27.665** / 21.527-22.304 / 20.927-21.637 / 18.299-18.820 | 2.00..2.55 / 1.14..1.41 / 1.00..1.33 / 0.71..0.95 | 1.27 / 1.24 / 1.33 / 1.34 | 0.89 / 0.82 / 0.82 / 0.78 | 3.11 / 6.17 / 5.95 / 2.78 | 15.3-16.3 |

Spec rows: tuning_low 17.859 / 17.403 / 18.299 GHz (<= 18.75), tuning_high 28.110 / 28.441 / **27.665** (>= 27.5,
0.6 % margin at ff), band_overlap 16.3 / 14.9 / 15.5 % (>= 10), kvco_ratio 1.15 / **1.85** / 1.34 (<= 2; the 1.8
aimed at is missed at ss band 15), output_power 1.48 / **0.06** / 2.78 dBm (>= 0), phase noise at typ **-96.2
dBc/Hz** (seeds -95.74 / -98.18 / -95.70, 95 % interval -1.74/+1.24 dB; boost check 3.49x, in 3-5; band 8
0.6 V, f0 21.15 GHz), behavioural model 0.04 % / 1.1 % (limits 1 % / 5 %): all pass.
What the candidate changes against the drawn design, besides the varactor: bank switches 12 -> 9 um per LSB
(less off-state C for the band top), core tail 20 -> 22 x (6.6 mA: swing for the ss low band), buffer load
spiral 140 -> 145 um and coupling MIM 5 -> 5.5 um (ss output power at both band ends). Supply current
+0.65 mA at typ (15.32 against 14.67 mA), ff 16.28 mA = 21.5 mW (was 20.6): the PLL budget from the block
figures becomes about 29.9 of 30 mW at ff (not re-measured by pll_power).
Margins left: ss output power 0.06 dB, ff band top 0.17 GHz, ss KVCO 0.15; a corner between the ci ones or
mismatch could fail; the long form (16 bands) has not been run on it. **It is not drawn**: the layout generator
refuses it, so `lobench signoff vco` (which includes the layout) cannot pass on it and vco is not re-gated.

### Phase-noise cost of the feed (hand analysis; NOT in the bench)

The bench's noise source is sized from the tank's noise at f0 (pnoise.rs), so it does not contain the
feed resistor's baseband noise that modulates the varactor. Each S/D node x sees the rppd's thermal
noise unfiltered at 1 MHz (feed R x node C = 2.6 kohm x about 370 fF: pole at 165 MHz). With half the band-0
KVCO per node (V5 tt band 0: 2.66 GHz/V over the window -> 1.33 GHz/V per node) and 2.6 kohm
(6.6 nV/rtHz at 27 C): L(1 MHz) = 2 x (1.33e9 x 6.6e-9 / 1e6)^2 / 2 = 7.6e-11 = -101 dBc/Hz; with the
measured -95.0 dBc/Hz (drawn design) about -94 dBc/Hz in all, still below -90. A 5.2 kohm feed (variant C)
gives -98 dBc/Hz from the feeds alone (-93.7 in all); V14 (`Vco::cross_candidate()`) uses 5.2 kohm: with its bench figure -96.2 about -94 dBc/Hz in all. Not simulated.

### State (branch vco-cross)

- The cross varactor is drawn (see "Layout", "Cross varactor") and `Vco::default()` is V14 with the device
  width 23.46 um (ng 23; 23.5 um is off the 5 nm finger grid). `Vco::direct_varactor()` is the earlier
  design (the KVCO study benches `vco_kvco_variant` and `vco_varactor_cv` start from it, so the variant
  strings above still mean what they say); `Vco::cross_candidate()` is now the default.
- `lobench signoff vco --short` (LOBENCH_JOBS=2, **6 min 49 s wall, 10.3 CPU-min** (592 s user + 23 s
  sys), load 4-12 on 8 cores): **PASS**. Spec rows tt / ss / ff: tuning_low 17.862 / 17.406 / 18.302 GHz,
  tuning_high 28.118 / 28.448 / **27.672**, band_overlap 16.1 / 14.7 / 15.4 %, kvco_ratio 1.15 / **1.84** /
  1.34, output_power 1.48 / **0.06** / 2.79 dBm; phase noise at typ -96.0 dBc/Hz (seeds -95.62 / -98.09 /
  -95.47, boost check 3.45x); behavioural model 0.04 % / 1.1 %; both layouts pass (core as in "Layout",
  buffer DRC clean, LVS Match). Within 0.01 dB / 0.01 GHz of the V14 run at 23.5 um.
- **vco is back in cells/SIGNOFF** with its thin margins written there (ss output power 0.06 dB, ff band top
  0.17 GHz, ss KVCO ratio 0.16); the long form (16 bands) has not been run on it, and the post-layout check
  (long form only) is not gated.
- Post-layout on this core (`lobench signoff vco`, the long form's post-layout check, typ, RC netlist, fingers merged; 3 min 56 s
  wall, 4.9 CPU-min): band 0 at vtune 0.3 / 0.6 / 0.9 V 26.609 / 27.340 / 28.118 -> 22.834 / 23.274 /
  23.741 GHz (-14.2 / -14.9 / -15.6 %); band 7 21.439..22.327 -> 19.602..20.175 (-8.6..-9.6 %); band 8
  20.764..21.569 -> 19.031..19.567 (-8.4..-9.3 %); band 15 17.862..18.422 -> 16.965..17.394 (-5.0..-5.6 %);
  amplitudes 0.65-0.85 V. FAIL: largest shift 15.57 % (limit 5), extracted tuning_high 23.74 GHz (>= 27.5),
  and, **new with the cross varactor, extracted overlap 7-8 -6.5 %** (a gap: band 8 tops out at 19.567,
  band 7 starts at 19.602 GHz; the direct varactor's wider per-band tuning kept 26.1 %). tuning_low 16.97
  GHz passes. Not gated (long form only); the re-centring of the tank is still open and now also has to
  restore the per-band tuning that the extracted parasitics dilute.
- `lobench signoff pll_layout --short` with this core: LVS deep Match (44.1 s), 51.7 s wall, 32 s user;
  area 1079.0 x 717.3 um = 0.7739 mm2 (limit 0.5 mm2: the `pll` area row still fails, as before).
  Trial merge with main at 1504bdc (buf-compact and cp-compact merged; not committed, aborted): build
  clean, `lobench signoff vco_buf_layout` with this struct's buffer (coupling MIM 5.5 um): DRC clean, LVS
  Match, 136 x 134 um; `lobench signoff pll_layout --short`: LVS deep Match, 1066.6 x 711.9 um = 0.7593 mm2.

### Re-centring study (branch vco-recentre): measured, NOT met; `Vco::default()` unchanged

Goal: the extracted core (typ, the benches' step calibration) covers 18.75-27.5 GHz with >= 10 % overlap while
the schematic short sign-off still passes at the ci corners.  Result: **not reached**.  What was measured, in order.

**Tools added** (cells/vco/signoff_layout.rs, cells/vco/mod.rs, tests/vco_signoff.rs):
- `Vco::variant("key=value,...")` (keys `spiral lsb sw bits var varcc tail pair bufcc bufsp`, unknown keys refused);
  the variant strings in the tables below are its input.
- `extract_variant` (layout without the spiral, Magic C and RC on tp/tm, all extraction fixes; no DRC/LVS),
  `node_cap_table` (per node, fF, largest counterparts), `post_decks` / `post_results` (the post-layout decks
  of any `Vco`; also print KVCO per band), `run_for` / `layout_faults_for` (layout sign-off and planted faults
  of any `Vco`).
- Dev tests (removed in issue 15, git keeps them at commit 2450c4a; `vco_variant_tuning` for b5a is
  `lobench study vco-b5a`): `vco_post_variants` (`VCO_VARIANTS="name:spec;..."`, all variants' decks in one queue; diagnosis
  keys `drop=x|bank|tpvss|tptm|fringe` remove extracted capacitor groups from the extracted deck, `norc` uses
  the C-only netlist, `sch=<name>` reuses another variant's schematic decks, `bands=a+b`), `vco_variant_tuning`
  (`VCO_VARIANT`, schematic short-form decks at the ci corners or `VCO_CORNERS`, no phase noise),
  `vco_variant_layout_signoff`, `vco_variant_layout_faults`.  Example, as it was run:
  `LOBENCH_JOBS=3 VCO_VARIANTS="base:;b5a:bits=5,lsb=3.9,sw=7,spiral=101" cargo test --release --lib -- --ignored
  --nocapture --exact cells::vco::signoff_layout::post::vco_post_variants`.

**1. Diagnosis: which extracted capacitances cost the top band** (default core; C-only netlist, fF; per node,
largest counterparts; the tm side mirrors tp within 0.4 fF):

| node | total | to vss | other counterparts |
|---|---|---|---|
| tp | 48.65 | 28.13 | a3 5.18, tm 3.12, x1m 3.08, a2 2.45, x1p 2.10, tail 1.71, a1 1.37, a0 0.82 |
| x1p (varactor S/D) | 18.06 | 11.39 | tm 3.16, tp 2.10, x1m 1.27 |
| a3 / a2 / a1 / a0 | 17.52 / 10.90 / 9.54 / 8.21 | 8.11 / 5.98 / 5.96 / 5.53 | tp 5.18 / 2.45 / 1.37 / 0.82; c_k 2.52 / 1.26 / 0.64 / 0.36; b_k 1.40 / 0.86 / 1.31 / 1.21 |
| tail | 35.59 | 26.46 | iref 5.65, tp 1.71, tm 1.77 |

The bank-node parasitic hardly scales with the bit (a0 8.2 fF against one 32.5 fF MIM, a3 17.5 fF against
eight): the low bits are relatively overloaded, which is why the extracted MSB step (7 -> 8) is about 1.5x the
average step and the 7-8 overlap turns into a gap.

Value of each group at band 0, 0.9 V (top) and band 15, 0.3 V (bottom), measured by removing it from the
extracted deck (`drop=`; same decks otherwise; typ; RC netlist as the sign-off used it before the fix below):

| extracted deck | band 0 top GHz | band 15 bottom GHz |
|---|---|---|
| as extracted (sign-off before this branch) | 23.741 | 16.965 |
| without x1p/x1m to vss | 24.000 (+1.1 %) | 17.035 |
| without a_k/c_k to vss and to b_k | 24.390 (+2.7 %) | 16.942 |
| without tp-tm and tp/tm to a_k/c_k | 23.966 (+0.9 %) | 17.137 |
| without tp/tm to vss (48.7 fF in the RC netlist, see below) | 25.560 (+7.7 %) | 17.497 |
| C-only netlist (no R) | 24.554 (+3.4 %) | 17.186 |
| schematic | 28.118 | 17.862 |

**2. An extraction artefact: Magic's RC netlist counts the tank nets' couplings twice.**  The "series R" cost
(+3.4 % at band 0, twice the 1.6-1.9 % noted for vco-core) is not R: in the RC netlist (`extresist` on tp/tm)
tp's capacitors to vss sum to 48.66 fF, which is the C-only netlist's tp *total* (48.65 = 28.13 to vss +
20.52 of couplings), and the same 20.52 fF of couplings are written again (tm: 48.99 = 28.35 + 20.63).
`fix_rc_ground` (part of the sign-off's RC path and of `extract_variant`) scales each tank net's node-to-vss
capacitors to the C-only netlist's net-to-vss value (distribution over the R nodes kept) and refuses unless the
double count is there (RC ground = C-only total within 2 %); unit test
`rc_ground_fix_removes_the_double_count_and_refuses_without_it`.  `lobench signoff vco_layout` prints it:
"RC netlist tp to vss 48.66 fF (couplings counted twice) -> 28.13 fF".  The earlier post-layout tables in these
notes (vco-core, vco-post, vco-cross) were measured with the double count; their C-only rows were not.

**3. The default after the fix** (`lobench signoff vco`, the long form's post-layout check; 1 min 39 s wall,
3.4 CPU-min user for the 8 decks with the build; the extraction itself is 5-6 s of the layout sign-off's 36 s):

| band | f sch GHz (0.3/0.6/0.9 V) | f ext GHz | shift | KVCO sch GHz/V | KVCO ext GHz/V | amp ext V |
|---|---|---|---|---|---|---|
| 0 | 26.609 / 27.340 / 28.118 | 23.474 / 23.958 / 24.460 | -11.8..-13.0 % | 2.44 / 2.59 | 1.61 / 1.67 | 0.85 |
| 7 | 21.439 / 21.871 / 22.327 | 19.983 / 20.286 / 20.608 | -6.8..-7.7 % | 1.44 / 1.52 | 1.01 / 1.07 | 0.74 |
| 8 | 20.764 / 21.156 / 21.569 | 19.374 / 19.658 / 19.950 | -6.7..-7.5 % | 1.30 / 1.38 | 0.95 / 0.97 | 0.72 |
| 15 | 17.862 / 18.135 / 18.422 | 17.188 / 17.412 / 17.648 | -3.8..-4.2 % | 0.91 / 0.95 | 0.75 / 0.78 | 0.64 |

FAIL: largest shift 13.0 % (limit 5), extracted tuning_high 24.46 GHz (>= 27.5), overlap 7-8 -5.7 %;
tuning_low 17.19 GHz passes.  (KVCO per band: two secants of three points; the extracted core's KVCO is
0.75-1.67 GHz/V, the schematic's 0.91-2.59.)  **For the PLL loop** (the loop filter is being sized for the
measured KVCO, about 0.9-2.5 GHz/V): the schematic short form (five points, four secants) gives, min..max per
band 0 / 7 / 8 / 15, tt 2.35..2.60 / 1.35..1.54 / 1.24..1.41 / 0.86..0.99, ss 2.43..2.65 / 1.33..1.85 /
1.18..1.68 / 0.61..1.13, ff 2.00..2.54 / 1.14..1.41 / 1.00..1.33 / 0.71..0.95 GHz/V; the extracted core at typ
(three points) 1.61..1.67 / 1.01..1.07 / 0.95..0.97 / 0.75..0.78 GHz/V, i.e. 30-36 % below the schematic at band
0 and 17-20 % at band 15: the layout's fixed capacitance dilutes the varactor.  This branch changes no KVCO
(default unchanged); any re-centred design will move it again (variant KVCOs in the table of item 5).

**4. Hand analysis: what both sign-offs together need.**  The schematic short form must keep tuning_low <= 18.75
GHz at ff, and its bottom band runs +2.46 % above typ there (17.862 -> 18.302 GHz), so the schematic typ bottom
must be <= 18.30 GHz; the extracted top must be >= 27.5 GHz.  With C ~ 1/f^2 at one L, that is a capacitance
ratio R* = C_sch(bottom band, 0.3 V) / C_ext(band 0, 0.9 V) >= (27.6 / 18.30)^2 = **2.27**, independent of L.
The ff shift of the bottom band is itself design-dependent (default +2.46 %; b5a below +4.73 %, 18.119 -> 18.976
GHz, its bottom band swinging less), so 2.27 is a lower bound; a low-amplitude design needs more.
Measured R*: default 1.87 (fixed RC), and every lever moves it as follows:
- L (spiral) does not change R*: it slides both ends (v4s107 below: top 28.44 GHz but bottom 19.40 GHz extracted).
- Removing layout parasitics raises R* only through C_ext(0): R* = 2.27 needs C_ext(0, 0.9 V) down by 18 %,
  i.e. about 63 of the 87 fF per side the layout adds at band 0 after the fix (72 %; 87 fF = C_ext/C_sch - 1 =
  (28.118/24.460)^2 - 1 = 32 % of the schematic band-0 tank of 270 fF per side at 0.238 nH).  The largest single group,
  tp/tm to vss (28 fF per side: TopMetal1 bars, spines, leads, gate stacks), is worth +4.5 % at band 0
  (`drop=tpvss` with the fix, item 6), the bank nodes +2.9 %, the x nodes +1.2 %: all of it would not be enough.
- A larger bank (MIM and switch scaled together, same Q per unit) raises R* towards the bank's own on/off capacitance
  ratio (about 3.9 by hand estimate, not measured); R* = 2.27 needs about 1.5x the bank (5 bits at LSB 3.9 um), which puts band 0 at the
  top only with L about 0.17 nH (73 % of today's); the tank resistance Q w L falls with L and the bank's Q
  dominates the bottom band, so the bottom band's amplitude falls.

**5. Measured variants** (typ; "ext" with the RC fix unless marked; `vco_post_variants`; bands 0 / n/2-1 / n/2 /
n-1; the overlap is the middle pair's):

| variant (`Vco::variant` string) | L nH | sch top / bottom GHz | ext top / bottom GHz | overlap sch / ext | R* | amp ext band 0 / bottom V | KVCO ext GHz/V band 0 / mid / bottom |
|---|---|---|---|---|---|---|---|
| default (``) | 0.238 | 28.118 / 17.862 | 24.460 / 17.188 | 16.1 / -5.7 % | 1.87 | 0.85 / 0.64 | 1.61-1.67 / 0.95-1.07 / 0.75-0.78 |
| v4s107 (`spiral=107`) | 0.189 | 32.842 / 20.200 | 28.441 / 19.402 | 28.9 / 11.7 % | 1.98 | 0.74 / 0.45 | 2.05-2.16 / 1.42-1.68 / 1.00-1.11 |
| b5s88 (`bits=5,spiral=88`; RC NOT fixed) | 0.142 | 34.432 / 17.418 | 28.769 / 16.704 | 31.5 / 8.6 % | 2.73 | 0.46 / **0.037** | 2.08-2.28 / 0.77-1.21 / 0.38-0.75 |
| b5a (`bits=5,lsb=3.9,sw=7,spiral=101`) | 0.173 | 31.796 / 18.119 | **27.752 / 17.485** | 44.8 / **24.9 %** | 2.35 | 0.67 / 0.35 | 1.88-1.94 / 1.09-1.33 / 0.66-0.80 |
| b5b (`bits=5,lsb=3.9,sw=9,spiral=100,tail=28`) | 0.171 | 29.509 / 18.069 | 26.034 / 17.466 | 39.2 / 21.7 % | 2.08 | 0.69 / 0.49 | 1.57-1.66 / 0.89-0.98 / 0.63-0.67 |
| var30 (`var=30`: cross device 29.58 um) | 0.238 | 27.024 / 17.466 | 23.553 / 16.799 | 30.7 / 12.6 % | 1.82 | 0.85 / 0.65 | 1.72-1.80 / 1.04-1.16 / 0.84-0.88 |
| var30sch (`var=30,spiral=112`) | 0.202 | 30.166 / 19.103 | 26.235 / 18.351 | 39.2 / 23.4 % | 1.89 | 0.77 / 0.52 | 2.04-2.17 / 1.37-1.59 / 1.05-1.13 |

The varactor is the overlap lever (var30: the extracted 7-8 gap becomes 12.6 % overlap) but lowers R* (its C_min
adds to both ends).  b5a is the only variant whose extracted core covers 17.49-27.75 GHz at typ with 24.9 % overlap (15-16).  Its
schematic short-form decks at the ci corners (`lobench study vco-b5a`, 12 decks; bands 0/15/16/31, five points):

| corner | tuning low-high GHz | overlap 15-16 | KVCO ratio (worst band) | Pout min dBm (where) | amp bottom band V | Idd mA |
|---|---|---|---|---|---|---|
| tt | 18.119-31.796 | 44.8 % | 1.70 (31) | **-0.02** (band 0, 31.8 GHz) | 0.38 | 14.5-15.1 |
| ss_wcs_wcs_wcs_85_lo | 17.368-31.767 | 37.5 % | **19.3** (31) | **-15.06** (band 31) | **0.09-0.12** | 12.7-14.0 |
| ff_bcs_bcs_bcs_m40_hi | **18.976**-31.736 | 42.8 % | **2.74** (31) | +1.14 | 0.49 | 15.3-16.2 |

b5a's layout (5 bits, 101 um spiral) is drawable as generated: the dev test `vco_variant_layout_signoff` for that
variant (removed in issue 15, git keeps it at commit 2450c4a): 159 x 284 um, DRC clean (18 s), LVS
Match, 70 fingers merged, npn fixes on both pair devices, RC ground fix (tp 56.98 -> 27.97 fF), guard-ring script
clean, 24 s; `vco_variant_layout_faults`: control Match, tail short LVS Mismatch, bank spacing DRC TM1.b 5, ring
deleted GR.1: all caught, 19 s.  Its schematic fails:

FAIL on four rows: ss output power and KVCO ratio (the bottom band hardly oscillates at ss: the small swing no
longer smooths the varactor's C-V), ff tuning_low (18.98 > 18.75: the schematic bottom sits 3.6 % above the
extracted one), and typ/ss output power at band 0 (the buffer's L-match is centred near 22 GHz; the schematic
band 0 now runs at 30-32 GHz).  More tail current at ss (`tail=30` / `tail=38`, `VCO_CORNERS=ss_wcs_wcs_wcs_85_lo`):

| tail | core tail mA | ss bottom band amp V | ss KVCO ratio | ss Pout min dBm (band 31 / band 0) | ss top GHz | Idd mA |
|---|---|---|---|---|---|---|
| 22 (b5a) | 6.6 | 0.09-0.12 | 19.3 | -15.06 / -1.22 | 31.77 | 12.7-14.0 |
| 30 | 9.0 | 0.29-0.31 | 5.76 | -3.64 / -0.84 | 30.51 | 14.6-15.9 |
| 38 | 11.4 | 0.37-0.38 | 2.58 | -1.06 / -0.70 | 29.65 | 16.4-17.5 |

Even +4.8 mA in the core (about +6 mW at ff, against a PLL budget of about 29.9 of 30 mW as estimated in the vco-cross notes, not re-measured) leaves ss output
power and KVCO ratio failing, and the larger swing pulls the top down by 6.7 % at ss (the extracted top would
follow below 27.5 GHz).

b5b (`bits=5,lsb=3.9,sw=9,spiral=100,tail=28`: wider switches for the bottom band's Q, 8.4 mA tail) at ss / ff
(`VCO_CORNERS=ss_wcs_wcs_wcs_85_lo,ff_bcs_bcs_bcs_m40_hi`, 8 decks): ss tuning 17.486-29.714 GHz, bottom band amp
0.34 V, Pout min -1.76 dBm (band 31; band 0 -0.70 dBm at 29.7 GHz), KVCO ratio 3.22 (band 31); ff tuning
18.715-29.291 GHz (tuning_low passes by 0.2 %), KVCO ratio 1.55, Pout min +1.93 dBm; Idd 14.4-15.5 / 17.1-17.9 mA.
So b5b also fails ss output power and KVCO ratio, and its R* (2.08) is short of 2.27 as well.

So no struct change of this family (L, bank size and bits, switch width, tail) meets
both sign-offs within the power budget: **the layout parasitics (87 fF per side at band 0 after the fix, 32 % of
the schematic band-0 tank) have to come down first**, and the schematic sign-off then needs a bank with more
range per unit of Q (or the schematic and extracted windows brought together, e.g. a schematic that carries the
layout's wiring capacitance, which would be an estimate, not a kit device, and is not done).

**6. Layout levers after the fix** (typ, band 0 top / band 15 bottom; `drop=` on the fixed RC netlist):
(`VCO_VARIANTS="basefix:bands=0+15;notpvssfix:drop=tpvss,sch=basefix,bands=0+15;nobankfix:drop=bank,sch=basefix,
bands=0+15;noxfix:drop=x,sch=basefix,bands=0+15"`, 10 decks)

| extracted deck (RC fixed) | band 0 top GHz | band 15 bottom GHz | KVCO ext band 0 / 15 GHz/V |
|---|---|---|---|
| as extracted | 24.460 | 17.188 | 1.61-1.67 / 0.75-0.78 |
| without tp/tm to vss (28.1 fF per side) | 25.560 (+4.5 %) | 17.497 (+1.8 %) | 1.81-1.89 / 0.82-0.85 |
| without a_k/c_k to vss and b_k | 25.174 (+2.9 %) | 17.155 (-0.2 %) | 1.73-1.83 / 0.75-0.80 |
| without x1p/x1m to vss | 24.747 (+1.2 %) | 17.256 (+0.4 %) | 1.70-1.77 / 0.80-0.81 |
| without the three groups above together | 26.726 (+9.3 %) | 17.501 (+1.8 %) | 2.09-2.18 / 0.86-0.90 |
| without those and tp-tm, tp/tm to a_k/c_k | 27.040 (+10.5 %) | 17.702 (+3.0 %) | 2.16-2.28 / 0.89-0.92 |

(The last two rows: `drop=tpvss+bank+x` and `drop=tpvss+bank+x+tptm+fringe`, 8 decks with the basefix
schematic, 1.5 min wall.)  Each group alone is worth at most 4.5 % at band 0 (27.5 GHz needs +12.4 %); all
three together +9.3 % (26.73 GHz), and with the tank couplings too +10.5 % (27.04 GHz, R* 2.29): even a layout
whose tank, bank-node and x-node wiring had no capacitance at all would leave the top below 27.5 GHz with
today's schematic (the rest, 3.8 %, is the tail, b_k/vtune couplings and R), so the schematic has to gain range
as well.  The bank-node group is the one
that improves the top without lifting the bottom (the bank nodes are grounded when the bits are on); it also
sets the MSB-step excess (item 1).  Layout directions, none tried here: tank bars/spines on TopMetal2 or
shorter (tp/tm to vss), bank-node trunks and the Metal5 plates' fringe to vss (a_k), the x-node crossing on a
higher metal (x1p/x1m).

**7. State.**  `Vco::default()` unchanged (the vco-cross design); layout unchanged.  `LOBENCH_JOBS=3 lobench signoff
vco --short` on this branch: **PASS**, 3 min 12 s wall, 6.5 CPU-min user (machine at load about 10), the same
figures as "State (branch vco-cross)": tuning_low 17.862 / 17.406 / 18.302 GHz, tuning_high 28.118 / 28.448 /
27.672, overlap 16.1 / 14.7 / 15.4 %, KVCO ratio 1.15 / 1.84 / 1.34, output power 1.48 / 0.06 / 2.79 dBm (tt / ss /
ff), phase noise -96.0 dBc/Hz (boost check 3.45x), behavioural model 0.04 % / 1.1 %, core and buffer layouts
pass (the RC ground fix printed in the core's stage).  `lobench signoff vco_layout`
on this branch: DRC clean (28.2 s), LVS Match (6.7 s), 55 fingers merged, npn fixes on both pair devices, RC
ground fix applied (tp 48.66 -> 28.13 fF, tm 48.99 -> 28.35 fF), guard-ring script clean; 36 s wall.  Planted
faults (`lobench faults`, group "vco layout faults", 37 s): control LVS
Match; tail short LVS Mismatch; bank spacing DRC TM1.b 1; ring deleted GR.1: all caught.
**Gating proposal** for the post-layout check in the VCO's short form: its cost is one extraction (5-6 s inside
the layout stage the short form already runs) plus 8 decks, 3.4 CPU-min measured here (about +33 % on the
short form's 10.3 CPU-min); gate it once it passes (today it fails on tuning_high, the 7-8 overlap and the
5 % shift limit, so gating it now turns CI red).  Not gated on this branch.

## Not done

- Layout: the buffer is drawn without its load spiral (see "Output buffer layout"). **The post-layout band
  plan of the core is not met** (vco-recentre, typ, RC double count fixed: band 0 -11.8..-13.0 %, top 24.46 GHz
  against 27.5, overlap 7-8 -5.7 %; no struct variant meets both sign-offs within the power budget, see
  "Re-centring study"; before the fix, vco-cross: band 0 -14..-16 %, top 23.7 GHz, overlap 7-8 -6.5 %, see
  "State (branch vco-cross)"; vco-post with the direct varactor: band 0 -13..-15 %, top 24.1 GHz; the ci
  corners were not re-run after vco-post; re-centring needs a tank/core redesign, see "Post-layout
  tuning"); series R is extracted on tp/tm only.
- KVCO ratio: met in schematic by the drawn cross varactor (1.15 / 1.84 / 1.34 at tt / ss / ff), thin
  margins (ss output power +0.06 dBm at band 15, ff band top 27.67 GHz). The long form (16 bands x 5
  points) has not been run on it. The feed's baseband noise is not in the phase-noise bench (hand
  estimate about -94 dBc/Hz in all, "Phase-noise cost of the feed").
- The phase-noise boost check fails (2.98x against 3-5x, see "Phase noise"), so `vco_phase_noise_typ`
  and the short sign-off fail on it.
- Phase noise is measured at typ only (the spec row asks for the ci corners); one oscillator run costs
  about 8 CPU-minutes (8 ns, 0.2 ps step, noise samples every 2 ps), 4 runs per corner.

## Stability of the tail mirrors (issue 13, branch loops-other)

`cells/vco/stability.rs`, part of `lobench signoff vco` (short and long, the same 11 corners): the core's
`Xmr` (iref, x22 tail) and the buffer's `Xmr` (ibias, x80), each broken at its net with
`loopgain::break_net` (drain on the driver side; gates and the pin with the bench's ideal `Iref`/`Ibb`
on the load side), in `bench::testbench` (band 0, vtune 0.6 V: the loops do not see them) at its DC
operating point.  AC only: in a transient the core oscillates and its tail swing hides a kick's ring.
Measured at `vco_stability` (ci + ss/ff x -40/85 C x lo/hi): core_mirror PM 91.6-92.6 deg, GM >= 29.8 dB,
T(0) 25.9-28.7 dB, fc 193-309 MHz; buf_mirror PM 91.9-92.6 deg, GM >= 46.2 dB, fc 8.6-15 MHz.  The HBT,
resistor and MIM corners moved the PMs by < 0.1 deg (192-corner survey).  Cost 6.2 CPU-s (0.6 s a deck).
Planted (lib test): the core's diode device fed through 14 kohm with 2.4 pF MIMs at its gate and on
`iref`: PM 33.9 deg, fails the row; the buffer's loop passes.
