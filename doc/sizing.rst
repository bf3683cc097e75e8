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
       drain-source capacitance once more and the tap's capacitance across the L2
       branch, or ``inductance_switch_on`` with half the switch's on-resistance
       across it, where the L2 branch is L2 in series with R2, both with the
       coupling M of the spiral geometry
   * - series resistance
     - ``resistance_switch_off`` or ``resistance_switch_on`` of the same side
       impedance, R1 included, so that R_p,L = (omega L)^2 / R_s, with the
       spiral's crowding factor on R1 and R2
   * - spiral oxide capacitance
     - half of the outer section's on the tank node, and the other half with
       half of the inner section's on the tap, as the benches' spiral model
       puts them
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

SIZING is the sizing.json whose core the benches ran. The bench's error differs
from one bank bit to the next, so the fit takes four terms for each inductor
state. On tests/cases/calibration_extracted at tt, the bench's C1 step reads 32.3
to 35.1 fF where the model's reads 40.2 to 45.6 fF (tests/test_held_out.py, below).
Only the lower edges of codes 0 and 1 step less, 13.4 fF on the bench and 22.5 fF
in the model.

.. list-table::
   :header-rows: 1

   * - Term
     - sizing.json key
     - What it does
   * - base
     - ``base_ff``
     - a capacitance on each tank node in every code of the state
   * - bit 0
     - ``bit0_ff``
     - a capacitance on each tank node in the codes where bank bit 0 (C1) is on
   * - bit 1
     - ``bit1_ff``
     - a capacitance on each tank node in the codes where bank bit 1 (C2) is on
   * - swing factor
     - ``swing_factor``
     - a factor on the current-limited swing before it bends into the voltage limit

Each round evaluates the benched point with the terms so far. For each code it
takes the capacitance that moves the model's edges onto the bench's, which is
C ((f_model / f_bench)^2 - 1) with the model's inductance held, and averages it
over the corners and both edges. A bit's term moves by the mean step of that
capacitance from the state's codes with the bit off to those with it on, which
is the bench's step less the model's. Bank code 0 has both bits on, code 1 bit 1,
code 2 bit 0 and code 3 neither, in each state. The base takes the rest of the
state's mean. The swing factor moves the model's swing at vtune 1.2 V onto the
bench's, on the mean over the state's codes and corners.

.. list-table::
   :header-rows: 1

   * - Fit setting
     - Value
   * - rounds
     - at most 3
   * - converged
     - each state's mean centre error within 0.1 %, each bit's mean step error within
       0.5 fF and each state's mean swing ratio within 0.5 %
   * - base term
     - at most 200 fF either way
   * - bit term
     - at most 100 fF either way
   * - swing factor
     - 0.5 to 2.0

A fit that does not converge within its rounds, a term past its bound, a bench
swing at or above the model's voltage limit, or a values file that cannot be
read stops the command with status 2 and one message. size prints the terms of
each state. sizing.json records them under ``calibration``, with the rounds, the
two files that the fit took, and the residuals ``centre_error_pct``,
``bit0_step_error_ff``, ``bit1_step_error_ff`` and ``swing_ratio``. A sizing
written before the bit terms records one ``capacitance_ff`` for each state
instead. Every reader still takes it as a benched core, and no fit reuses its
terms. ``make views`` and ``make sizing`` solve with the calibration of
tests/cases/prediction, the benched core of commit 110d900, and the wiring of
design/wiring.json, so that the committed sizing can be rebuilt (Extraction
into the sizing, below). Both take
the best point when a row misses, so that signoff judges its core while
signoff/pending lists the rows that miss.

Held-out check
~~~~~~~~~~~~~~

A calibration is only worth its terms if it predicts a core that it was not
fitted on. The aim is every edge of that core within 1 % at tt, ss and ff.
``calibration.held_out`` fits on one benched core and predicts another, and
tests/test_held_out.py runs it both ways on the two benched extracted cores.

.. list-table::
   :header-rows: 1

   * - Case folder
     - Core
   * - tests/cases/calibration_extracted
     - the third round's core of the first layout, with 90.2 fF of tank wiring
   * - tests/cases/prediction
     - the core of commit 110d900, with 106.2 fF of tank wiring, which ``make views`` fits on

