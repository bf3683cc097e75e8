Sizing
======

``bamboo-tank size`` solves the switched tank and the core over the corners of a
specification and writes sizing.json. ``bamboo-tank bands`` prints and plots the
sub-bands that a sizing predicts. Both stand on one model of a side of the tank,
which you calibrate on the core's benches. For specs/cdr_clock.toml the model's
best point misses four rows by 1.35 to 2.76 %.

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
     - a first estimate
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

You solve the specification with::

   bamboo-tank size specs/cdr_clock.toml --out build/sizing.json --best build/sizing.json

The command writes ``--out`` only when every row meets at every corner. When a row
misses, it leaves ``--out`` as it was, prints each row that misses with its margin,
and writes the best point to ``--best`` if you give it. Without ``--out`` the
sizing goes to build/sizing.json. ``--kit FOLDER`` reads the kit tables from
another folder, such as tests/cases/kit, and characterises the kit into it first
where the tables are missing. The command prints the solver's progress and each
row with its worst corner and margin. Two runs on the same tables write the same
bytes. It refuses a core current below what the
reference, the decoder and the gate-bias divider draw before the solve, and
checks every output path first.

You print the sub-bands of a sizing and plot them with::

   bamboo-tank bands design/sizing.json

Without a sizing it reads build/sizing.json. It prints the lower and upper edge, the centre, Kvco, the least swing over vtune and
the loop gain of each code at each corner, the margin of every row at each corner,
and each row at its worst corner. It writes build/bands.png, frequency against vtune
for the eight sub-bands with one panel for each corner. ``--png PATH`` writes the
plot elsewhere, and PATH must end in .png.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - every row meets, and ``--out`` is written
   * - 1
     - a row misses, ``--out`` is left as it was, and the best point goes to ``--best``
       if you give it
   * - 2
     - the specification, the kit tables, the extracted netlist, the sizing or an
       output path cannot be read or used, with one message that names it

Calibration
-----------

The model misses terms that only the benches see, such as the large-signal
capacitance of the pair and the loss that sets the swing. You calibrate it on a
bench run of a sizing in three steps. First run the bands and start-up benches
on the sizing's core and collect their per-code figures::

   signoff run signoff/vco_core.toml --only spec
   python -m bamboo_tank.prediction collect build/signoff/vco_core/spec --out VALUES

Then solve again with the model calibrated on those figures::

   bamboo-tank size specs/cdr_clock.toml --calibrate VALUES --benched SIZING --out design/sizing.json --best design/sizing.json

SIZING is the sizing.json whose core the benches ran. The fit takes two terms for
each inductor state. A capacitance on each tank node moves the model's sub-band
edges onto the bench's, and a factor on the current-limited swing moves the
model's swing at vtune 1.2 V onto the bench's. Each round evaluates the benched
point with the terms so far, and takes the mean over the state's codes, corners
and edges.

.. list-table::
   :header-rows: 1

   * - Fit setting
     - Value
   * - rounds
     - at most 3
   * - converged
     - each state's mean centre error within 0.1 % and mean swing ratio within 0.5 %
   * - capacitance term
     - at most 200 fF either way
   * - swing factor
     - 0.5 to 2.0

A fit that does not converge within its rounds, a term past its bound, a bench
swing at or above the model's voltage limit, or a values file that cannot be
read stops the command with status 2. sizing.json records the terms, the rounds
and the residuals under ``calibration``, with the two files that it was fitted
on. ``make views`` and ``make sizing`` solve with the calibration of
tests/cases/calibration_extracted and the wiring of design/wiring.json, so that
the committed sizing can be rebuilt (Extraction into the sizing, below). Both take
the best point when a row misses, so that signoff judges its core while
signoff/pending lists the rows that miss.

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
pair width, the mirror ratio and the high-band leg. It starts from four fixed
points, of five and six turns with small and large tails, and keeps the best end.
From each it runs three stages, each of a fixed count.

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

