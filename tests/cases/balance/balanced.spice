* Balanced tank and taps, 70 fF on each tank node and 130 fF on each tap
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 40e-15
Cw1 outp__a2 tail 10e-15
Cw2 outn__b1 vss 41e-15
Cw3 outn tail__e1 9e-15
Cw4 outp outn 20e-15
Cw5 tapp__c1 vdd 100e-15
Cw6 tapn__d1 vdd 100e-15
Cw7 tapp tapn 30e-15
Cw8 outp__a1 outp__a2 5e-15
.ends
