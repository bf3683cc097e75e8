Sizing
======

``bamboo-tank size`` solves the switched tank and the core over the corners of a
specification and writes sizing.json. ``bamboo-tank bands`` prints and plots the
sub-bands that a sizing predicts. This page describes the model behind both, how
you run them, and the point that they give for specs/cdr_clock.toml.

Design
------

The model works on one side of the differential tank, for each corner, each of the
eight sub-band codes and each of the 13 vtune levels from 0 to 1.2 V. Every corner
figure comes from the kit tables that ``python -m bamboo_tank.kit --out build/kit``
writes, at that corner's temperature. The sub-band edges are the frequencies at 0
and 1.2 V, the centre is their mean, and Kvco is the largest slope over the 0.1 V
steps, as the bands bench measures them.

.. list-table::
   :header-rows: 1

   * - Part
     - Model
   * - inductance
     - ``inductance_switch_off`` with the PMOS switch's off drain capacitance, its
       drain-source capacitance once more and the spiral's tap capacitance across L2,
       or ``inductance_switch_on`` with R2 and half the switch's on-resistance across
       L2, both with the coupling M of the spiral geometry
   * - series resistance
     - R1 + R2 off, R1 + ``resistance_switch_on`` on, so that R_p,L = (omega L)^2 / R_s, with the spiral's
       crowding factor on R1 and R2
   * - spiral substrate loss
     - a conductance from each tank node to the center tap, in proportion to the spiral's oxide capacitance
   * - bank
     - ``bank_capacitance_for_code`` and ``bank_conductance`` with the 4.7 um cap_cmim
       unit, the NMOS switch's off drain capacitance at the 0.8 V off level and half
       its on-resistance
   * - fixed capacitance
     - pair cgg + cdd, the buffer input of the specification, the spiral's tank-node
       capacitance, the tank wiring and the coupling capacitor's bottom plate
   * - varactor
     - gate AC-coupled to the tank node through one square cap_cmim and biased
       through rppd, large-signal capacitance of the corner's C-V table over the gate
       swing, in series with the coupling capacitor
   * - gate bias
     - an equal-unit rppd divider of 1 kohm Thevenin at tt, without a decoupling
       capacitor, and an rppd from it to each gate; the bias resistor loads the tank
       with share^2 / R, where share is the coupling's share of the gate swing
   * - tuning pole
     - 1 / (2 pi (R_bias + 2 R_thevenin) (C_coupling + C_gate)), the common-mode
       settling of both gates after a vtune step
   * - tail
     - the mirror ratio times ibias, plus the high-band leg in codes 4 to 7
   * - core current
     - the tail, ibias, 0.1 mA for the decoder and the off level, and the gate-bias
       divider's current at the corner
   * - swing
     - (2/pi) I_tail R_p, with the pair's output conductance at I_tail / 2 in R_p, bent over into
       vdd less the 0.2 V tail floor with a norm of order 4
   * - loop gain
     - (gm - gds) / G_tank, with gm and gds of one pair device at I_tail / 2, as the start-up bench
       measures it with the pair off in the ring-down
   * - device stress
     - the largest of the pair's 2A, an off bank switch's off level plus k A and 2 k A, where k is the
       share of the swing on its node, and the varactor's gate-to-channel voltage

Frequency, swing and the varactor's gate swing depend on each other, so the model
solves them by twelve fixed-point passes. The last pass calls the equations at every
point, and the earlier ones read grids of the same equations. The large-signal
varactor capacitance is evaluated in the closed form that
``equations.large_signal_capacitance`` integrates, for all levels at once, and
tests/test_tank.py holds the two equal within 1e-9. A device width is
interpolated between the table's widths and never taken past them. The switch
on-resistance is interpolated as a conductance, which is linear in width.

The varactor is split into three binary-weighted segments of 1, 2 and 4 units. The
decoder puts a number of units on vtune in each code, whose binary digits name the
segments, and parks the rest with their tuning node at vdd. A parked segment adds
its large-signal capacitance at a tuning node of 1.2 V. The varactor's gate swing is
the tank swing divided by the coupling capacitor and the gate node.

Assumptions
-----------

