* Small extracted core for the wiring reader, capacitors only
.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
Cw0 outp__a1 vss 4e-15
Cw1 outn__b1 vss 4.4e-15
Cw2 outp__a2 outn__b2 1e-15
Cw3 tapp__c1 vdd 2e-15
Cw4 tapn__d1 vdd 2.2e-15
Cw5 tapp tapn 0.5e-15
Cw6 tune0__e1 vss 3e-15
Cw7 tune1 vss 1e-15
Cw8 tune0 tune1 0.7e-15
Cw9 tune0__e2 outp 0.6e-15
Cw10 outp__a1 outp__a2 9e-15
Cw11 net_3_4 outn 0.2e-15
Cw12 varactor_gate_p vss 2e-15
Cw13 varactor_gate_n__f1 vss 2.4e-15
Cw14 varactor_gate_p varactor_gate_n 0.3e-15
.ends
