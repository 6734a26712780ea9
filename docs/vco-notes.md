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
- **Varactor**: thin-oxide sg13_lv_nmos per side (80 um, l 0.13 um), gate on the tank, source/drain on
  vtune (inversion-mode MOS varactor). **Why not sg13_hv_svaricap**: measured in ngspice at 20 GHz with its
  gates at the tank's 1.2 V its differential C moves only 39.9 -> 37.3 fF over well voltage 0-0.9 V
  (Nx = 10); with the gates at 0 V it moves 34.7 -> 25.3 fF over 0-0.9 V, which needs AC coupling and a
  bias network. The lv nmos moves 8.0 -> 4.7 fF per 10 um over vtune 0.3 -> 0.9 V (Q 50-80).
- **Tuning voltage**: 0.3-0.9 V, the charge pump's compliance range.
- **Buffer**: npn pair (Nx 4) AC-coupled from the tank (5 x 5 um MIM, about halving the swing so the pair
  does not saturate), bases at 0.92 VDD from an rppd divider, tail 14 mA (nmos mirror 140 x 100 uA),
  centre-tapped 2-turn spiral load (w 6, s 2, outer 140 um, 0.96 nH, SRF 48 GHz) to VDD; drives 50 ohm
  differentially (the bench's ideal 50 ohm resistor).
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

RESULTS_TUNING

## Output power and current

RESULTS_POWER

## Phase noise

Method (cells/vco/pnoise.rs): (1) static case = same devices and bias with the pair's bases on a DC
source (no loop gain); `.noise` with a 1 A AC source across the tank gives the tank-equivalent noise
current i_n at f0 (tank losses + pair shot noise + tail). Both pair devices carry half the tail here, as
at the zero crossing of the oscillation, so this over-states the pair's noise averaged over a cycle
(conservative). (2) `trnoise` rms NA = i_n / sqrt(2 NT) (one-sided density 2 NA^2 NT). (3) Check: the
static case in transient with only that source gives rms v(tp,tm), compared with the `.noise` integral
over 1-100 GHz. (4) The oscillator with the source boosted 100x in power (so the phase walk stands above
the simulator's timing noise; the 1/f^2 phase noise is linear in the noise power, the result is divided
by 100) runs 3.5 ns; from the rising zero crossings t_k, var(t_{k+m} - t_k) = c m T, and
L(df) = f0^2 c / df^2 (Demir 2000; Hajimiri & Lee 1998), reported at 1 MHz. Typ corner only (the
transient is slow).

RESULTS_PN

## Behavioural model (Verilog-A)

`cells/vco/va.rs`: per band f(vt) = f0 + k1 (vt - 0.6) + k2 (vt - 0.6)^2, amplitude = the band's mean
tank amplitude; the phase is `idt(f)` on an internal node (`tran ... uic`). The band code is read from
the bit voltages. Fitted on the transistor curves of the same run; bands not simulated take the nearest
fitted band (the short form fits 4 bands only; the lock bench needs the long form's 16).
The check compares model and transistor at the curves' points (3 per band). In the short form those are
the fit points, so it checks the model's implementation (code decoding, idt, clamping), not its
interpolation. Output: build/vco_va/vco_beh.va (compile with `openvaf vco_beh.va`, `pre_osdi vco_beh.osdi`).

RESULTS_VA

## Not done

- Layout (spiral, pair, tail, bank, buffer, guard ring), DRC/LVS/extraction and the guard-ring rule
  script: not started.
- Corners: the `ci` set for vco_tuning / vco_output / vco_phase_noise is not in spec/corners.toml yet; the
  code falls back to typ with a message. Suggested (hand analysis): tt typ 27 nom; ss wcs wcs wcs 85 lo
  (low gm, high C: low end of the range, lowest power); ff bcs bcs bcs m40 hi (high end).