These sizes are from ``make views``, which runs ``bamboo-tank size
specs/cdr_clock.toml --extracted design/wiring.json --calibrate
tests/cases/calibration_extracted/bands_values.csv --benched
tests/cases/calibration_extracted/sizing.json --benched-extracted
tests/cases/calibration_extracted/wiring.json`` with the kit tables of ``make
kit``. design/sizing.json holds every figure below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - spiral
     - 126.1 um outer diameter, 5.0 um track, 6 turns, tap at 4.75 turns, L1 1.369 nH, L2 0.079 nH,
       M 0.079 nH per side
   * - inductor switch
     - sg13_lv_pmos 3098.79 um by 0.13 um, 621 fingers
   * - bank bit 0
     - 2 units per side, sg13_lv_nmos 5.31 um, 3 fingers
   * - bank bit 1
     - 4 units per side, sg13_lv_nmos 75.14 um, 17 fingers
   * - varactor
     - segments of 3.62, 7.24, 14.48 um by 0.5 um, gate bias 0.935 V
   * - gate-bias divider
     - 2 units above and 7 below, each 2 um by 4.69 um, 1000 ohm Thevenin and 0.207 mA at tt
   * - coupling capacitor
     - cap_cmim 13.46 um square, 273.91 fF at tt
   * - decoder
     - 4 units on vtune in code 0, where the 1-unit and 2-unit segments stay parked at vdd,
       and all 7 units in codes 1 to 7
   * - pair
     - sg13_lv_nmos 109.56 um by 0.13 um, 22 fingers
   * - tail
     - mirror ratio 30.5 and high-band leg 23, so 1.525 mA and 2.675 mA at tt
   * - calibration
     - 38.58 fF and 44.94 fF on each tank node and swing factors of 1.0965 and 1.4166, switch off and on

The margins at each corner, from the same sizing.json, are these, in percent.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - coverage_low
     - -1.37
     - -0.59
     - -2.17
   * - coverage_high
     - -2.54
     - -2.55
     - -2.75
   * - overlap
     - +71.39
     - -1.35
     - +8.77
   * - spacing
     - +14.28
     - +18.57
     - +12.67
   * - kvco
     - +3.01
     - +10.37
     - -2.76
   * - core_current
     - +24.19
     - +2.39
     - +38.86
   * - startup_gain
     - +148.75
     - +84.28
     - +201.30
   * - device_stress
     - +11.34
     - +3.94
     - +15.95

The model does not meet every row. Its least margin is -2.76 %, and
coverage_low, coverage_high, overlap and kvco miss at their worst corner by
1.35 to 2.76 %. core_current meets with +2.39 % at ss. The tuning pole reads
67.0, 58.9 and 77.1 MHz at tt, ss and ff. The table below gives each row at its
worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
     - Margin
   * - coverage_low
     - 4.59774 GHz
     - max 4.5
     - ff
     - -2.17 %
   * - coverage_high
     - 5.83517 GHz
     - min 6
     - ff
     - -2.75 %
   * - overlap
     - 9.86501 %
     - min 10
     - ss
     - -1.35 %
   * - spacing
     - 21.8314 %
     - max 25
     - ff
     - +12.67 %
   * - kvco
     - 411.024 MHz/V
     - max 400
     - ff
     - -2.76 %
   * - core_current
     - 3.90421 mA
     - max 4
     - ss
     - +2.39 %
   * - startup_gain
     - 3.68559
     - min 2
     - ss
     - +84.28 %
   * - device_stress
     - 1.44092 V
     - max 1.5
     - ss
     - +3.94 %

Why the rows are out of reach
-----------------------------

