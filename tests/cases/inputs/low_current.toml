# Clock oscillator specification with a core current of 0.1 mA

# Each limit is an inline table with its sense (min or max), its unit and the
# rows of signoff/vco_core.limits.toml that it matches. tests/test_spec.py holds
# every limit equal to that file.

kit = "ihp-sg13g2"

# Supply
[supply]
nominal_v = 1.2
min_v = 1.14
max_v = 1.26
core_current = { max = 0.1, unit = "mA", rows = ["core_current"] }

# Temperature range
[temperature]
min_c = -40
max_c = 125

# Tuning voltage
# The bands bench holds vtune at each of the evenly spaced levels in turn.
[vtune]
min_v = 0.0
max_v = 1.2
levels = 13

# Tail reference current
# The clock-recovery chip's bias generator supplies ibias proportional to
# absolute temperature. current_ua holds at at_temp_c and scales with kelvin.
[ibias]
current_ua = 50.0
at_temp_c = 27
law = "ptat"

# Loads
# The buffer input capacitance is an estimate for a CML input device of about
# 10 um with its wiring. It stands until the buffer is drawn in the next release.
[load]
buffer_input_ff = 20.0
buffer_input_estimated = true
sampler_ff = 50.0

# Tuning range
[bands]
fmin = { max = 4.5, unit = "GHz", rows = ["coverage_low"] }
fmax = { min = 6.0, unit = "GHz", rows = ["coverage_high"] }
overlap = { min = 10.0, unit = "%", rows = ["overlap"] }
spacing = { max = 25.0, unit = "%", rows = ["spacing"] }
kvco = { max = 400.0, unit = "MHz/V", rows = ["kvco"] }

# Start-up
# loop_gain_target is the sizing's aim in the sub-band with the lowest tank Q
# at the ss corner. It sits above the row's limit to leave margin.
[startup]
after_enable_ns = 20.0
swing = { min = 0.6, unit = "V", rows = ["startup", "startup_mismatch"] }
mismatch_samples = 10
loop_gain = { min = 2.0, rows = ["startup_gain"] }
loop_gain_target = 2.5

# Stretch rows
[stretch]
phase_noise = { max = -105.0, unit = "dBc/Hz", rows = ["phase_noise"] }
phase_noise_carrier_ghz = 5.5
phase_noise_offset_mhz = 1.0
buffer_swing = { min = 300.0, unit = "mV", rows = ["buffer_swing"] }
device_stress = { max = 1.5, unit = "V", rows = ["device_stress"] }

# Corners
[[corner]]
name = "tt"
process = "tt"
vdd_v = 1.2
temp_c = 27
res = "typ"
cap = "typ"

[[corner]]
name = "ss"
process = "ss"
vdd_v = 1.2
temp_c = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd_v = 1.2
temp_c = -40
res = "bcs"
cap = "bcs"