The model takes these figures where the kit tables hold none. sizing.json repeats
them under ``assumptions`` and ``wiring``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source or reason
   * - varactor Q
     - 30 at 5 GHz, falling as 1/f
     - the C-V table holds no loss, so a fixed channel resistance is taken
   * - tail floor
     - 0.2 V, the least drain-source voltage of the tail mirror and the on pair device
     - the first core, whose swing reached 0.97 V on each side at ss with the tail at 0.23 V
   * - pair output conductance
     - the table's gds at 0.9 V, in proportion to the drain current
     - the kit's pair runs, at the table's bias
   * - spiral loss beyond the skin effect
     - a crowding factor of 1.5338 on the series resistance and 5.3654e9 S/F of substrate conductance per
       farad of oxide capacitance
     - fitted by ``bamboo_tank.spiral.fit_loss`` to Q 18.0 at 5 GHz and 19.4 at 6 GHz of the kit's openEMS
       example, a TopMetal2 octagon of about 1.7 nH, for an octagon of three 10 um turns of that
       inductance; the skin effect alone reads Q 33 and 37 there
   * - decoder and off-level current
     - 0.1 mA, added to the tail, ibias and the gate-bias divider
     - the plan's budget
   * - gm in weak inversion
     - at most I / (1.3 kT/q)
     - the sqrt(I) scaling of the pair table reads high at low current
   * - coupling bottom plate
     - 7.136 aF/um2 and 27.527 aF/um of Metal5
     - the kit's Magic extraction rules, default variant
   * - varactor bias rppd
     - 0.5 um by 5.6 um, about 3.0 kohm at tt, with 0.32 fF at the gate end
     - the rppd subcircuit and cornerRES.lib of the kit
   * - gate-bias divider
     - units 2 um wide, long enough for 1 kohm Thevenin at tt and at least
       0.5 um, about 0.26 mA at tt
     - the rppd subcircuit and cornerRES.lib of the kit, and the kit's least
       rppd length (Rppd.e)
   * - tank wiring
     - 16.1 fF per side
     - the extracted vco_bank
   * - tap and tuning-node wiring
     - 10 fF and 5 fF per side
     - estimates until the core is extracted
   * - bank switch nodes
     - 27.9 fF and 39.8 fF, with 1.0 fF and 1.7 fF across C1 and C2
     - the extracted vco_bank

The tuning nodes are a virtual ground of the differential tank, so their wiring moves
no frequency. The model carries it so that sizing.json records what extraction found.

Running the sizing
------------------

You solve the specification and write the committed copy with::

   bamboo-tank size specs/cdr_clock.toml --out design/sizing.json

Without ``--out`` the sizing goes to build/sizing.json. ``--kit FOLDER`` reads the
kit tables from another folder, such as tests/cases/kit. The command prints the
solver's progress, each row with its worst corner and margin, and the minimax
spacing of the plan's first budget. Two runs on the same tables write the same bytes.

You print the sub-bands of a sizing and plot them with::

   bamboo-tank bands design/sizing.json

It prints the lower and upper edge, the centre, Kvco, the least swing over vtune and
the loop gain of each code at each corner, the margin of every row at each corner,
and each row at its worst corner. It writes build/bands.png, frequency against vtune
for the eight sub-bands with one panel for each corner. ``--png PATH`` writes the
plot elsewhere.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - sizing.json is written, whether or not every row meets
   * - 2
     - the specification, the kit tables, the extracted netlist or the sizing cannot
       be read or used, with one message

Margins
-------

Each row's margin is relative to its limit in the specification, positive when it
meets it. For a max row it is (limit - value) / limit and for a min row
(value - limit) / limit. A row's margin is the least over the corners, and the
sizing names that corner. The solver raises the least margin over every row and
corner. It aims at the loop gain target of 2.5 for startup_gain and holds the
varactor's gate-to-channel voltage 0.1 V inside the device_stress limit, while
sizing.json reports both rows against their limits. device_stress covers the
pair, the bank switches and the varactor, so the aim keeps the swing within
the largest that every device allows, about 0.7 V on each side.
sizing.json gives that swing of each corner under ``assumptions.swing_cap_v``,
and the bank stress bench is driven at the largest swing that the sizing
predicts. The solver also holds the tuning pole above 55 MHz, 5 MHz inside the
50 MHz of the project's row tuning_pole, and sizing.json gives the pole of each
corner under ``figures.tuning_pole_mhz``.

The solver
----------

