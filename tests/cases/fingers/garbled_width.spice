* A finger whose width cannot be read
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=wide l=0.13u
.ends
