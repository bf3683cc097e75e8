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
     - R1 + R2 off, R1 + ``resistance_switch_on`` on, so that R_p,L = (omega L)^2 / R_s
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
     - (2/pi) I_tail R_p, capped at vdd less the tail node
   * - loop gain
     - gm R_p, with gm of one pair device at I_tail / 2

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
   * - pair output conductance
     - left out
     - the pair table holds no output conductance
   * - tail node
     - 0.3 V, so the swing stops at 0.9 V
     - the source bias of the kit's pair runs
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
sizing.json reports both rows against their limits. device_stress counts the
varactor only here, as the start-up bench measures the pair. The solver also
holds the tuning pole above 60 MHz, 10 MHz inside the 50 MHz of the project's
row tuning_pole, and sizing.json gives the pole of each corner under
``figures.tuning_pole_mhz``.

The solver
----------

The solver holds the spiral's width at 10 um, its spacing at 2.1 um and its turns at
five, and C1 and C2 at 2 and 4 units. It varies the outer diameter, the tap turns,
both bank switch widths, the inductor switch width, the varactor unit width, the
coupling capacitor's side, the gate bias, the pair width, the mirror ratio and the
high-band leg. It starts from one fixed point and runs three stages, each of a fixed
count.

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
     - 200.29 um outer diameter, 5 turns, tap at 4.0 turns, L1 1.679 nH, L2 0.097 nH, M 0.121 nH per side
   * - inductor switch
     - sg13_lv_pmos 1588.62 um by 0.13 um, 319 fingers
   * - bank bit 0
     - 2 units per side, sg13_lv_nmos 23.0 um, 5 fingers
   * - bank bit 1
     - 4 units per side, sg13_lv_nmos 75.48 um, 17 fingers
   * - varactor
     - segments of 5.14, 10.28, 20.56 um by 0.5 um, gate bias 0.825 V
   * - gate-bias divider
     - 5 units above and 11 below, each 2 um by 1.97 um, 998 ohm Thevenin and 0.258 mA at tt
   * - coupling capacitor
     - cap_cmim 12.54 um square, 237.8838 fF at tt
   * - decoder
     - units on vtune in codes 0 to 7: 7, 5, 5, 5, 4, 5, 5, 5
   * - pair
     - sg13_lv_nmos 91.2 um by 0.13 um, 20 fingers
   * - tail
     - mirror ratio 16.5 and high-band leg 37, so 0.825 mA and 2.675 mA at tt

The margins at each corner, from the same command, are these, in percent.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - coverage_low
     - +2.41
     - +3.51
     - +1.25
   * - coverage_high
     - +1.50
     - +1.44
     - +1.34
   * - overlap
     - +88.15
     - +3.02
     - +1.03
   * - spacing
     - +29.30
     - +25.55
     - +32.65
   * - kvco
     - +3.46
     - +3.79
     - +0.98
   * - core_current
     - +22.92
     - +1.20
     - +37.50
   * - startup_gain
     - +294.85
     - +194.39
     - +395.24
   * - device_stress
     - +10.77
     - +8.61
     - +13.14

Every row meets its limit at every corner in the model, with a least margin of
+0.98 %. The tuning pole reads 67.9, 60.7 and 76.5 MHz at tt, ss and ff. These
figures are at each row's worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
     - Margin
   * - coverage_low
     - 4.44395 GHz
     - max 4.5
     - ff
     - +1.25 %
   * - coverage_high
     - 6.08053 GHz
     - min 6
     - ff
     - +1.34 %
   * - overlap
     - 10.1028 %
     - min 10
     - ff
     - +1.03 %
   * - spacing
     - 18.6115 %
     - max 25
     - ss
     - +25.55 %
   * - kvco
     - 396.08 MHz/V
     - max 400
     - ff
     - +0.98 %
   * - core_current
     - 3.95216 mA
     - max 4
     - ss
     - +1.20 %
   * - startup_gain
     - 5.88785
     - min 2
     - ss
     - +194.39 %
   * - device_stress
     - 1.37081 V
     - max 1.5
     - ss
     - +8.61 %

The inductor switch ends at 1588.62 um, near the top of its search range and of
the kit's switch table (1600 um). The margins are those of the model. The
benches of the core read the high band lower and miss coverage_high, overlap
and kvco (doc/benches.rst).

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
