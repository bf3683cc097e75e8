Models and kit tables
=====================

The sizing stands on four models: the specification reader, the tank
equations, the spiral model and the kit tables. Each is checked once against a
hand calculation or a second simulation in the test suite, and the
Comparisons table gives the figures of those tests.

Specification
-------------

specs/cdr_clock.toml holds the clock oscillator's specification. Each limit is
written once and names the row of signoff/vco_core.limits.toml that it matches.
You check a specification file, and compare it with the sign-off limits, with::

   python -m bamboo_tank.spec specs/cdr_clock.toml --limits signoff/vco_core.limits.toml

The reader refuses a missing file, a file that is not TOML, an unknown or
missing key, a value of the wrong type or out of its range, and any kit other
than ihp-sg13g2. It prints one message and exits with status 2, and it writes
nothing. ``bamboo-tank size`` reads the specification the same way.

The buffer's input load of 20 fF on each tank node is an estimate until the
buffer is drawn.

Equations
---------

bamboo_tank/equations.py holds the equations in sympy and evaluates them with
numpy. Most of them come from two papers, which References gives by their
full titles: the dual-band paper for the switched inductor, the switched
capacitor bank and the figures of merit, and the GaAs paper for the Leeson
phase noise.

.. list-table::
   :header-rows: 1

   * - Function
     - Equation
   * - ``inductance_switch_off``, ``inductance_switch_on``
     - the dual-band paper, section 2.1, equations (1) and (2), with the coupling M between L1 and L2
   * - ``bank_capacitance``
     - the dual-band paper, section 2.2, equations (3) and (4), with the switch's off capacitance and on-resistance
   * - ``large_signal_capacitance``
     - the first-harmonic average of a C-V table over a sinusoidal swing
   * - ``tank_swing``, ``loop_gain``
     - (2/pi) I R_p and gm R_p
   * - ``leeson``
     - the GaAs paper, section 1.2, with 2FkT/P_s and the tank Q
   * - ``figure_of_merit``
     - FoM and tuning-range FoM of the dual-band paper's table note

With the switch off, one side of the spiral is L1 + L2 + 2M at low frequency.
With it on, the shorted L2 carries induced current and the side is L1 - M^2/L2.
For a switch between the two taps, or between the two sides of the bank, you
pass half its on-resistance and twice its drain-source capacitance, because
the middle of the switch is a virtual ground.

Spiral model
------------

bamboo_tank/spiral.py models the center-tapped octagonal spiral. L comes from
the modified Wheeler expression, the coupling between L1 and L2 from the
inductances of the whole spiral and of its two parts, the series R from the
TopMetal2 sheet resistance with its skin depth and temperature, and the oxide
capacitance from the metal area and the fringe of both edges. Two terms add the
loss that the skin effect leaves out. A crowding factor of 1.5338 multiplies the
series R, and a substrate conductance of 5.3654e9 S per farad of oxide
capacitance loads each tank node. ``bamboo_tank.spiral.fit_loss`` fits both to
the Q of 18.0 at 5 GHz and 19.4 at 6 GHz that the kit's openEMS example, a
TopMetal2 octagon of about 1.7 nH, gives, for an octagon of three 10 um turns of
that inductance. The skin effect alone reads Q 32.8 and 37.4 there. ``python -m
bamboo_tank.spiral`` writes the model as a SPICE subcircuit with the ports outp,
outn, tapp, tapn, vdd and vss, for benches only.

Switched inductance
-------------------

The inductor switch lies across the L2 branch of each side, which is L2 in
series with its own resistance R2, coupled to L1 through M. The middle of the
switch is a virtual ground, so each side sees half its on-resistance when it is
on, and its off capacitance with the spiral's tap capacitance when it is off.
Both states come from one impedance, and ``resistance_switch_off`` and
``resistance_switch_on`` give the whole series resistance of the side with R1
and R2. With M close to L2, as in the committed spiral, the half on-resistance
counts about four times and R2 about once.