Each folder holds the bench figures (bands_values.csv), the core's sizing.json and
its extracted wiring.json, and a folder that lacks one fails. The test prints every
code's lower and upper edge error at each corner and each corner's largest. You
run it with::

   python -m pytest -q -s tests/test_held_out.py

On the model of this commit it printed these largest errors, predicted over
benched, less one.

.. list-table::
   :header-rows: 1

   * - Fitted on
     - Predicted
     - tt
     - ss
     - ff
   * - calibration_extracted
     - prediction
     - +1.18 %
     - +1.70 %
     - +1.19 %
   * - prediction
     - calibration_extracted
     - -1.37 %
     - -1.52 %
     - -1.77 %

Both miss the aim, and signoff/pending lists them as bamboo-tank:held_out_prediction
and bamboo-tank:held_out_prediction_reverse. The bit terms of the two fits lie
within 3.1 fF of each other. The base terms read +20.0 and +28.0 fF (off, on) when
fitted on calibration_extracted and +29.4 and +42.2 fF when fitted on prediction,
whose pair is 109.6 um wide against 79.0 um. Before the model counted the pair's
cross capacitances (doc/models.rst, Pair device) the base terms read +92.8 and
+106.3 fF against +122.4 and +145.4 fF, and the largest errors 3.2 to 3.8 %. The
part of the base that still grows with the pair's width, about 9 to 14 fF between
the two cores, is what the held-out prediction misses by.

The same test compares the bit terms once with a hand calculation at tt, fitted on
calibration_extracted at tt alone. The bench's tank capacitance in the code with
the bit off is the model's scaled by (f_model / f_bench)^2, and the frequency ratio
of the two codes of a step then gives the bench's step, as
C ((f_off / f_on)^2 - 1). The model's own frequencies give its step, and the
difference is the term. The hand value is the mean over the bit's two code pairs
and both edges. It lies 0.08 to 1.06 fF from the fit, within the comparison's
1.5 fF, which half or twice a term or the other bit's term would not meet.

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
2. The decoder search then takes, for every code, the count of units on vtune. It
   searches every table exactly, as described below.
3. After three such rounds, with the tap turns and the mirror ratios on their grid
   in the last, a compass search of at most 150 evaluations puts the point on the
   layout grid.

Widths land on 0.01 um, the gate bias on 5 mV, the tap on an eighth of a turn and
the mirror ratios on halves, as the mirror's reference side has two unit devices.

The decoder search takes the sub-bands in order of their centres at each corner,
as the exact evaluation does, so two codes whose sub-bands swap places are paired
by frequency and not by code. The smooth stage's overlap pieces do the same. The
search evaluates each inductor state's tables whole and joins them where the two
states meet in frequency. Where the states cross at some corner, it evaluates the
joined tables whole. Of the tables whose least margin lies within 0.0001 (0.01
points of margin) of the best, it keeps the one with the most units on vtune, so
that a code parks units at vdd only where a row needs them. Of those it keeps the
table whose next-least margin is greatest, then the one after, over each code's
own margin, both coverage rows, the spacing of each state and the overlap at each
place in frequency order.

You add starting points with ``--start SIZING``, once for each sizing.json. The
solver runs from each after the fixed starts, from the sizing's point on the grid.
It takes its own decoder table and the fixed spiral spacing. A point outside the
variables' bounds is clipped to them, with one line that names each clipped
variable. A start that cannot be read stops the command with status 2 before the
solve. The command prints which search gave the best point.

The command prints each search variable that ends at its low or high bound, and
sizing.json lists them under ``at_bounds``.

.. list-table::
   :header-rows: 1

   * - Field of at_bounds
     - Meaning
   * - variable
     - the search variable, as bamboo_tank/sizing.py names it in VARIABLES
   * - bound
     - low or high
   * - value
     - its value, within half its resolution of the bound, or the last value of
       its finger grid before the bound

