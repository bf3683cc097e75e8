* A capacitor value of nan, which float() reads
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 50e-15
Cw1 outn__b1 vss nan
Cw2 outp outn 20e-15
Cw5 tapp__c1 vdd 100e-15
Cw6 tapn__d1 vdd 100e-15
Cw7 tapp tapn 30e-15
.ends
