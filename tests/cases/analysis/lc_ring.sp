lc ring
* An ideal tank of 1 nH and 0.7 pF, 6.0153 GHz, ringing from 1 V on the capacitor. The
* trapezoidal rule at a fixed 3 ps step reads it about 0.1 % low.

l1 top 0 1n
c1 top 0 0.7p ic=1
.control
set wr_singlescale
set wr_vecnames
tran 3p 10n 0 3p uic
wrdata lc_ring.txt v(top)
.endc
.end
