* A finger that lacks its body net
.subckt cell d g s vss
X0 d g s sg13_lv_nmos w=1u l=0.13u
.ends