A variable at a bound tells you where the search would go further if the range
allowed it. The reader checks the list where a sizing has it, as sizings written
before it, such as the benched cores that the calibration reads, lack it.
You time the whole command on one core with::

   python benchmarks/size_time.py

Solved point
------------

These sizes are from ``make views``, which runs ``bamboo-tank size
specs/cdr_clock.toml --extracted design/wiring.json --calibrate
tests/cases/prediction/bands_values.csv --benched
tests/cases/prediction/sizing.json --benched-extracted
tests/cases/prediction/wiring.json`` with the kit tables of ``make kit``, in the
third round of Extraction into the sizing, below. design/sizing.json holds every
figure below.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - spiral
     - 144.22 um outer diameter, 5.5 um track, 6 turns, tap at 4.875 turns, L1 1.711 nH, L2 0.085 nH,
       M 0.104 nH per side
   * - inductor switch
     - sg13_lv_pmos 2979.03 um by 0.13 um, 597 fingers
   * - bank bit 0
     - 2 units per side, sg13_lv_nmos 7.5 um, 3 fingers
   * - bank bit 1
     - 4 units per side, sg13_lv_nmos 114.08 um, 23 fingers
   * - varactor
     - segments of 2.23, 4.46, 8.92 um by 0.5 um, gate bias 0.91 V
   * - gate-bias divider
     - 6 units above and 19 below, each 2 um by 1.42 um, 0.219 mA at tt
   * - coupling capacitor
     - cap_cmim 15.51 um square, 363.32 fF at tt
   * - decoder
     - all 7 units on vtune in every code
   * - pair
     - sg13_lv_nmos 50.88 um by 0.13 um, 12 fingers
   * - tail
     - mirror ratio 23.5 and high-band leg 18, so 1.175 mA and 2.075 mA at tt
   * - calibration
     - base +29.41 fF and +42.24 fF, bit 0 -10.07 fF and -11.28 fF, bit 1 -8.33 fF and -9.08 fF
       on each tank node, and swing factors of 1.5711 and 1.5023, switch off and on

The margins at each corner, from the same sizing.json, are these, in percent.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - coverage_low
     - -0.53
     - +0.63
     - -1.65
   * - coverage_high
     - -1.70
     - -1.86
     - -1.77
   * - overlap
     - +128.99
     - +4.83
     - -2.41
   * - spacing
     - +56.92
     - +52.15
     - +60.27
   * - kvco
     - +7.33
     - +18.15
     - -2.35
   * - core_current
     - +38.90
     - +21.98
     - +50.25
   * - startup_gain
     - +63.47
     - +42.47
     - +70.75
   * - device_stress
     - +8.98
     - +4.57
     - +12.58

The model does not meet every row. Its least margin is -2.41 %, and
coverage_low, coverage_high, overlap and kvco miss at their worst corner by
1.65 to 2.41 %. The tuning pole reads 63.6, 54.9 and 74.5 MHz at tt, ss and
ff. The table below gives each row at its worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corner
     - Margin
   * - coverage_low
     - 4.5742 GHz
     - max 4.5
     - ff
     - -1.65 %
   * - coverage_high
     - 5.88854 GHz
     - min 6
     - ss
     - -1.86 %
   * - overlap
     - 9.75929 %
     - min 10
     - ff
     - -2.41 %
   * - spacing
     - 11.9627 %
     - max 25
     - ss
     - +52.15 %
   * - kvco
     - 409.401 MHz/V
     - max 400
     - ff
     - -2.35 %
   * - core_current
     - 3.12097 mA
     - max 4
     - ss
     - +21.98 %
   * - startup_gain
     - 2.84936
     - min 2
     - ss
     - +42.47 %
   * - device_stress
     - 1.4315 V
     - max 1.5
     - ss
     - +4.57 %

Rows not met yet
----------------

The four rows that miss in the model are not met yet, and none of them is out
of reach. A row is out of reach only after three attempts that are three
designs, a changed band plan, swing plan, floorplan or device choice, and a
range budget that shows why no design of the topology meets it. The three
attempts below were calibrations of one design, so they show neither.