The solver holds the spiral's spacing at 2.1 um. Its smooth stage holds the
spiral's turns at each start's count and C1 and C2 at 2 and 4 units, which the
compass search may step. It varies the outer diameter, the width of
the spiral's track, the tap turns, both bank switch widths, the inductor switch
width, the varactor unit width, the coupling capacitor's side, the gate bias, the
pair width, the mirror ratio and the high-band leg. It starts from two fixed points,
five turns and six, and keeps the better end. From each it runs three stages, each
of a fixed count.

1. SLSQP, at most 25 iterations, raises the least of every piece of every margin
   with the decoder held.
2. The decoder search then takes, for every code, the count of units on vtune that
   gives the greatest least margin. It searches every table exactly, one inductor
   state at a time, joined at the code 3 to 4 overlap.
3. After three such rounds, with the tap turns and the mirror ratios on their grid
   in the last, a compass search of at most 150 evaluations puts the point on the
   layout grid.

Widths land on 0.01 um, the gate bias on 5 mV, the tap on an eighth of a turn and
the mirror ratios on halves, as the mirror's reference side has two unit devices.
You time the whole command on one core with::

   python benchmarks/size_time.py

Solved point
------------

These sizes are from ``make views``, which runs
``bamboo-tank size specs/cdr_clock.toml --out design/sizing.json`` with the kit
tables of ``make kit``.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - spiral
     - 204.16 um outer diameter, 11.78 um track, 6 turns, tap at 4.0 turns, L1 1.500 nH, L2 0.161 nH,
       M 0.090 nH per side
   * - inductor switch
     - sg13_lv_pmos 1558.74 um by 0.13 um, 313 fingers
   * - bank bit 0
     - 2 units per side, sg13_lv_nmos 41.49 um, 9 fingers
   * - bank bit 1
     - 4 units per side, sg13_lv_nmos 114.08 um, 23 fingers
   * - varactor
     - segments of 2.53, 5.06, 10.12 um by 0.5 um, gate bias 0.875 V
   * - gate-bias divider
     - 3 units above and 8 below, each 2 um by 3.27 um, 1001 ohm Thevenin and 0.238 mA at tt
   * - coupling capacitor
     - cap_cmim 15.28 um square, 352.66 fF at tt
   * - decoder
     - units on vtune in codes 0 to 7: 4, 6, 6, 7, 7, 6, 6, 6
   * - pair
     - sg13_lv_nmos 120.64 um by 0.13 um, 26 fingers
   * - tail
     - mirror ratio 33.5 and high-band leg 22, so 1.675 mA and 2.775 mA at tt

The margins at each corner, from the same command, are these, in percent.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - coverage_low
     - -0.96
     - -0.24
     - -1.60
   * - coverage_high
     - -1.13
     - -0.82
     - -1.63
   * - overlap
     - +124.30
     - -1.48
     - -1.22
   * - spacing
     - +24.47
     - +25.73
     - +22.20
   * - kvco
     - +8.90
     - +19.01
     - -1.72
   * - core_current
     - +20.93
     - -1.63
     - +36.09
   * - startup_gain
     - +284.69
     - +198.00
     - +348.61
   * - device_stress
     - +9.79
     - +5.13
     - +13.91

With the spiral's real loss the model no longer meets every row. Its least margin
is -1.72 %, and coverage_low, coverage_high, overlap, kvco and core_current miss at
their worst corner. The lossier tank needs more tail current for the same swing,
which core_current bounds at ss, and a wider sub-band for coverage, which kvco
bounds at ff. signoff/pending lists each of these misses with its figure. The
tuning pole reads 67.9, 58.5 and 79.9 MHz at tt, ss and ff. These figures are at
each row's worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
     - Margin
   * - coverage_low
     - 4.57222 GHz
     - max 4.5
     - ff
     - -1.60 %
   * - coverage_high
     - 5.90235 GHz
     - min 6
     - ff
     - -1.63 %
   * - overlap
     - 9.85211 %
     - min 10
     - ss
     - -1.48 %
   * - spacing
     - 19.4503 %
     - max 25
     - ff
     - +22.20 %
   * - kvco
     - 406.889 MHz/V
     - max 400
     - ff
     - -1.72 %
   * - core_current
     - 4.06503 mA
     - max 4
     - ss
     - -1.63 %
   * - startup_gain
     - 5.96006
     - min 2
     - ss
     - +198.00 %
   * - device_stress
     - 1.42301 V
     - max 1.5
     - ss
     - +5.13 %

The inductor switch ends at 1558.74 um, near the top of its search range and of
the kit's switch table (1600 um).

Prediction against the benches
------------------------------

