* A finger that carries a multiplier already
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1u l=0.13u m=2
.ends
