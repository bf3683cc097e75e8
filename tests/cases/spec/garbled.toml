# Specification with a broken table header

kit = "ihp-sg13g2"

[supply
nominal_v = 1.2
min_v = 1.14
max_v = 1.26
