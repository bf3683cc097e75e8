ideal tank start-up
* A differential RLC tank with a tanh negative conductance that en turns on.
* The small-signal loop gain is gm times the differential tank resistance.

.param rdiff=600 gm={2.5/rdiff} ilimit=1m lside=1n cside=1p noise_amps=2u
.param enable_at=2n disable_at=40n

* Supply and enable
vdd vdd 0 1.2
ven en 0 pwl(0 0 {enable_at} 0 {enable_at+10p} 1.2 {disable_at} 1.2 {disable_at+10p} 0)
bcore vdd 0 i=3m*v(en)/1.2

* Tank on each side, returned to vdd
lp outp vdd {lside}
ln outn vdd {lside}
cp outp 0 {cside}
cn outn 0 {cside}
rt outp outn {rdiff}

* Negative conductance and the starting noise
bneg outp outn i=-{ilimit}*tanh({gm}*v(outp,outn)/{ilimit})*v(en)/1.2
inoise outp outn dc 0 trrandom(2 10p 0 {noise_amps} 0)
vtail tail 0 0.3

* Noise seed. A set rndseed in the control block comes too late for trrandom.
.options seed=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 52n 0 1p
wrdata ideal_tank_startup.txt v(outp) v(outn) v(en) i(vdd) v(tail)
.endc
.end
