# Sign-off configuration whose row sweeps the supply with a text

include = "signoff/vco_core.limits.toml"

[[spec]]
name = "tuning_pole"
figure = "tuning.tuning_pole_mhz"
min = 50
unit = "MHz"
at = {vdd = ["1.2"]}
