# lobench PLL datasheet

Written by `make` (`lobench datasheet`) from the figures of the last run, commit `811924e`.
Limits from `spec/pll.toml`; the brief's figure is printed beside each; revisions point into
`docs/hand-analysis.md`.  min/typ/max are over the corners run (typ = tt_typ_typ_typ_27_nom).

| row | quantity | limit | brief | view | min | typ | max | corners | worst margin | result |
|---|---|---|---|---|---|---|---|---|---|---|
| tuning_low | Tuning range, low end (all bands) | <= 18.75 GHz | covers 18.75-27.5 GHz | Schematic | 17.7241 | 18.1497 | 18.5611 | 3 | +0.1889 | pass |
| tuning_high | Tuning range, high end (all bands) | >= 27.5 GHz | covers 18.75-27.5 GHz | Schematic | 27.8297 | 28.4151 | 28.6257 | 3 | +0.3297 | pass |
| band_overlap | Overlap between neighbouring bands (min) | >= 10 % | >= 10 % | Schematic | 23.9117 | 38.3072 | 38.8702 | 3 | +13.9117 | pass |
| kvco_ratio | KVCO max/min within a band | <= 2 ratio | <= 2:1 | Schematic | 1.7029 | 1.7029 | 6.3125 | 3 | -4.3125 | **FAIL** |
| pump_current | Pump current, up and down, at 0.6 V | 90..110 uA | 100 uA | Schematic | 100.1180 | 100.6770 | 101.1230 | 5 | +8.8770 | pass |
| pump_current | Pump current, up and down, at 0.6 V | 90..110 uA | 100 uA | Extracted | 99.9412 | 100.5340 | 100.9530 | 5 | +9.0470 | pass |
| pump_mismatch | |Iup-Idn|/100 uA, worst over 0.3-0.9 V | <= 2 % | <= 2 % | Schematic | 0.9932 | 0.9932 | 1.5019 | 5 | +0.4981 | pass |
| pump_mismatch | |Iup-Idn|/100 uA, worst over 0.3-0.9 V | <= 2 % | <= 2 % | Extracted | 0.9773 | 0.9773 | 1.8161 | 5 | +0.1839 | pass |
| pfd_dead_zone | PFD dead zone (wrong-signed or lost charge) | <= 0 ps | none | Schematic | 0.0000 | 0.0000 | 100.0000 | 3 | -100.0000 | **FAIL** |
| pfd_dead_zone | PFD dead zone (wrong-signed or lost charge) | <= 0 ps | none | Extracted | 0.0000 | 0.0000 | 0.0000 | 1 | +0.0000 | pass |
| ref_spur | Reference spur at 1.5625 MHz offset | <= -50 dBc | <= -50 dBc | Schematic | -69.2944 | -69.2944 | -44.2121 | 3 | -5.7879 | **FAIL** |
| ref_spur | Reference spur at 1.5625 MHz offset | <= -50 dBc | <= -50 dBc | Extracted | -74.1293 | -74.1293 | -57.1255 | 3 | +7.1255 | pass |
| phase_noise | Phase noise at 1 MHz offset, 20 GHz | <= -90 dBc/Hz | <= -90 dBc/Hz | Schematic | -94.9964 | -94.5955 | -94.5477 | 5 | +4.5477 | pass |
| lock_time | Lock time (simulated) | <= 60 us | <= 10 us | Schematic | 44.8000 | 55.6800 | 67.8400 | 3 | -7.8400 | **FAIL** |
| output_power | Output power into 50 ohm | >= 0 dBm | >= 0 dBm (thesis LO drive 3 dBm) | Schematic | 0.2054 | 1.6544 | 2.2096 | 3 | +0.2054 | pass |
| total_power | Total power, all blocks | <= 30 mW | <= 30 mW | Schematic | 24.1284 | 24.1284 | 28.4896 | 3 | +1.5104 | pass |
| area | Area of the laid-out PLL | <= 0.5 mm2 | <= 0.5 mm2 | Extracted | 0.8153 | 0.8153 | 0.8153 | 1 | -0.3153 | **FAIL** |

13 rows; 5 failing; 0 not measured yet.

## Revised limits