The binding rows pull against each other across the corners. The reference
current is proportional to absolute temperature, so the tail carries 1.7
times as much at ss (125 C) as at ff (-40 C), and the model's swing runs from
0.43 V at ff in code 0 to 0.71 V at ss in code 7. The larger swing at ss
averages the varactor over more of its C-V curve and narrows every sub-band,
while the smaller swing at ff steepens it. Kvco and overlap therefore bind at
ff, and coverage at both ends. The seam between the inductor states overlaps
77 % at ss and 10 % at ff, because the bank's MIM capacitance rises at ss while
the MOS capacitances fall, so most of a sub-band is spent twice at ss. The range
budget below gives the ratios at each corner, and the solver reports that the
spiral's turns and the bank's C1 units end at their bounds. The issue Closing
the band, part 2, studies the levers that move these limits.

Range budget
------------

A row may be listed as out of reach only with a budget that shows why. The sizing
writes one for each corner under ``range_budget`` in sizing.json, and
``bamboo-tank bands`` prints it after the rows in three tables. bands refuses a
sizing.json written before the budget with one message that names the missing key,
and you then size again.

The first table holds one line for each corner.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - L off nH, L on nH
     - inductance on each side where the states meet, code 3 at the top vtune level
       and code 4 at the lowest, each at its own frequency
   * - L ratio
     - L off over L on
   * - C off, C on
     - the tank capacitance of the state's lowest code at the lowest vtune level over
       that of its highest code at the top level, codes 0 and 3 off and codes 4 and 7 on
   * - LxC off, LxC on
     - the L ratio times each state's C ratio
   * - range
     - (f_max / f_min)^2 of the sub-bands, with f_min the least lower edge and f_max
       the greatest upper edge, as the coverage rows take them
   * - needed
     - (f_max / f_min)^2 that the coverage rows ask for, (6.0 / 4.5)^2 = 1.7778
   * - seam %
     - overlap of codes 3 and 4, as the overlap row measures it, negative for a gap

The L x C products are kept for reference, but they do not give the range. The
second table splits the range exactly into the tuning of each state and the seam
between them. With f(c, low) and f(c, top) the frequency of code c at the lowest
and the top vtune level, the range is::

   (f_max / f_min)^2 = (f(3, top) / f(0, low))^2
                     x (f(4, low) / f(3, top))^2
                     x (f(7, top) / f(4, low))^2

The product holds exactly whenever code 0 at the lowest level sets f_min and code 7
at the top sets f_max. The sizing and every reader of sizing.json refuse a budget
whose three factors miss its range by more than 1e-5 of it, and the message names
the codes that set the ends.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - own L off, own L on
     - ``state_inductance_ratio``, the state's inductance at its lowest code and the
       lowest vtune level over that at its highest code and the top level
   * - C off, C on
     - the C ratios of the first table
   * - tune off, tune on
     - ``tuning_ratio``, the first and the third factor, (f at the state's highest
       code and the top level over f at its lowest code and the lowest level)^2. It
       is the state's C ratio times its own L ratio.
   * - seam
     - ``seam_factor``, the middle factor, below 1 where codes 3 and 4 overlap and
       above 1 where they leave a gap
   * - 0 % seam
     - tune off x tune on, the range with codes 3 and 4 just meeting
   * - range, needed
     - as in the first table

A state's own L ratio differs from 1 because the inductance moves with frequency.
Off, it rises toward the top of the state's span as the frequency nears the
resonance of L2 with the capacitance at the tap, so the own L ratio lies below 1
and costs tuning. On the point of design/sizing.json, evaluated by
``python -m pytest -q -s tests/test_budget.py``, it reads 0.981 to 0.984 off and
1.001 to 1.004 on.

A line below the tables reads each corner. It gives the two tuning ratios, the seam
factor, their product as the range against the needed range, and the 0 % seam
product. Any overlap at the seam only lowers the range, so while the overlap row is
met the range stays below the 0 % seam product. The line ends with one of these
verdicts.

