* outp 99.005 fF against outn 100.995 fF, 1.99 % of their mean, and taps of 300 and 297 fF
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 49.005e-15
Cw1 outp__a2 tail 20e-15
Cw2 outp outn 25e-15
Cw3 net_1_2 outp__a1 5e-15
Cw4 outp__a1 outp__a2 9e-15
Cw5 outn__b1 vss 50.995e-15
Cw6 outn tail__e1 20e-15
Cw7 outn__b2 vtune 5e-15
Cw8 tapp vdd 250e-15
Cw9 tapp__c1 tapn__d1 50e-15
Cw10 tapn vdd 247e-15
.ends
