vco_bank device stress
* One bank with both bits off and one with both bits on share a tank driven
* around vdd. The swing of 0.6 V on each side is the plan's 0.5 V least swing
* with the 10 % that the temperature-proportional tail allows, rounded up.

.param swing=0.6 freq=5e9
* Complement level of an off bit, which the decoder must drive
.param off_level=0.8

* Tank drive
vp outp 0 sin({vdd} {swing} {freq} 0 0 0)
vn outn 0 sin({vdd} {swing} {freq} 0 0 180)
vss vss 0 0

* Bits off and bits on
vgoff goff 0 0
vgboff gboff 0 {off_level}
vgon gon 0 {vdd}
vgbon gbon 0 0
xoff outp outn goff gboff goff gboff vss vco_bank
xon outp outn gon gbon gon gbon vss vco_bank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 8n
wrdata bank_stress.txt v(goff) v(gon) v(xoff.d0p) v(xoff.d0n) v(xoff.d1p) v(xoff.d1n) v(xon.d0p) v(xon.d0n) v(xon.d1p) v(xon.d1n)
.endc
.end