The bands bench of ``signoff run signoff/vco_core.toml`` on the commit that
brought the spiral's loss into the sizing ran this sizing at tt, ss and ff on
the core's schematic. ``python -m bamboo_tank.prediction collect
build/signoff/vco_core/spec --out tests/cases/prediction/bands_values.csv``
wrote its per-code figures, and ``python -m bamboo_tank.prediction compare
design/sizing.json tests/cases/prediction/bands_values.csv --rst FILE`` wrote
the table below. Each cell gives the prediction, then the bench, then the
bench's difference from the prediction. The swing is the amplitude on each side
at vtune 1.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Lower edge, GHz
     - Upper edge, GHz
     - Kvco, MHz/V
     - Swing at 1.2 V, V
   * - tt
     - 0
     - 4.5432 / 4.3951 (-3.3 %)
     - 4.6726 / 4.5346 (-3.0 %)
     - 173.8 / 183.6 (+5.6 %)
     - 0.561 / 0.628 (+12.0 %)
   * - tt
     - 1
     - 4.6270 / 4.4912 (-2.9 %)
     - 4.8252 / 4.7034 (-2.5 %)
     - 264.4 / 266.5 (+0.8 %)
     - 0.579 / 0.637 (+9.9 %)
   * - tt
     - 2
     - 4.7756 / 4.6299 (-3.1 %)
     - 4.9942 / 4.8670 (-2.5 %)
     - 285.8 / 449.1 (+57.2 %)
     - 0.593 / 0.611 (+3.0 %)
   * - tt
     - 3
     - 4.9084 / 4.8162 (-1.9 %)
     - 5.1816 / 5.0378 (-2.8 %)
     - 349.8 / 273.1 (-21.9 %)
     - 0.615 / 0.655 (+6.5 %)
   * - tt
     - 4
     - 5.0803 / 4.8741 (-4.1 %)
     - 5.3227 / 5.0908 (-4.4 %)
     - 336.8 / 240.2 (-28.7 %)
     - 0.564 / 0.705 (+25.1 %)
   * - tt
     - 5
     - 5.2683 / 5.0579 (-4.0 %)
     - 5.5045 / 5.2666 (-4.3 %)
     - 314.7 / 231.2 (-26.5 %)
     - 0.586 / 0.726 (+23.9 %)
   * - tt
     - 6
     - 5.4453 / 5.2067 (-4.4 %)
     - 5.7067 / 5.4403 (-4.7 %)
     - 338.9 / 259.0 (-23.6 %)
     - 0.606 / 0.745 (+22.8 %)
   * - tt
     - 7
     - 5.6407 / 5.4029 (-4.2 %)
     - 5.9319 / 5.6571 (-4.6 %)
     - 364.4 / 264.0 (-27.6 %)
     - 0.634 / 0.769 (+21.4 %)
   * - ss
     - 0
     - 4.5110 / 4.3575 (-3.4 %)
     - 4.6322 / 4.4842 (-3.2 %)
     - 145.8 / 153.8 (+5.4 %)
     - 0.633 / 0.683 (+7.8 %)
   * - ss
     - 1
     - 4.6127 / 4.4692 (-3.1 %)
     - 4.8018 / 4.6676 (-2.8 %)
     - 224.3 / 235.4 (+5.0 %)
     - 0.659 / 0.693 (+5.2 %)
   * - ss
     - 2
     - 4.7810 / 4.6280 (-3.2 %)
     - 4.9917 / 4.8276 (-3.3 %)
     - 244.3 / 257.5 (+5.4 %)
     - 0.679 / 0.698 (+2.8 %)
   * - ss
     - 3
     - 4.9376 / 4.7944 (-2.9 %)
     - 5.2050 / 5.0229 (-3.5 %)
     - 302.1 / 244.3 (-19.1 %)
     - 0.710 / 0.744 (+4.8 %)
   * - ss
     - 4
     - 5.0314 / 4.8294 (-4.0 %)
     - 5.2625 / 5.0293 (-4.4 %)
     - 292.6 / 223.0 (-23.8 %)
     - 0.617 / 0.748 (+21.2 %)
   * - ss
     - 5
     - 5.2387 / 5.0282 (-4.0 %)
     - 5.4653 / 5.2251 (-4.4 %)
     - 274.7 / 212.0 (-22.8 %)
     - 0.646 / 0.778 (+20.5 %)
   * - ss
     - 6
     - 5.4398 / 5.2009 (-4.4 %)
     - 5.6934 / 5.4140 (-4.9 %)
     - 298.4 / 222.2 (-25.5 %)
     - 0.672 / 0.807 (+20.1 %)
   * - ss
     - 7
     - 5.6653 / 5.4168 (-4.4 %)
     - 5.9510 / 5.6516 (-5.0 %)
     - 323.9 / 234.6 (-27.6 %)
     - 0.707 / 0.844 (+19.4 %)
   * - ff
     - 0
     - 4.5722 / 4.4214 (-3.3 %)
     - 4.7081 / 4.5697 (-2.9 %)
     - 209.4 / 214.2 (+2.3 %)
     - 0.485 / 0.570 (+17.5 %)
   * - ff
     - 1
     - 4.6385 / 4.5018 (-2.9 %)
     - 4.8425 / 4.7253 (-2.4 %)
     - 314.0 / 304.3 (-3.1 %)
     - 0.498 / 0.574 (+15.2 %)
   * - ff
     - 2
     - 4.7674 / 4.6224 (-3.0 %)
     - 4.9896 / 4.8795 (-2.2 %)
     - 336.5 / 838.0 (+149.0 %)
     - 0.507 / 0.539 (+6.2 %)
   * - ff
     - 3
     - 4.8775 / 4.7740 (-2.1 %)
     - 5.1503 / 5.0232 (-2.5 %)
     - 406.9 / 299.1 (-26.5 %)
     - 0.522 / 0.579 (+10.8 %)
   * - ff
     - 4
     - 5.1233 / 4.8929 (-4.5 %)
     - 5.3740 / 5.1230 (-4.7 %)
     - 384.0 / 268.2 (-30.2 %)
     - 0.514 / 0.664 (+29.2 %)
   * - ff
     - 5
     - 5.2915 / 5.0608 (-4.4 %)
     - 5.5339 / 5.2830 (-4.5 %)
     - 357.6 / 257.1 (-28.1 %)
     - 0.531 / 0.678 (+27.8 %)
   * - ff
     - 6
     - 5.4447 / 5.1920 (-4.6 %)
     - 5.7096 / 5.4286 (-4.9 %)
     - 381.8 / 268.7 (-29.6 %)
     - 0.546 / 0.695 (+27.3 %)
   * - ff
     - 7
     - 5.6114 / 5.3584 (-4.5 %)
     - 5.9023 / 5.6251 (-4.7 %)
     - 406.7 / 311.1 (-23.5 %)
     - 0.566 / 0.707 (+24.9 %)