The binding rows pull against each other across the corners. The reference
current is proportional to absolute temperature, so the tail carries 1.7 times as
much at ss (125 C) as at ff (-40 C). The swing at ss is therefore larger, which
averages the varactor over more of its C-V curve and narrows every sub-band,
while at ff the smaller swing steepens the curve. Overlap binds at ss and Kvco
at ff, and a wider varactor that helps one hurts the other. Coverage binds at both
ends at ff, where the tuning range is narrowest, and core_current binds at ss,
where the reference is largest. The seam between the inductor states spreads
in the model from 11 % of overlap at ff to 83 % at ss on the committed point, as the
bank's MIM capacitance rises at ss while the MOS capacitances fall, so the
solver holds the seam at its least corner and the rest is spent twice at ss.
The solver already places the seam with the bank steps, and the smallest seam
overlap at any corner sits near the 10 % limit.

On the committed sizing the model misses four rows. coverage_low reads
4.598 GHz against its maximum of 4.5 GHz at ff, a margin of -2.17 %, and
coverage_high reads 5.835 GHz against its minimum of 6 GHz at ff, -2.75 %.
overlap reads 9.87 % against 10 % at ss, -1.35 %, and kvco reads 411.0 MHz/V
against 400 MHz/V at ff, -2.76 %. These misses follow the extracted wiring of
design/wiring.json and the calibration on the extracted core's benches in
tests/cases/calibration_extracted, as the section Extraction into the sizing
tells.

Three attempts on the benches
-----------------------------

Each attempt solved with the model calibrated on the bands bench of the point
before it, and ran ``signoff run signoff/vco_core.toml --only spec`` on the
result. The figures are the worst over tt, ss and ff on the core's schematic.
The first column is the uncalibrated sizing of the commit that brought the
spiral's loss into the sizing.

.. list-table::
   :header-rows: 1

   * - Row
     - Uncalibrated
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - model's least margin
     - -1.72 %
     - -1.36 %
     - -1.16 %
     - -1.13 %
   * - coverage_low
     - 4.4214 GHz
     - 4.4675 GHz
     - 4.5057 GHz, misses
     - 4.5734 GHz, misses
   * - coverage_high
     - 5.6251 GHz, misses
     - 5.8833 GHz, misses
     - 5.8868 GHz, misses
     - 5.9216 GHz, misses
   * - overlap
     - -1.18 %, misses
     - -8.33 %, misses
     - -0.03 %, misses
     - -8.86 %, misses
   * - spacing
     - 15.92 %
     - 36.05 %, misses
     - 25.02 %, misses
     - 30.82 %, misses
   * - kvco
     - 838.0 MHz/V, misses
     - 419.8 MHz/V, misses
     - 429.3 MHz/V, misses
     - 428.7 MHz/V, misses
   * - core_current
     - 4.018 mA, misses
     - 4.037 mA, misses
     - 4.072 mA, misses
     - 4.056 mA, misses
   * - device_stress, a stretch row
     - 1.699 V, misses
     - 1.452 V
     - 1.416 V
     - 1.416 V

Attempt 1 took the terms of the first bench, 36.05 and 54.63 fF and swing
factors of 1.1163 and 1.3669. Attempt 2 took the terms of attempt 1's bench,
51.81 and 55.15 fF, and solved from four starts in place of two. Attempt 3
took the terms of attempt 2's bench, 54.12 and 59.00 fF, with the inductor
switch allowed up to 3200 um and the kit's switch table extended to match.
Attempt 3's start-up figures come from ``signoff sim signoff/vco_core.toml
startup``, as its spec run stopped on a duplicated vdd column that the
start-up deck then wrote. The deck and the waveform reader are mended.

After calibration the bench reads each centre within 2.5 % of the model, the
swing within 10 % and the high band's Kvco within 10 %. The terms do not carry
over from one point to the next, though. The low band's capacitance term read
36.1, 51.8, 54.1 and 35.8 fF on the four benched points, so a new point's low
band can land 1 to 2.5 % from its prediction. That is more than the margin the
model can leave, and overlap, which moves 10 points for each 0.5 % of edge
error, is the most exposed. signoff/pending lists every row that misses with its
best figure over the attempts.

