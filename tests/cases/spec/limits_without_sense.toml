# Limits whose kvco row has neither min nor max

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"

[[spec]]
name = "kvco"
figure = "bands.kvco_max_mhz_per_v"
limit = 400
unit = "MHz/V"
cell = "vco_core"