- `lock_time`: brief <= 10 us -> <= 60 us (docs/hand-analysis.md#lock_time: f_ref = 1.5625 MHz and a 3.6x KVCO/N spread force a ~50 kHz crossover; 0.3 % to 10 ppm takes 49-54 us)

## Figures per corner

| row | bench | corner | view | value | margin |
|---|---|---|---|---|---|
| pump_current | cp_mismatch | tt_typ_typ_typ_27_nom | Schematic | 100.6770 uA | +9.3230 |
| pump_current | cp_mismatch | tt_typ_typ_typ_27_nom | Schematic | 100.4540 uA | +9.5460 |
| pump_mismatch | cp_mismatch | tt_typ_typ_typ_27_nom | Schematic | 0.9932 % | +1.0068 |
| pump_current | cp_mismatch | ss_typ_typ_typ_85_lo | Schematic | 100.2190 uA | +9.7810 |
| pump_current | cp_mismatch | ss_typ_typ_typ_85_lo | Schematic | 100.2430 uA | +9.7570 |
| pump_mismatch | cp_mismatch | ss_typ_typ_typ_85_lo | Schematic | 1.5019 % | +0.4981 |
| pump_current | cp_mismatch | ff_typ_typ_typ_m40_hi | Schematic | 101.1230 uA | +8.8770 |
| pump_current | cp_mismatch | ff_typ_typ_typ_m40_hi | Schematic | 100.5380 uA | +9.4620 |
| pump_mismatch | cp_mismatch | ff_typ_typ_typ_m40_hi | Schematic | 1.3642 % | +0.6358 |
| pump_current | cp_mismatch | sf_typ_typ_typ_85_lo | Schematic | 100.5310 uA | +9.4690 |
| pump_current | cp_mismatch | sf_typ_typ_typ_85_lo | Schematic | 100.3510 uA | +9.6490 |
| pump_mismatch | cp_mismatch | sf_typ_typ_typ_85_lo | Schematic | 1.2139 % | +0.7861 |
| pump_current | cp_mismatch | fs_typ_typ_typ_m40_lo | Schematic | 100.1180 uA | +9.8820 |
| pump_current | cp_mismatch | fs_typ_typ_typ_m40_lo | Schematic | 100.3230 uA | +9.6770 |
| pump_mismatch | cp_mismatch | fs_typ_typ_typ_m40_lo | Schematic | 1.1222 % | +0.8778 |
| pump_current | cp_mismatch | tt_typ_typ_typ_27_nom | Extracted | 100.5340 uA | +9.4660 |
| pump_current | cp_mismatch | tt_typ_typ_typ_27_nom | Extracted | 100.3700 uA | +9.6300 |
| pump_mismatch | cp_mismatch | tt_typ_typ_typ_27_nom | Extracted | 0.9773 % | +1.0227 |
| pump_current | cp_mismatch | ss_typ_typ_typ_85_lo | Extracted | 100.0850 uA | +9.9150 |
| pump_current | cp_mismatch | ss_typ_typ_typ_85_lo | Extracted | 100.1630 uA | +9.8370 |
| pump_mismatch | cp_mismatch | ss_typ_typ_typ_85_lo | Extracted | 1.8161 % | +0.1839 |
| pump_current | cp_mismatch | ff_typ_typ_typ_m40_hi | Extracted | 100.9530 uA | +9.0470 |
| pump_current | cp_mismatch | ff_typ_typ_typ_m40_hi | Extracted | 100.4420 uA | +9.5580 |
| pump_mismatch | cp_mismatch | ff_typ_typ_typ_m40_hi | Extracted | 1.3369 % | +0.6631 |
| pump_current | cp_mismatch | sf_typ_typ_typ_85_lo | Extracted | 100.4000 uA | +9.6000 |
| pump_current | cp_mismatch | sf_typ_typ_typ_85_lo | Extracted | 100.2750 uA | +9.7250 |
| pump_mismatch | cp_mismatch | sf_typ_typ_typ_85_lo | Extracted | 1.5010 % | +0.4990 |
| pump_current | cp_mismatch | fs_typ_typ_typ_m40_lo | Extracted | 99.9412 uA | +9.9412 |
| pump_current | cp_mismatch | fs_typ_typ_typ_m40_lo | Extracted | 100.2170 uA | +9.7830 |
| pump_mismatch | cp_mismatch | fs_typ_typ_typ_m40_lo | Extracted | 1.2104 % | +0.7896 |
| pfd_dead_zone | pfd_deadzone | tt_typ_typ_typ_27_nom | Schematic | 0.0000 ps | +0.0000 |
| pfd_dead_zone | pfd_deadzone | ss_typ_typ_typ_85_lo | Schematic | 0.0000 ps | +0.0000 |
| pfd_dead_zone | pfd_deadzone | ff_typ_typ_typ_m40_hi | Schematic | 100.0000 ps | -100.0000 |
| pfd_dead_zone | pfd_deadzone | tt_typ_typ_typ_27_nom | Extracted | 0.0000 ps | +0.0000 |
| ref_spur | pll_spur | tt_typ_typ_typ_27_nom | Extracted | -74.1293 dBc | +24.1293 |
| ref_spur | pll_spur | ff_typ_typ_typ_85_hi | Extracted | -57.1255 dBc | +7.1255 |
| ref_spur | pll_spur | sf_typ_typ_typ_85_lo | Extracted | -73.1132 dBc | +23.1132 |
| ref_spur | pll_spur | tt_typ_typ_typ_27_nom | Schematic | -69.2944 dBc | +19.2944 |
| ref_spur | pll_spur | ff_typ_typ_typ_85_hi | Schematic | -44.2121 dBc | -5.7879 |
| ref_spur | pll_spur | sf_typ_typ_typ_85_lo | Schematic | -62.5890 dBc | +12.5890 |
| total_power | pll_power | tt_typ_typ_typ_27_nom | Schematic | 24.1284 mW | +5.8716 |
| total_power | pll_power | ff_bcs_bcs_bcs_85_hi | Schematic | 28.4896 mW | +1.5104 |
| total_power | pll_power | ff_bcs_bcs_bcs_m40_hi | Schematic | 27.8838 mW | +2.1162 |
| area | pll_area | tt_typ_typ_typ_27_nom | Extracted | 0.8153 mm2 | -0.3153 |
| lock_time | pll_lock | tt_typ_typ_typ_27_nom | Schematic | 55.6800 us | +4.3200 |
| lock_time | pll_lock | ss_wcs_wcs_wcs_85_lo | Schematic | 67.8400 us | -7.8400 |
| lock_time | pll_lock | ff_bcs_bcs_bcs_m40_hi | Schematic | 44.8000 us | +15.2000 |
| phase_noise | pll_phase_noise | tt_typ_typ_typ_27_nom | Schematic | -94.5955 dBc/Hz | +4.5955 |
| phase_noise | pll_phase_noise | ss_typ_typ_typ_85_lo | Schematic | -94.5477 dBc/Hz | +4.5477 |
| phase_noise | pll_phase_noise | ff_typ_typ_typ_m40_hi | Schematic | -94.6497 dBc/Hz | +4.6497 |
| phase_noise | pll_phase_noise | sf_typ_typ_typ_85_lo | Schematic | -94.5504 dBc/Hz | +4.5504 |
| phase_noise | pll_phase_noise | fs_typ_typ_typ_85_lo | Schematic | -94.5499 dBc/Hz | +4.5499 |
| tuning_low | vco_tuning | tt_typ_typ_typ_27_nom | Schematic | 18.1497 GHz | +0.6003 |
| tuning_high | vco_tuning | tt_typ_typ_typ_27_nom | Schematic | 28.4151 GHz | +0.9151 |
| band_overlap | vco_tuning | tt_typ_typ_typ_27_nom | Schematic | 38.3072 % | +28.3072 |
| kvco_ratio | vco_tuning | tt_typ_typ_typ_27_nom | Schematic | 1.7029 ratio | +0.2971 |
| output_power | vco_output | tt_typ_typ_typ_27_nom | Schematic | 1.6544 dBm | +1.6544 |
| tuning_low | vco_tuning | ss_wcs_wcs_wcs_85_lo | Schematic | 17.7241 GHz | +1.0259 |
| tuning_high | vco_tuning | ss_wcs_wcs_wcs_85_lo | Schematic | 28.6257 GHz | +1.1257 |
| band_overlap | vco_tuning | ss_wcs_wcs_wcs_85_lo | Schematic | 23.9117 % | +13.9117 |
| kvco_ratio | vco_tuning | ss_wcs_wcs_wcs_85_lo | Schematic | 6.3125 ratio | -4.3125 |
| output_power | vco_output | ss_wcs_wcs_wcs_85_lo | Schematic | 0.2054 dBm | +0.2054 |
| tuning_low | vco_tuning | ff_bcs_bcs_bcs_m40_hi | Schematic | 18.5611 GHz | +0.1889 |
| tuning_high | vco_tuning | ff_bcs_bcs_bcs_m40_hi | Schematic | 27.8297 GHz | +0.3297 |
| band_overlap | vco_tuning | ff_bcs_bcs_bcs_m40_hi | Schematic | 38.8702 % | +28.8702 |
| kvco_ratio | vco_tuning | ff_bcs_bcs_bcs_m40_hi | Schematic | 2.8042 ratio | -0.8042 |
| output_power | vco_output | ff_bcs_bcs_bcs_m40_hi | Schematic | 2.2096 dBm | +2.2096 |
| phase_noise | vco_phase_noise | tt_typ_typ_typ_27_nom | Schematic | -94.9964 dBc/Hz | +4.9964 |
## Monte Carlo yield (pump mismatch)

200 fixed-seed mismatch samples at tt_typ_typ_typ_27_nom: 190 pass `pump_mismatch` (0 simulation failures, counted as failures): yield 0.95000, 95 % interval 0.91042..0.97262; mismatch at 0.6 V mean 0.20224 %, sigma 0.62202 %; worst over 0.3-0.9 V mean 1.22682 %, sigma 0.40810 %.

## Plots

![cp_mc_hist_200.svg](plots/cp_mc_hist_200.svg)
![cp_mc_hist_40.svg](plots/cp_mc_hist_40.svg)
![cp_mc_hist_500.svg](plots/cp_mc_hist_500.svg)
![cp_mismatch.svg](plots/cp_mismatch.svg)
![pll_lock.svg](plots/pll_lock.svg)
![pll_phase_noise.svg](plots/pll_phase_noise.svg)


## pll_area

Bounding box of the whole laid-out PLL (`cells/pll/layout.rs`, kit stdcells included): 958.9 x 850.2 um = **0.8153 mm2** (limit 0.5 mm2).

- In it, drawn: vco, cp, pfd, divider, loop_filter.
- In it as empty reserved slots (sizes guessed, not drawn): slot_vco_buffer (150 x 150 um reserved, not drawn).
- Floor plan kept (smallest of the routable candidates): upper [vco | cp | pfd], lower [slot_vco_buffer | divider | loop_filter].
- Candidates tried:
  - upper [vco | divider/loop_filter | pfd], lower [slot_vco_buffer | cp]: 0.9756 mm2
  - upper [vco | cp/divider/loop_filter | pfd], lower [slot_vco_buffer]: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | cp/loop_filter/divider | pfd], lower [slot_vco_buffer]: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | divider/cp/loop_filter | pfd], lower [slot_vco_buffer]: 1.2841 mm2
  - upper [vco | loop_filter/cp/divider | pfd], lower [slot_vco_buffer]: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | divider/loop_filter/cp | pfd], lower [slot_vco_buffer]: 1.2841 mm2
  - upper [vco | divider/loop_filter | cp | pfd], lower [slot_vco_buffer]: 1.2200 mm2
  - upper [vco | divider/loop_filter | pfd], lower [slot_vco_buffer/cp]: 0.9875 mm2
  - upper [vco | cp/loop_filter | pfd], lower [slot_vco_buffer | divider]: 1.0747 mm2
  - upper [vco | loop_filter/cp | pfd], lower [slot_vco_buffer | divider]: 1.0966 mm2
  - upper [vco | cp | pfd], lower [slot_vco_buffer | divider | loop_filter]: 0.8153 mm2
  - upper [vco | cp/divider | pfd], lower [slot_vco_buffer | loop_filter]: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | cp/loop_filter | pfd], lower [slot_vco_buffer/divider]: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | slot_vco_buffer | cp/divider/loop_filter | pfd], lower []: not routable (divider carries the RF net div_inn but is not next to the channel)
  - upper [vco | slot_vco_buffer | cp/loop_filter/divider | pfd], lower []: not routable (divider carries the RF net div_inn but is not next to the channel)
- Blocks and their bounding boxes [um]:
  - vco: 165.2 x 299.2 = 0.0494 mm2
  - cp: 726.3 x 362.1 = 0.2630 mm2
  - pfd: 51.0 x 16.5 = 0.0008 mm2
  - divider: 359.1 x 240.0 = 0.0862 mm2
  - loop_filter: 370.8 x 443.6 = 0.1645 mm2
- Checks of this layout: DRC clean (111.5 s); deep LVS Match.
