** A netlist that holds no subcircuit vco_core
.subckt vco_other a b
XR1 a b vss rppd w=0.5u l=5.6u m=1 b=0
.ends
