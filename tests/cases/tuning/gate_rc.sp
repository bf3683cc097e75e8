gate bias network
* The tuning path of one varactor gate as passives: the varactor from vtune to the gate, the
* coupling capacitor from the gate to the tank node, which is ground here, and the bias
* resistor to a divider of Thevenin resistance rth. The pole is 1 / (2 pi (rbias + rth) (cv + cc)),
* 1 / (2 pi 5 kohm 400 fF), which is 79.577 MHz.

.param cv=160f cc=240f rbias=4k rth=1k
vvtune vtune 0 dc 0 ac 1
cvaractor vtune gate {cv}
ccoupling gate 0 {cc}
rbias gate bias {rbias}
rthevenin bias 0 {rth}

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e4 1e9
wrdata gate_rc.txt v(gate)
.endc
.end