Prediction against the benches
------------------------------

The committed sizing takes the wiring of its extracted core, so its
predictions are for that core. signoff's bands bench ran the extracted core at
tt, ss and ff in the CI run of commit 110d900. ``python -m
bamboo_tank.prediction collect`` wrote its per-code figures to
tests/cases/prediction/bands_values.csv, and ``python -m
bamboo_tank.prediction compare design/sizing.json
tests/cases/prediction/bands_values.csv --rst FILE`` wrote the table below.
Each cell gives the prediction, then the bench, then the bench's difference
from the prediction. The swing is the amplitude on each side at vtune 1.2 V.
``bamboo-tank verify`` writes the same comparison into its report, as
doc/verify.rst shows.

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
     - 4.5619 / 4.4783 (-1.8 %)
     - 4.6734 / 4.5876 (-1.8 %)
     - 212.7 / 205.7 (-3.3 %)
     - 0.438 / 0.458 (+4.4 %)
   * - tt
     - 1
     - 4.6415 / 4.5208 (-2.6 %)
     - 4.8279 / 4.6972 (-2.7 %)
     - 332.5 / 307.0 (-7.7 %)
     - 0.500 / 0.501 (+0.2 %)
   * - tt
     - 2
     - 4.7745 / 4.6452 (-2.7 %)
     - 4.9783 / 4.8379 (-2.8 %)
     - 377.6 / 348.7 (-7.6 %)
     - 0.474 / 0.477 (+0.6 %)
   * - tt
     - 3
     - 4.9395 / 4.7677 (-3.5 %)
     - 5.1652 / 4.9750 (-3.7 %)
     - 370.5 / 335.7 (-9.4 %)
     - 0.556 / 0.536 (-3.6 %)
   * - tt
     - 4
     - 5.0565 / 4.9409 (-2.3 %)
     - 5.2584 / 5.1358 (-2.3 %)
     - 336.9 / 330.8 (-1.8 %)
     - 0.548 / 0.537 (-2.1 %)
   * - tt
     - 5
     - 5.2198 / 5.0548 (-3.2 %)
     - 5.4418 / 5.2575 (-3.4 %)
     - 342.4 / 313.7 (-8.4 %)
     - 0.606 / 0.589 (-2.9 %)
   * - tt
     - 6
     - 5.3793 / 5.2019 (-3.3 %)
     - 5.6235 / 5.4229 (-3.6 %)
     - 382.3 / 349.4 (-8.6 %)
     - 0.592 / 0.565 (-4.6 %)
   * - tt
     - 7
     - 5.5759 / 5.3374 (-4.3 %)
     - 5.8477 / 5.5733 (-4.7 %)
     - 388.0 / 337.0 (-13.1 %)
     - 0.665 / 0.636 (-4.3 %)
   * - ss
     - 0
     - 4.5265 / 4.4504 (-1.7 %)
     - 4.6358 / 4.5538 (-1.8 %)
     - 190.2 / 188.1 (-1.1 %)
     - 0.460 / 0.453 (-1.5 %)
   * - ss
     - 1
     - 4.6174 / 4.4959 (-2.6 %)
     - 4.8035 / 4.6662 (-2.9 %)
     - 298.9 / 279.6 (-6.4 %)
     - 0.538 / 0.511 (-5.0 %)
   * - ss
     - 2
     - 4.7700 / 4.6476 (-2.6 %)
     - 4.9765 / 4.8459 (-2.6 %)
     - 347.2 / 349.1 (+0.6 %)
     - 0.505 / 0.478 (-5.4 %)
   * - ss
     - 3
     - 4.9530 / 4.7729 (-3.6 %)
     - 5.1835 / 4.9831 (-3.9 %)
     - 336.5 / 316.5 (-5.9 %)
     - 0.612 / 0.561 (-8.3 %)
   * - ss
     - 4
     - 4.9884 / 4.8956 (-1.9 %)
     - 5.1893 / 5.0820 (-2.1 %)
     - 305.0 / 301.3 (-1.2 %)
     - 0.580 / 0.537 (-7.5 %)
   * - ss
     - 5
     - 5.1661 / 5.0083 (-3.1 %)
     - 5.3883 / 5.2047 (-3.4 %)
     - 310.4 / 288.8 (-7.0 %)
     - 0.649 / 0.604 (-7.0 %)
   * - ss
     - 6
     - 5.3509 / 5.1883 (-3.0 %)
     - 5.5994 / 5.4116 (-3.4 %)
     - 353.0 / 338.0 (-4.3 %)
     - 0.633 / 0.571 (-9.8 %)
   * - ss
     - 7
     - 5.5693 / 5.3219 (-4.4 %)
     - 5.8473 / 5.5564 (-5.0 %)
     - 358.5 / 313.8 (-12.5 %)
     - 0.720 / 0.666 (-7.6 %)
   * - ff
     - 0
     - 4.5977 / 4.5020 (-2.1 %)
     - 4.7099 / 4.6155 (-2.0 %)
     - 234.7 / 224.6 (-4.3 %)
     - 0.406 / 0.448 (+10.2 %)
   * - ff
     - 1
     - 4.6650 / 4.5384 (-2.7 %)
     - 4.8484 / 4.7182 (-2.7 %)
     - 365.9 / 337.8 (-7.7 %)
     - 0.456 / 0.481 (+5.5 %)
   * - ff
     - 2
     - 4.7805 / 4.6431 (-2.9 %)
     - 4.9784 / 4.8368 (-2.8 %)
     - 411.0 / 377.1 (-8.3 %)
     - 0.433 / 0.462 (+6.6 %)
   * - ff
     - 3
     - 4.9254 / 4.7589 (-3.4 %)
     - 5.1420 / 4.9662 (-3.4 %)
     - 404.2 / 368.4 (-8.9 %)
     - 0.496 / 0.505 (+1.8 %)
   * - ff
     - 4
     - 5.1185 / 4.9746 (-2.8 %)
     - 5.3185 / 5.1613 (-3.0 %)
     - 362.9 / 325.4 (-10.3 %)
     - 0.517 / 0.532 (+3.0 %)
   * - ff
     - 5
     - 5.2648 / 5.0738 (-3.6 %)
     - 5.4828 / 5.2809 (-3.7 %)
     - 368.1 / 359.3 (-2.4 %)
     - 0.565 / 0.573 (+1.3 %)
   * - ff
     - 6
     - 5.4027 / 5.1965 (-3.8 %)
     - 5.6391 / 5.4203 (-3.9 %)
     - 406.0 / 370.8 (-8.7 %)
     - 0.552 / 0.555 (+0.4 %)
   * - ff
     - 7
     - 5.5750 / 5.3280 (-4.4 %)
     - 5.8352 / 5.5618 (-4.7 %)
     - 411.0 / 358.4 (-12.8 %)
     - 0.612 / 0.609 (-0.5 %)

