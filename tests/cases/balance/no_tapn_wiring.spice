* tapn has no wiring, tapp has 100 fF
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 50e-15
Cw1 outn__b1 vss 50e-15
Cw2 outp outn 20e-15
Cw5 tapp__c1 vdd 100e-15
Cw6 tapp__c1 tapp__c2 30e-15
.ends
