# Bank parameters for the reader tests

[unit]
w_um = 4.7
l_um = 4.7

[bit0]
units_per_side = 2
switch_w_um = 26.0
switch_l_um = 0.13
switch_fingers = 13

[bit1]
units_per_side = 4
switch_w_um = 52.0
switch_l_um = 0.13
switch_fingers = 26

[bias]
w_um = 0.5
l_um = 40.0

[array]
pitch_x_um = 6.9
pitch_y_um = 13.4
