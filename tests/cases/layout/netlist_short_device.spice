** A core netlist whose pair device lacks its bulk net
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
XMPAIRP outp outn tail vss sg13_lv_nmos w=146.4u l=0.13u ng=30 m=1
XMPAIRN outn outp tail sg13_lv_nmos w=146.4u l=0.13u ng=30 m=1
.ends
