# Inputs of the cross-coupled pair run in tests/test_tank.py
# Two kit pair devices with gates and drains cross-connected, their common source on a sink
# of twice the device current and 1 uF to ground, their drains fed from vdd through ideal
# inductors and driven in antiphase through large capacitors

frequency_hz = 5e9
vdd_v = 1.2
source_f = 1e-6
# Feeds and drive couplings, 3e-11 S and 3e10 S at 5 GHz
feed_h = 1.0
coupling_f = 1.0

# Each device carries half the tail. The committed sizing's 109.56 um pair runs on the low
# band's 1.525 mA tail at tt, the high band's 3.5484 mA at ss and the low band's 1.18459 mA
# at ff. The 32 um pair, near the 30 to 40 um that a loop gain of 2.5 needs, runs on the
# high band's 2.675 mA at tt.
[[point]]
corner = "tt"
w_um = 109.56
current_a = 0.7625e-3

[[point]]
corner = "ss"
w_um = 109.56
current_a = 1.7742e-3

[[point]]
corner = "ff"
w_um = 109.56
current_a = 0.592295e-3

[[point]]
corner = "tt"
w_um = 32.0
current_a = 1.3375e-3
