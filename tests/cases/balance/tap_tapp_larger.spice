* tapp 303.015 fF against tapn 296.985 fF, 2.01 % of their mean
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 50e-15
Cw1 outn__b1 vss 50e-15
Cw2 outp outn 20e-15
Cw5 tapp__c1 vdd 253.015e-15
Cw6 tapn__d1 vdd 246.985e-15
Cw7 tapp tapn 50e-15
.ends
