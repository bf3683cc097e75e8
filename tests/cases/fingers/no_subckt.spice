* Device lines with no subcircuit around them
X0 d g s vss sg13_lv_nmos w=1u l=0.13u