The tool's own check holds every predicted centre within 8 % of the bench at
tt, and the swing and Kvco of every code within 5 % at every corner. The
centres hold, as the bench reads them 2.3 to 4.8 % lower. The swing misses in
most codes, as the bench reads it 2.8 to 29.2 % higher, most in the high band,
and so does the high band's Kvco, which the bench reads 22.8 to 30.2 % lower.
A larger swing averages the varactor over more of its C-V curve, which
flattens the tuning. In code 2 the bench reads one steep step from 0.6 to
0.7 V, 57 % above the prediction at tt and 149 % at ff. 41 of the 48 swing and
Kvco checks miss, and signoff/pending lists them under
bamboo-tank:prediction_check. The next step calibrates the model on this table.

Extracted wiring
----------------

After the core is laid out and extracted, you solve again with the wiring that
extraction finds::

   bamboo-tank size specs/cdr_clock.toml --extracted build/extracted/vco_core.spice --out build/sizing.json

``bamboo_tank.extracted.read_node_capacitance`` gives the wiring on the tank nodes,
the L1/L2 taps and the tuning nodes of one side, which replaces the estimates above.
The bank's switch-node figures stay those of the extracted vco_bank. sizing.json
names the netlist under ``wiring.source``, and its generated line carries the option.

The first budget
----------------

Even spacing has no exact solution, because two of the three steps of an inductor
state are the C1 step at different total capacitance. The sizing treats spacing as a
minimax term. On the plan's first budget (L1 + L2 1.4 nH, L1 1.0 nH, 600 fF fixed,
C1 65 fF, 120 fF of varactor swing and ideal switches) the least deviation over C2 is
13.21 % at C2 = 130.8 fF, against 13.60 % at C2 = 2 C1. ``bamboo-tank size`` prints
this figure, and tests/test_sizing.py holds it.
