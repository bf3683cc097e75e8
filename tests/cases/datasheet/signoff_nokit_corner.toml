# Sign-off configuration whose row names a corner that the specification lacks

include = "signoff/vco_core.limits.toml"

[[spec]]
name = "tuning_pole"
figure = "tuning.tuning_pole_mhz"
min = 50
unit = "MHz"
corners = ["tt", "nokit_hot"]