The tool's own check holds every predicted centre within 8 % of the bench at
tt, and the swing and Kvco of every code within 5 % at every corner. Every
centre holds, from 1.83 to 4.49 % below the prediction at tt. Every sub-band
of every corner lies below its prediction, by 1.73 to 4.72 %, as the layout
carries more tank wiring than the sizing took (Extraction into the sizing,
below). 25 of the 48 swing and Kvco checks miss, 16 of them on Kvco, and
signoff/pending lists them under bamboo-tank:prediction_check. On the core's
schematic the calibrated sizing of attempt 3 read its centres from 0.43 %
below to 2.46 % above its prediction, and the uncalibrated sizing 2.3 to 4.8 %
low.

Extraction into the sizing
--------------------------

After the core is laid out and extracted, you solve again with the wiring
that extraction finds. ``make extracted`` has Magic extract the core, and
``make wiring`` writes its node capacitance into design/wiring.json::

   python -m bamboo_tank.extracted build/extracted/vco_core.spice --out design/wiring.json

``make views`` and ``make sizing`` then solve with it::

   bamboo-tank size specs/cdr_clock.toml --extracted design/wiring.json --calibrate VALUES --benched SIZING --benched-extracted WIRING

``--extracted`` takes an extracted netlist or such a wiring file. It gives the
wiring on each side of four nodes, which replace the estimates above.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring taken
     - Where the model puts it
   * - tank
     - outp and outn, the other side counted twice
     - on each tank node
   * - tap
     - tapp and tapn, the other side counted twice
     - on each tap between L1 and L2
   * - tune
     - the tuning nodes, vtune and any switched segment's node
     - carried along only, as a virtual ground of the tank
   * - varactor gate
     - varactor_gate_p and varactor_gate_n, the other side counted twice
     - on each varactor gate node, behind its coupling capacitor

