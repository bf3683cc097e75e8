# Sign-off configuration with a broken row table

include = "signoff/vco_core.limits.toml"

[[spec
name = "tuning_pole"
figure = "tuning.tuning_pole_mhz"
min = 50