.. list-table::
   :header-rows: 1

   * - Verdict
     - What you do
   * - the range is reached
     - nothing for coverage, as both the range and the 0 % seam product reach the
       needed range
   * - the seam's overlap costs the shortfall
     - move the seam toward the overlap row's 10 %, as the states' own tuning
       reaches the needed range with a seam of zero overlap, and the overlap of
       codes 3 and 4 spends the rest
   * - the states' own tuning falls short before the seam
     - raise a state's tuning ratio, with less fixed capacitance or more of the bank
       and the varactor, or bring the off state's own L ratio nearer 1, as no
       placement of the seam that the overlap row allows reaches the range
   * - the range is reached only through the gap at the seam
     - the same as the line above, as the range holds only while codes 3 and 4
       leave a gap, which the overlap row refuses

The third table splits the tank capacitance on each node of code 0 at the lowest
vtune level and of code 7 at the top level, the two ends of the range.

.. list-table::
   :header-rows: 1

   * - Part
     - What it holds
   * - pair
     - cgg + cdd of one pair device from the kit table
   * - bank
     - both bits in the code's state at the code's frequency, with the bank's wiring
   * - varactor
     - the varactor gate node (its segments at the code's gate swing, the bias
       resistor's end and the gate wiring) in series with its coupling cap_cmim
   * - wiring
     - the tank wiring, extracted or estimated
   * - spiral
     - the half of the outer section's oxide capacitance that sits at the tank node,
       as the other half sits at the tap
   * - buffer
     - the buffer input of the specification
   * - plate
     - the bottom plate of the coupling cap_cmim
   * - calib
     - the calibration terms of the code's inductor state and bank bits

The parts sum to the model's tank capacitance within 0.01 fF, and the sizing and
every reader of sizing.json refuse a split that does not. The parts are taken at the
solved frequency and swing, while the model's last pass took them at the pass
before. On the point of design/sizing.json that left about 0.00035 fF in
``python -m pytest -q -s tests/test_budget.py``. Where the model's calibration gives no
capacitance for each code, the calibration column is the rest of the tank
capacitance, and the header line says so. The budget of the point that you size is
the one that ``bamboo-tank bands`` prints, so you read it with::

   bamboo-tank bands design/sizing.json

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
predictions are for that core. ``signoff sim signoff/vco_core.toml bands
--corner tt`` and the same at ss and ff ran the extracted core of this
commit's design/sizing.json. ``python -m bamboo_tank.prediction collect``
wrote its per-code figures to tests/cases/committed/bands_values.csv, and
``python -m bamboo_tank.prediction compare design/sizing.json
tests/cases/committed/bands_values.csv --rst FILE`` wrote the table below.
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
     - 4.5238 / 4.6123 (+2.0 %)
     - 4.7058 / 4.8018 (+2.0 %)
     - 306.2 / 325.6 (+6.3 %)
     - 0.468 / 0.461 (-1.4 %)
   * - tt
     - 1
     - 4.6601 / 4.7726 (+2.4 %)
     - 4.8591 / 4.9848 (+2.6 %)
     - 312.4 / 336.9 (+7.8 %)
     - 0.510 / 0.503 (-1.5 %)
   * - tt
     - 2
     - 4.8046 / 4.9001 (+2.0 %)
     - 5.0237 / 5.1354 (+2.2 %)
     - 354.9 / 389.6 (+9.8 %)
     - 0.490 / 0.480 (-2.0 %)
   * - tt
     - 3
     - 4.9682 / 5.1153 (+3.0 %)
     - 5.2105 / 5.3755 (+3.2 %)
     - 362.1 / 383.6 (+5.9 %)
     - 0.542 / 0.537 (-1.0 %)
   * - tt
     - 4
     - 5.1043 / 5.2364 (+2.6 %)
     - 5.3167 / 5.4585 (+2.7 %)
     - 314.4 / 337.1 (+7.2 %)
     - 0.551 / 0.539 (-2.1 %)
   * - tt
     - 5
     - 5.2575 / 5.4209 (+3.1 %)
     - 5.4895 / 5.6659 (+3.2 %)
     - 321.2 / 337.7 (+5.1 %)
     - 0.598 / 0.593 (-0.9 %)
   * - tt
     - 6
     - 5.4294 / 5.5728 (+2.6 %)
     - 5.6864 / 5.8433 (+2.8 %)
     - 362.3 / 386.5 (+6.7 %)
     - 0.584 / 0.569 (-2.6 %)
   * - tt
     - 7
     - 5.6142 / 5.8143 (+3.6 %)
     - 5.8982 / 6.1180 (+3.7 %)
     - 370.7 / 385.5 (+4.0 %)
     - 0.643 / 0.643 (-0.0 %)
   * - ss
     - 0
     - 4.4716 / 4.5532 (+1.8 %)
     - 4.6441 / 4.7313 (+1.9 %)
     - 263.0 / 295.9 (+12.5 %)
     - 0.508 / 0.466 (-8.3 %)
   * - ss
     - 1
     - 4.6241 / 4.7242 (+2.2 %)
     - 4.8147 / 4.9225 (+2.2 %)
     - 267.8 / 297.6 (+11.1 %)
     - 0.565 / 0.526 (-6.8 %)
   * - ss
     - 2
     - 4.7879 / 4.8773 (+1.9 %)
     - 5.0007 / 5.0975 (+1.9 %)
     - 309.9 / 347.0 (+12.0 %)
     - 0.538 / 0.491 (-8.8 %)
   * - ss
     - 3
     - 4.9755 / 5.0980 (+2.5 %)
     - 5.2137 / 5.3462 (+2.5 %)
     - 315.1 / 340.5 (+8.1 %)
     - 0.610 / 0.573 (-6.0 %)
   * - ss
     - 4
     - 5.0294 / 5.1481 (+2.4 %)
     - 5.2309 / 5.3577 (+2.4 %)
     - 271.9 / 308.3 (+13.4 %)
     - 0.596 / 0.544 (-8.7 %)
   * - ss
     - 5
     - 5.2016 / 5.3442 (+2.7 %)
     - 5.4235 / 5.5751 (+2.8 %)
     - 278.1 / 301.8 (+8.5 %)
     - 0.657 / 0.616 (-6.2 %)
   * - ss
     - 6
     - 5.3972 / 5.5293 (+2.4 %)
     - 5.6470 / 5.7915 (+2.6 %)
     - 319.3 / 362.9 (+13.6 %)
     - 0.638 / 0.580 (-9.0 %)
   * - ss
     - 7
     - 5.6102 / 5.7834 (+3.1 %)
     - 5.8885 / 6.0749 (+3.2 %)
     - 327.4 / 353.7 (+8.0 %)
     - 0.713 / 0.682 (-4.4 %)
   * - ff
     - 0
     - 4.5742 / 4.6701 (+2.1 %)
     - 4.7633 / 4.8725 (+2.3 %)
     - 353.0 / 370.3 (+4.9 %)
     - 0.426 / 0.443 (+3.9 %)
   * - ff
     - 1
     - 4.6920 / 4.8196 (+2.7 %)
     - 4.8963 / 5.0414 (+3.0 %)
     - 359.1 / 381.2 (+6.1 %)
     - 0.459 / 0.473 (+3.1 %)
   * - ff
     - 2
     - 4.8180 / 4.9260 (+2.2 %)
     - 5.0399 / 5.1673 (+2.5 %)
     - 401.9 / 427.6 (+6.4 %)
     - 0.441 / 0.454 (+3.0 %)
   * - ff
     - 3
     - 4.9558 / 5.1212 (+3.3 %)
     - 5.1976 / 5.3960 (+3.8 %)
     - 408.7 / 449.4 (+10.0 %)
     - 0.480 / 0.496 (+3.3 %)
   * - ff
     - 4
     - 5.1740 / 5.3081 (+2.6 %)
     - 5.3948 / 5.5429 (+2.7 %)
     - 356.0 / 368.7 (+3.6 %)
     - 0.512 / 0.529 (+3.2 %)
   * - ff
     - 5
     - 5.3056 / 5.4778 (+3.2 %)
     - 5.5439 / 5.7354 (+3.5 %)
     - 361.8 / 375.4 (+3.7 %)
     - 0.551 / 0.570 (+3.4 %)
   * - ff
     - 6
     - 5.4555 / 5.6047 (+2.7 %)
     - 5.7158 / 5.8841 (+2.9 %)
     - 402.7 / 418.9 (+4.0 %)
     - 0.538 / 0.550 (+2.4 %)
   * - ff
     - 7
     - 5.6100 / 5.8263 (+3.9 %)
     - 5.8935 / 6.1386 (+4.2 %)
     - 409.4 / 425.2 (+3.9 %)
     - 0.585 / 0.606 (+3.6 %)

The sizing's calibration was fitted on the core of commit 110d900 and never on
this core, so the table is a held-out prediction. The tool's own check holds
every predicted centre within 8 % of the bench at tt, and the swing and Kvco
of every code within 5 % at every corner. Every centre holds, from 2.00 to
3.65 % above the prediction at tt, and every sub-band of every corner lies
above its prediction, by 1.85 to 4.01 %. Kvco reads 3.6 to 13.6 % high and the
swing from 9.0 % low to 3.9 % high, so 25 of the 48 swing and Kvco checks
miss, and signoff/pending lists them under bamboo-tank:prediction_check.
tests/test_held_out.py makes the same prediction from the fit and reads the
edges at most 3.91 % off (bamboo-tank:held_out_committed). The committed pair
is 50.88 um wide against the 109.56 um pair of the core that the calibration
was fitted on, and the part of the calibration's base term that grows with the
pair's width does not carry (Held-out check, above).

On the same extracted core, ``signoff run signoff/vco_core.toml`` on a clean
clone of commit 8ea2156 met coverage_high (6.0749 GHz at ss), core_current,
startup, startup_gain (2.985 at ss) and the project's own rows, and missed
coverage_low (4.6701 GHz at ff), overlap (-0.18 % at ss), spacing (30.48 % at
ff) and kvco (449.4 MHz/V at ff). The fault pair_w_quartered failed
startup_gain at 1.755, so it is caught.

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
fitted again on those benches, and the fourth solve was the sizing of commit 110d900.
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

The fourth layout's wiring is that of the core of commit 110d900, whose
segments 0 and 1 share one tuning node. The wiring does not settle within the
rounds. The pair, the bank and the inductor switch change size from round to
round, and the tank wiring moves by 10 to 20 % with them.
tests/cases/calibration_extracted holds the bench figures of the third round's
core, that core's sizing and its wiring, and tests/cases/prediction those of the
core of commit 110d900.

The model of this release, with R2 in series with L2, the pair at its own
current density with its cross capacitances, the decoder's parking rule and a
term for each bank bit, was solved again in three rounds. Each round took the
calibration fitted on tests/cases/prediction (base +29.41 and +42.24 fF, off and
on) and the wiring of the layout before it, by ``make wiring`` and ``make
views``, and ``make -B build`` drew and extracted its core.

.. list-table::
   :header-rows: 1

   * - Round
     - Wiring in (tank, tap, varactor gate)
     - Worst row in the model
     - Wiring of its layout
   * - 1
     - 106.2, 909.8, 32.2
     - coverage_high, -2.90 %
     - 72.4, 787.7, 34.6
   * - 2
     - 72.4, 787.7, 34.6
     - kvco, -2.39 % with overlap at -1.41 %
     - 78.0, 776.8, 34.4
   * - 3, committed
     - 78.0, 776.8, 34.4
     - overlap, -2.41 %
     - 77.0, 859.0, 34.6

The third round's tank wiring lies within 1.0 fF of what it took and its gate
wiring within 0.2 fF, but its tap wiring moved 82 fF with the inductor switch's
width. The loop stopped there by count. The benches run the C extraction with
folded fingers, not an RC extraction (signoff/pending).

The first budget
----------------

Even spacing has no exact solution, because two of the three steps of an inductor
state are the C1 step at different total capacitance. The sizing treats spacing as a
minimax term. On the first budget, a first estimate of the tank per side
(L1 + L2 1.4 nH, L1 1.0 nH, 600 fF fixed, C1 65 fF, 120 fF of varactor swing
and ideal switches), the least deviation over C2 is 13.21 % at C2 = 130.8 fF,
against 13.60 % at C2 = 2 C1. tests/test_sizing.py holds this figure.
