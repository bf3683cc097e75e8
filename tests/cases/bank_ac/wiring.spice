* Small extracted bank for the wiring reader, capacitors only
.subckt vco_bank outp outn g0 gb0 g1 gb1 vss
Cw0 outp__a1 vss 1e-15
Cw1 vss outp__a2 2e-15
Cw2 outp outn__b1 0.5e-15
Cw3 outp__a1 d0p__c1 3e-15
Cw4 d1p outp__a3 4e-15
Cw5 d0p__c1 vss 5e-15
Cw6 d0n d0p__c2 0.25e-15
Cw7 d1p__c1 g1 6e-15
Cw8 d1p net_12_3 0.1e-15
Cw9 outp__a1 outp__a2 9e-15
.ends
