# Sign-off configuration whose row sweeps a condition that the decks lack

include = "signoff/vco_core.limits.toml"

[[spec]]
name = "tuning_pole"
figure = "tuning.tuning_pole_mhz"
min = 50
unit = "MHz"
at = {nokit_load = ["1p", "4p"]}