You compare the expressions with an ngspice ac run of the spiral bench model
and the kit's sg13_lv_pmos switch of design/sizing.json, at 5 GHz and tt, with::

   python -m pytest -q -s tests/test_switch_ac.py

The test removes the substrate resistance and the half of C1 on each tank node
from the port first, as the sizing counts them in the tank. It holds each figure
within 2 %.

.. list-table::
   :header-rows: 1

   * - Switch
     - L, ngspice
     - L, model
     - R, ngspice
     - R, model
   * - on
     - 1.3028 nH
     - 1.3036 nH (+0.06 %)
     - 4.4901 ohm
     - 4.4786 ohm (-0.26 %)
   * - off
     - 1.6596 nH
     - 1.6596 nH (0.00 %)
     - 3.6314 ohm
     - 3.6313 ohm (0.00 %)

The earlier placement, with R2 in series with the switch, reads 5.613 ohm on
(+25.0 %) and 3.304 ohm off (-9.0 %). The test keeps that case to show that it
misses.

Kit tables
----------

``make kit`` runs short ngspice characterisations of the kit devices at tt, ss
and ff into build/kit. tests/cases/kit holds a copy for the tests.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
   * - varactor_cv.csv
     - small-signal capacitance of a 10 um by 0.5 um inversion-mode varactor against gate and tuning voltage
   * - switches.csv
     - on-resistance and off capacitances of sg13_lv_nmos bank switches and sg13_lv_pmos inductor switches against width
   * - pair.csv
     - current, tail voltage, gm, gds and capacitances of a pair device against width and current density
   * - cmim.csv
     - capacitance of two cap_cmim sizes

Use the column cdrain_ff for a switch's off capacitance. It is the whole drain
capacitance with the gate at ground, which is about three times the junction
alone.

Pair device
-----------

Each device of the cross-coupled pair sits, on average over a cycle, with its
drain and gate at VDD and its source on the tail node. pair.csv holds the
device at that point. A current sink draws 1 to 128 uA for each um of width
from the source, and 1 uF holds the source at ac ground. The table covers the
widths 25, 50, 100 and 200 um at tt, ss and ff. Each row gives the drain
current, the tail node's voltage, and gm, gds, cgg, cdd, cdg and cgd from the
ac currents at 5 GHz. The transcapacitances cdg = -dQd/dVg and cgd = -dQg/dVd
are taken with the sign that makes them positive. cdg comes from the drain
current with the gate driven and cgd from the gate current with the drain
driven.

Each tank node joins the drain of one device and the gate of the other, and
in differential mode the other node moves the opposite way. The pair therefore
loads each tank node with cgg + cdd + cdg + cgd. The two transcapacitances are
about a third of that sum, so a model that takes cgg + cdd alone reads about
35 % low.

The tank model takes every figure of each code at the pair's own density,
half that code's tail current over the width, so the pair's capacitance and
the fixed capacitance that it joins differ between the codes. It interpolates
gm and gds on log scales of the density, and the capacitances linearly in its
log, each per um and linearly between the widths. A density outside the table
stops the model with an error that names the density, the width and the
corner.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Figures
     - Tolerance
   * - pair gm, gds and cgg + cdd + cdg + cgd against ngspice runs of the same
       cell at seven points between the table's widths and densities
     - within 0.42 %
     - 1 %
   * - pair node capacitance against an ac run of two kit devices cross-coupled
       at the same bias, driven in antiphase, at 109.56 um at tt, ss and ff and
       32 um at tt
     - within 0.47 %, where cgg + cdd alone reads 34.8 to 35.4 % low
     - 1 %
   * - pair node conductance gds - gm against the same runs
     - within 0.31 %
     - 1 %
   * - model loop gain of code 0 at vtune 1.2 V at tt against the start-up
       bench of the signoff run of commit 90cb98f on its extracted core
     - 3.882 against 4.130
     - 10 %
   * - model gm - gds of code 0 at tt against the tank conductances of
       ``python -m bamboo_tank.reference loop-gain`` on the same core
     - 9.746 mS against 10.247 mS
     - 10 %