The bank's switch-node figures stay those of the extracted vco_bank.
sizing.json names the file under ``wiring.source``, and its generated line
carries the options. The calibration must see the wiring of the core that its
benches ran, so ``--benched-extracted`` gives that core's wiring. Without it
the fit takes the wiring that the benched sizing was solved with.

The loop from layout back to sizing stops by count. Each round takes the
wiring of the layout drawn from the last sizing. The first three rounds took
the calibration of the first extracted core, the layout of commit 5dd7803,
whose bands benches in CI read the sub-band centres 5.0 % (L1 + L2) and 5.9 %
(high band) above the uncalibrated model on the mean. The signoff run on the
third round's core then read the centres 3.5 to 5.5 % above the calibrated
model (``python -m bamboo_tank.prediction compare``), so the calibration was
fitted again on those benches, and the fourth solve is the committed sizing.
The wiring is each side's, in fF.

.. list-table::
   :header-rows: 1

   * - Round
     - Wiring in (tank, tap, varactor gate)
     - Calibration terms (off, on)
     - Worst row in the model
     - Wiring of its layout
   * - 1
     - 125.6, 553.7, 32.9
     - +83.6 and +94.8 fF
     - kvco, -2.54 %
     - 85.4, 924.6, 34.4
   * - 2
     - 85.4, 924.6, 34.4
     - +83.6 and +94.8 fF
     - kvco, -3.54 %
     - 97.4, 925.6, 32.8
   * - 3
     - 97.4, 925.6, 32.8
     - +83.6 and +94.8 fF
     - kvco and overlap, -2.18 %
     - 90.2, 879.1, 34.4
   * - 4, committed
     - 90.2, 879.1, 34.4
     - +38.6 and +44.9 fF
     - kvco, -2.76 %
     - 106.2, 909.8, 32.2

The fourth layout's wiring is that of the committed core, whose segments 0
and 1 share one tuning node. The wiring does not settle within the rounds. The pair, the bank and the
inductor switch change size from round to round, and the tank wiring moves by
10 to 20 % with them. tests/cases/calibration_extracted holds the bench
figures of the third round's core, that core's sizing and its wiring, which
``make views`` fits on. The benches run the C extraction with folded fingers,
not an RC extraction (signoff/pending).

The first budget
----------------

Even spacing has no exact solution, because two of the three steps of an inductor
state are the C1 step at different total capacitance. The sizing treats spacing as a
minimax term. On the first budget, a first estimate of the tank per side
(L1 + L2 1.4 nH, L1 1.0 nH, 600 fF fixed, C1 65 fF, 120 fF of varactor swing
and ideal switches), the least deviation over C2 is 13.21 % at C2 = 130.8 fF,
against 13.60 % at C2 = 2 C1. tests/test_sizing.py holds this figure.
