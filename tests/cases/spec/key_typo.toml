# The one specification table of the lobench PLL (LO for the W-band frequency extension module,
# turkmen2018 ch. 3).  `brief` is the brief's figure and is always printed beside the limit.
# A limit may be revised once, at milestone 1, from docs/hand-analysis.md: add a [row.revision]
# table with the new min/max and a reason pointing at the analysis.  Keys: see src/spec/mod.rs.

[[row]]
key = "tuning_low"
title = "Tuning range, low end (all bands)"
unit = "GHz"
max = 18.75
brief = "covers 18.75-27.5 GHz"
bench = "vco_tuning"
corners = "ci"

[[row]]
key = "tuning_high"
title = "Tuning range, high end (all bands)"
unit = "GHz"
min = 27.5
brief = "covers 18.75-27.5 GHz"
bench = "vco_tuning"
corners = "ci"

[[row]]
key = "band_overlap"
title = "Overlap between neighbouring bands (min)"
unit = "%"
min = 10.0
brief = ">= 10 %"
bench = "vco_tuning"
corners = "ci"

[[row]]
key = "kvco_ratio"
title = "KVCO max/min within a band"
unit = "ratio"
max = 2.0
brief = "<= 2:1"
bench = "vco_tuning"
corners = "ci"

[[row]]
key = "pump_current"
title = "Pump current, up and down, at 0.6 V"
unit = "uA"
min = 90.0
max = 110.0
brief = "100 uA"
bench = "cp_mismatch"
corners = "ci"

[[row]]
key = "pump_mismatch"
title = "|Iup-Idn|/100 uA, worst over 0.3-0.9 V"
unit = "%"
max = 2.0
brief = "<= 2 %"
bench = "cp_mismatch"
corners = "ci"

[[row]]
key = "pfd_dead_zone"
title = "PFD dead zone (wrong-signed or lost charge)"
unit = "ps"
max = 0.0
brief = "none"
bench = "pfd_deadzone"
corners = "ci"

[[row]]
key = "ref_spur"
title = "Reference spur at 1.5625 MHz offset"
unit = "dBc"
max = -50.0
brief = "<= -50 dBc"
bnech = "pll_spur"
corners = "ci"

[[row]]
key = "phase_noise"
title = "Phase noise at 1 MHz offset, 20 GHz"
unit = "dBc/Hz"
max = -90.0
brief = "<= -90 dBc/Hz"
bench = "vco_phase_noise"
corners = "ci"

[[row]]
key = "lock_time"
title = "Lock time (simulated)"
unit = "us"
max = 10.0
brief = "<= 10 us"
bench = "pll_lock"
corners = "ci"

[[row]]
key = "output_power"
title = "Output power into 50 ohm"
unit = "dBm"
min = 0.0
brief = ">= 0 dBm"
beside = "thesis LO drive 3 dBm"
bench = "vco_output"
corners = "ci"

[[row]]
key = "total_power"
title = "Total power, all blocks"
unit = "mW"
max = 30.0
brief = "<= 30 mW"
bench = "pll_power"
corners = "ci"

[[row]]
key = "area"
title = "Area of the laid-out PLL"
unit = "mm2"
max = 0.5
brief = "<= 0.5 mm2"
bench = "pll_area"
corners = "typ"