The model's figures come from tests/test_tank.py and tests/test_pair_loop_gain.py,
and the cross-coupled run's fixed inputs are in tests/cases/pair_cross. The
loop gain comparison takes the calibration that the benched sizing records,
which was fitted before the model carried the transcapacitances. The committed
sizing's 109.56 um pair runs at 5.4 to 16.2 uA/um over the codes and corners.
There the model puts 276 to 310 fF on each tank node, of which cdg + cgd are
96 to 110 fF.

Comparisons
-----------

The figures come from ``make test``. Each test prints both figures and their
difference.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Figures
     - Tolerance
   * - FoM and tuning-range FoM against the dual-band paper's table
     - differences of +0.27, -0.04, +0.04 and -0.37 dB
     - 0.5 dB
   * - spiral L, R and C against a hand calculation
     - within 0.005 %
     - 1 %
   * - spiral substrate resistance against a hand calculation
     - within 0.001 %
     - 1 %
   * - spiral Q of a 1.7 nH three-turn octagon against the kit's openEMS example,
       to which the two loss terms are fitted
     - 18.000 at 5 GHz and 19.400 at 6 GHz, against 18.0 and 19.4
     - 0.1 %
   * - equation (1) against an ac run of the spiral with a 600 um sg13_lv_pmos switch
     - +0.003 % off, +0.65 % on, with the spiral's own capacitance folded in
     - 3 %
   * - equations (3) and (4) against an ac run of the extracted vco_bank
     - -0.20 % to +4.10 % over the four codes at tt, ss and ff, with the
       calibrated sizing's 5.07 um bit-0 switch, so ss misses and is listed
     - 4 %
   * - large-signal varactor capacitance against a hand calculation
     - within 0.0003 fF
     - exact for a linear curve
   * - Kvco of one sub-band as the swing falls from 0.5 to 0.36 V
     - rises by 31.9 %
     - at least 15 %
   * - corner factors of the varactor and pair against cap_cmim
     - MOS capacitance falls at ss and rises at ff, cap_cmim the other way
     - sense only

Equation (1) reads 7.3 % low with the switch off and 4.9 % low with it on
when only the switch's capacitance sits on the taps. That case stays in the
test as a listed miss. Folding the spiral's own capacitance into it brings the
difference under 0.7 %, so the sizing adds that capacitance to the switch's.

References
----------

Both papers are in Chinese with an English abstract. Their titles are the
English titles that the papers print, and the project cites each by title and
section.

.. list-table::
   :header-rows: 1

   * - Short name
     - Paper
     - Used for
   * - the dual-band paper
     - Chen Zhe, Wang Pin-qing, Zhou Pei-gen, Chen Ji-xin and Hong Wei,
       "Design of a Millimeter-Wave Dual-Band Low Phase Noise VCO in 45 nm CMOS
       SOI Process", Acta Electronica Sinica, 2024, 52(7), pp. 2161-2169,
       doi:10.12263/DZXB.20230645 (in Chinese)
     - the switched inductor, equations (1) and (2) in section 2.1; the
       switched capacitor bank, equations (3) and (4) in section 2.2; FoM and
       tuning-range FoM, note 2 of table 1
   * - the GaAs paper
     - Chen Ji-Xin, Hong Wei, Yin Xiao-Xing, Cheng Feng and Yan Pin-Pin,
       "Development of Millimeter Wave VCO MMIC with Low Phase Noise", Journal
       of Infrared and Millimeter Waves, 2006, 25(4), pp. 271-274 (in Chinese)
     - the Leeson phase-noise expression, equation (4) in section 1.2

Equation (4) of the GaAs paper prints f_c squared in its flicker term, which
has the wrong dimension, so bamboo_tank/equations.py takes the form
f0^2 f_c / (4 Q^2 f_m^3). Its prefactor FkT/(2 P_s) holds with the loaded Q of
a reflective oscillator, so the tool takes 2FkT/P_s with the tank Q (case 6
of doc/design_review.rst). Table 1 of the dual-band paper does not reproduce
exactly from its own inputs, which the Comparisons table shows.
