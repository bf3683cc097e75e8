ideal tank start-up
* A differential RLC tank with a tanh negative conductance that en turns on.
* The small-signal loop gain is gm times the differential tank resistance.
* The first run raises en at 2 ns. The second starts with en high and a small kick, and
* drops en at 20 ns.

.param rdiff=600 gm={2.5/rdiff} ilimit=1m lside=1n cside=1p noise_amps=2u
.param enable_at=2n disable_at=20n settled=0

* Supply, enable and a stand-in ibias pin
vdd vdd 0 1.2
ven en 0 pwl(0 {1.2*settled} {enable_at} {1.2*settled} {enable_at+10p} 1.2 {disable_at} 1.2 {disable_at+10p} {1.2*(1-settled)})
bcore vdd 0 i=3m*v(en)/1.2
vibias ibias 0 0.6

* Tank on each side, returned to vdd
lp outp vdd {lside}
ln outn vdd {lside}
cp outp 0 {cside}
cn outn 0 {cside}
rt outp outn {rdiff}

* Negative conductance, the first run's starting noise and the second run's kick
bneg outp outn i=-{ilimit}*tanh({gm}*v(outp,outn)/{ilimit})*v(en)/1.2
inoise outp outn dc 0 trrandom(2 10p 0 {noise_amps*(1-settled)} 0)
ikick outp outn pwl(0 0 20p {1u*settled} 120p {1u*settled} 140p 0)
vtail tail 0 0.3

* Noise seed. A set rndseed in the control block comes too late for trrandom.
.options seed=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 22.5n 0 1p
wrdata ideal_tank_enable.txt v(outp) v(outn) v(en)
destroy all
alterparam settled=1
reset
tran 1p 32n 0 1p
wrdata ideal_tank_settled.txt v(outp) v(outn) v(en) i(vdd) v(vdd) v(ibias) v(tail)
.endc
.end
