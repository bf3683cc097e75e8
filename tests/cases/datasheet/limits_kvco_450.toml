# VCO core limits with kvco at 450 MHz/V

kind = "analog"
kit = "ihp-sg13g2"

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40
res = "bcs"
cap = "bcs"

# Tuning range
[[spec]]
name = "coverage_low"
figure = "bands.fmin_ghz"
max = 4.5
unit = "GHz"
cell = "vco_core"
about = "lowest frequency reached by any of the eight sub-bands, Vtune 0 to 1.2 V"

[[spec]]
name = "coverage_high"
figure = "bands.fmax_ghz"
min = 6.0
unit = "GHz"
cell = "vco_core"
about = "highest frequency reached by any of the eight sub-bands, Vtune 0 to 1.2 V"

[[spec]]
name = "overlap"
figure = "bands.overlap_min_pct"
min = 10
unit = "%"
cell = "vco_core"
about = "least overlap of two sub-bands adjacent in frequency, as a share of the wider one; positive overlap makes the coverage continuous"

[[spec]]
name = "spacing"
figure = "bands.spacing_dev_pct"
max = 25
unit = "%"
cell = "vco_core"
about = "largest deviation of a capacitor-code step between sub-band centres from the mean step of its inductor state"

[[spec]]
name = "kvco"
figure = "bands.kvco_max_mhz_per_v"
max = 450
unit = "MHz/V"
cell = "vco_core"
about = "largest slope of frequency against Vtune over 0.1 V steps from 0 to 1.2 V, in every sub-band"

# Supply and start-up
[[spec]]
name = "core_current"
figure = "startup.idd_max_ma"
max = 4.0
unit = "mA"
cell = "vco_core"
about = "average current drawn by the core and its bias branch in steady oscillation, worst sub-band"

[[spec]]
name = "startup"
figure = "startup.vpp_min_v"
min = 0.6
unit = "V"
cell = "vco_core"
about = "differential peak-to-peak swing 20 ns after enable rises, worst sub-band at Vtune 0 and 1.2 V"

[[spec]]
name = "startup_gain"
figure = "startup.loop_gain_min"
min = 2.0
cell = "vco_core"
about = "small-signal loop gain at the balanced point, one plus the ratio of the envelope growth rate with en high to the ring-down rate with en low, worst sub-band"

[[spec]]
name = "startup_mismatch"
figure = "startup.vpp_min_v"
min = 0.6
unit = "V"
cell = "vco_core"
samples = 10
about = "the start-up row under device mismatch, for every sample"

# Stretch
[[spec]]
name = "phase_noise"
figure = "noise.pn_1mhz_dbc"
max = -105
unit = "dBc/Hz"
cell = "vco_core"
stretch = true
about = "phase noise at 1 MHz offset from 5.5 GHz, from trnoise sources sized by a noise analysis"

[[spec]]
name = "buffer_swing"
figure = "buffer.vpp_mv"
min = 300
unit = "mV"
cell = "vco_core"
stretch = true
about = "differential swing of the CML buffer into 50 fF of sampler load on each output, worst sub-band"

[[spec]]
name = "device_stress"
figure = "startup.stress_max_v"
max = 1.5
unit = "V"
cell = "vco_core"
stretch = true
about = "largest drain-source voltage of the pair and largest gate-to-channel voltage of the pair and the varactors in steady oscillation, from node voltages, worst sub-band"
