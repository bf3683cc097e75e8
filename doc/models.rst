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
     - current, gm and capacitances of a pair device against width
   * - cmim.csv
     - capacitance of two cap_cmim sizes

Use the column cdrain_ff for a switch's off capacitance. It is the whole drain
capacitance with the gate at ground, which is about three times the junction
alone.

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
