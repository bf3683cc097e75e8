Design review
=============

The VCO core is a cross-coupled NMOS pair on a tail mirror. It drives a tank
of a center-tapped spiral with an inductor switch between its taps, the
capacitor bank vco_bank and an AC-coupled varactor in binary segments
(doc/vco_core.rst). Four reviews hunted faults in it: a design review before
any part was built, a second review of the same design, a review of the built
core with ngspice runs of the kit's models, and a review of the extracted core
from its committed figures. Each fault is a case below,
with its severity, the fix, and the test or check that holds the fix.
Where a case cites the dual-band paper or the GaAs paper, References in
doc/models.rst gives the paper's full title.

The capacitor bank, the core's schematic and its benches are built. Where the
last column names a row or a fault that exists, you check it with ``signoff
run signoff/vco_core.toml``. Where it names a check whose part is not built
yet, the part stays listed in ``signoff/pending`` under its ``bamboo-tank:``
row.

Severity
--------

High
   The core would fail a required row or a row of the project's own, or a
   check would judge such a row or a planted fault wrongly.

Medium
   A stretch row, a printed estimate or the margin of the sizing would come
   out wrong or short, or the solver would stop without a result.

Low
   The tool's bookkeeping or the CI budget has a gap, and the circuit stays
   as it is.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or step
   * - 1
     - The tank is current limited. With a constant tail the swing at ss and
       125 C falls to 0.31 to 0.36 V, and a sub-band sized for 399 MHz/V at
       tt reaches about 470 MHz/V.
     - High
     - Size every code at every corner with its own swing and C-V table. A
       tail mirror from the temperature-proportional ibias, with a high-band
       leg, holds at least 0.5 V on each side in the worst code at ss.
     - tests/test_equations.py, where the predicted Kvco rises by 31.9 % as
       the swing falls from 0.5 to 0.36 V. The sizing takes every code's swing
       at every corner. Swing and Kvco from the bands bench
       within 5 % of the prediction.
   * - 2
     - The first corner model moved MOS capacitance with cap_cmim, but the kit
       moves it the other way at ss and ff. A sizing that met every row under
       that model missed coverage_high and kvco at ff and overlap at ss.
     - High
     - Take corner factors from kit runs of the pair, varactor and switches
       at each corner's temperature. Print the prediction at all three
       corners. Take no fixed capacitance from cap_cmim.
     - tests/test_kit.py asserts the senses from the kit tables, and the
       sizing solves tt, ss and ff at once. The bands bench at ss and
       ff beside the prediction.
   * - 3
     - The fault pair_w_quartered cannot fail the start-up row, because a
       quartered pair keeps a loop gain of 1.4 to 1.6. A kick applied before
       the bias settles decays, so any catch comes from the simulator's
       numerical floor.
     - High
     - Add the row startup_gain, measured from the growth envelope with en
       high and the ring-down with en low. Start the tank from a fixed-seed
       noise current of about 0.1 mV rms present before en rises.
     - The fault pair_w_quartered must fail spec:startup_gain while the clean
       core passes. The clean swing at 20 ns must move by less than 1 % when
       the noise level doubles.
   * - 4
     - Binning a vtune ramp in 0.1 V steps reads the edges at 0.05 and
       1.15 V, where the curve is still steep. True overlaps of 10.2 % and
       12 % printed as 6.2 % and 7.1 %, so a good design failed overlap and
       c2_halved_coverage could catch nothing.
     - High
     - Hold vtune at 13 levels in one transient per code. Take the edges from
       the 0 and 1.2 V levels and Kvco from adjacent levels.
     - A unit test of the analysis on a synthetic curve still sloped
       at its ends, and one code's staircase against fixed-vtune transients
       at 0, 0.6 and 1.2 V (edges within 1 MHz, Kvco within 1 %).
   * - 5
     - Nothing fed extraction back into the sizing. The first budget leaves
       about 2.6 fF on each side in code 7, less than the wiring that
       extraction adds, so the top edge or the code 3 to 4 overlap fails
       after layout.
     - High
     - ``size --extracted`` reads the node capacitances of the extracted
       netlist and solves again.
     - tests/test_sizing.py runs ``size --extracted`` on a small committed
       netlist. Predicted edges within 0.1 % of ngspice on the
       extracted core at tt.
   * - 6
     - The Leeson prefactor FkT/(2 P_s) of the GaAs paper (section 1.2) holds
       with the loaded Q of a reflective oscillator. With this tank's Q it
       reads 6 dB low, and a hand check with the same expression cannot see
       it.
     - Medium
     - Use 2FkT/P_s with the tank Q and print the Q used.
     - The Leeson estimate against the noise
       bench at tt within 2 dB.
   * - 7
     - At vtune = 0 the varactor gate sees VDD plus the swing against its
       channel, past the kit's gate limit at 0.5 V of swing. The pair's
       drain-source voltage reached 1.68 V at ff and -40 C.
     - Medium
     - The stretch row device_stress measures both. The AC-coupled varactor
       is now the baseline (second review, case 2). For the pair the row is
       so far the only measure.
     - The row device_stress, printed by signoff at every corner from the
       start-up bench.
   * - 8
     - Four equal varactor segments gave -1.4 % margin even at 0.5 V of
       swing.
     - Medium
     - Use binary-weighted segments that the decoder selects code by code.
     - The sizing solves three binary segments and the decoder table, and
       tests/test_sizing.py checks the decoder search against every table.
   * - 9
     - Even spacing has no exact solution, because codes 0 to 1 and 2 to 3
       take the same C1 step at different total capacitance. A root-finding
       solve reports no solution.
     - Medium
     - Make spacing a minimax term of the sizing.
     - tests/test_sizing.py holds the minimax spacing of the first budget at
       13.21 %.
   * - 10
     - The limits appear both in the specification and in the sign-off
       limits, and the two could drift apart without an error.
     - Low
     - A test holds the rows of the specification equal to the sign-off
       limits.
     - tests/test_spec.py, with a case for each limit that changes it and
       must fail.
   * - 11
     - A noise analysis of the oscillating core sits at an unstable operating
       point and gives no device noise. The CI budget also left out the noise
       transient.
     - Low
     - Take the densities from a noise analysis of each pair and tail device
       at its average operating point. Run the noise transient for at most
       1 us at each corner.
     - The densities compared once with a hand calculation of
       4kT gamma gm. The CI log prints the time of each step.

Cases of the second review
--------------------------

The second review found case 5 in the bank, which is built and fixed. The fix
moves the drain and source of an off bank switch from vdd to the 0.8 V off
level (doc/vco_bank.rst). The other four cases concern parts that were not
built when the review was made, so their fixes went into the design of those
parts.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or step
   * - 1
     - The spiral model leaves out the coupling M between L1 and L2. With
       L1 = 1.0 nH, L2 = 0.4 nH and k = 0.3 the two states are 1.78 and
       0.91 nH instead of 1.4 and 1.0 nH. A gap then opens near 5 GHz
       between codes 3 and 4, which benches on the same model would not see.
     - High
     - The off state is L1 + L2 + 2M and the on state is L1 - M^2/L2. The
       spiral model, equation (1) of the dual-band paper (section 2.1) and
       the sizing take M from the spiral geometry.
     - tests/test_equations.py gives 1.78 and 0.91 nH for the case's figures,
       and tests/test_spiral.py compares equation (1) with coupling against
       ngspice. The sizing takes M from the spiral geometry.
   * - 2
     - At vtune = 0 the direct-coupled varactor has 1.2 V plus a swing of at
       least 0.5 V on its gate over a channel at 0 V. That is 1.7 V against
       the 1.5 V limit of device_stress. A swing of 0.3 V or less passes but
       narrows each sub-band below the high-band steps.
     - Medium
     - The varactor gate, AC coupled and biased below VDD through rppd, is
       the baseline of characterisation and sizing. Its coupling capacitors
       and bias resistors enter the budgets.
     - The sizing takes the AC-coupled varactor and keeps its gate 0.1 V
       inside the limit, and the core schematic draws it with its coupling
       capacitors and bias resistors.
   * - 3
     - The noise bench leaves out the mirror's reference device. Its noise
       reaches the tail multiplied by the mirror ratio of about 51 in power,
       17 dB above the tail device's own.
     - Medium
     - The noise bench adds sources for the reference device, the segment
       selectors and the bias resistors. The sizing chooses the mirror ratio
       and overdrive with that noise included.
     - Pending row ``bamboo-tank:noise_bias_sources``.
   * - 4
     - A noise run of 1 us gives 1 MHz bins and cannot decide the phase
       noise at 1 MHz offset.
     - Medium
     - The noise bench fits the white part over many bins and the flicker
       part through its sensitivity. The row is judged on an upper confidence
       bound.
     - Pending row ``bamboo-tank:noise_run_length``.
   * - 5
     - An off bank switch with drain and source at VDD and gate at 0 sees the
       tank swing through its cap_cmim, about 1.6 V from gate to drain. That
       is past the 1.5 V limit of bank_stress.
     - High
     - Drive the complement of an off bit to 0.8 V. The worst switch is then
       the on one, at 1.26 V at ss. The core's decoder makes that level from
       an rppd divider, and tests/test_core.py reads 0.800 V at tt, ss and ff.
     - The row bank_stress on the extracted bank at tt, ss and ff, which
       passes in signoff run. The fault bank_off_level_vdd puts the
       complement back at VDD and fails spec:bank_stress at 1.58 V (ss).

Cases of the review of the built core
-------------------------------------

The emitted core of the first sizing was reviewed with ngspice runs of the
kit's models, and its bands and start-up benches were run at ss and ff beside
the tt figures. Cases 12 to 14 and 17 are fixed in the core, its benches and
CI. Case 15 is a fault of the sizing model, and it stays open until the
sizing, calibrated on the benches, meets every binding row on the schematic at
tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or step
   * - 12
     - The 2 um enable pass device between the ibias pin and the mirror gate
       cannot carry ibias at ss. The benches' ideal source drove the pin to
       2.76 V at 1.2 V and 3.75 V at 1.14 V (125 C). With a PMOS mirror
       output instead, the tail fell from 3.154 to 2.392 mA in code 7.
     - High
     - The pass device is 10 um. Every bench feeds ibias from a kit PMOS
       mirror output, driven by the temperature-proportional reference, and
       prints ibias_headroom_v.
     - The project's row ibias_headroom on the bias bench, at least 0.2 V at
       tt, ss and ff at 1.14, 1.2 and 1.26 V, reads 0.457 V at ss and 1.14 V.
       The fault enable_pass_narrow puts the 2 um device back and fails the
       row at 0.063 V. tests/test_benches.py holds the decks to feeding ibias
       through the mirror alone.
   * - 13
     - The varactor gate bias was a divider of 163 kohm Thevenin into about
       1.3 pF, and each gate reached it through 20.7 kohm. The staircase read
       the 1.2 V edge of code 7 at tt 17 MHz low, and a pole near 0.7 MHz lay
       in the recovery loop's tuning path.
     - High
     - The divider's units are sized for 1 kohm Thevenin at tt, with no
       decoupling capacitor, and each gate reaches it through 3.0 kohm. The
       sizing models the extra tank loss and the divider's current, and holds
       the tuning pole above 60 MHz. The staircase holds each level 13 ns and
       counts it from 8 ns after its step.
     - The project's row tuning_pole on the tuning bench, at least 50 MHz,
       reads 61.0 MHz at ss. The fault gate_bias_high_impedance draws the
       first core's divider again and fails the row at 1.23 MHz.
       ``python -m bamboo_tank.reference staircase`` puts the staircase of
       codes 0 and 7 at tt within 0.09 MHz and 0.07 % of fixed-vtune runs
       (doc/benches.rst).
   * - 14
     - The startup_gain fit ran while the tail carried 0.32 to 1.33 mA of its
       2.48 mA, and read 3.54 where the loop gain was about 7.
     - Medium
     - Each case runs twice. The en-rising run gives the 20 ns swing. The
       settled run starts from the operating point with en high and a small
       kick, so the growth is fitted with the tail settled, and then rings
       down.
     - tests/test_reference.py holds the bench's loop gain of code 4 at vtune
       0 at tt within 10 % of the loop gain that the tank admittance gives
       about the balanced point (6.741 against 6.577).
   * - 15
     - The sizing printed device_stress 1.375 V as met, because its figure
       covered the varactor alone and its swing cap was VDD - 0.3 V. The pair
       reached 1.91 to 2.07 V, and the swing 1.02 V on each side in code 7 at
       ss. The bank bench drives only 0.6 V.
     - High
     - The swing cap follows from the pair's and the bank switches' limits,
       the stress figure covers them, the tail is set per inductor state, and
       bank_stress is driven at the largest predicted swing.
     - The start-up bench reads 1.416 V at ss on the calibrated core of
       attempt 3 (doc/sizing.rst), and the bank bench, driven at 0.71 V on
       each side, reads 1.414 V, with the start-up bench's largest swing at
       0.69 V.
   * - 17
     - One corner of the bands bench cost 8.4 CPU minutes and one of the
       start-up bench 6.8, so three corners, 10 mismatch samples and the
       three bench faults came to about 180 CPU minutes, where two cores
       give 120 in an hour.
     - High
     - A budget of 110 CPU minutes for the whole of .ci/run, which prints the
       CPU time of each step. The bands bench runs at 3 ps with 6.5 ns holds,
       extrapolates each level's settling and corrects the trapezoidal rule's
       frequency error. The start-up bench runs at 8 ps, its noise stops 3 ns
       after en rises, and its settled run has none.
     - ``python benchmarks/bench_cpu.py --whole`` read 267 s for bands and
       143 s for startup at tt, and 91.8 CPU minutes for the whole signoff
       run. ``python -m bamboo_tank.reference cheap`` holds the cheaper
       benches within 1 MHz, 1 %, 1 % and 2 % of the long ones at tt
       (doc/benches.rst).

Cases of the review of the extracted core
-----------------------------------------

The extracted core of commit 56e0ca9 was reviewed from its committed figures,
with a study of the sizing model alone under some of the levers. The review
found that the four rows listed as out of reach were not shown to be: the three
attempts were calibrations of one design, the model missed the bench by more
than the margin it left, and levers were left untried. Cases 19 to 21 are fixes
of the model, built in this release. Cases 18 and 22 change the design and its
floorplan, and the issues Closing the band, part 2 and part 3, build them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or step
   * - 18
     - The swing plan leaves the low band at ff swinging least, where the
       varactor curve is steepest. ibias moves 1.71 times from ff to ss, R_p
       only 1.42 to 1.54 times, and one mirror ratio serves four codes, so the
       model swung 0.406 V at ff in code 0 and 0.720 V at ss in code 7.
     - High
     - Each code gets its own tail leg, so that every code and corner swings
       within about 15 % of one aim, and the temperature law of ibias becomes
       a choice of the specification that the benches follow.
     - Not built yet. The issue Closing the band, part 2, studies the legs
       and the law, and the bands bench then checks each code's swing against
       the aim at tt, ss and ff.
   * - 19
     - Code 0 parked 3 of its 7 varactor units at vdd, which no row needed,
       and lost about 20 fF of tuning, so coverage_low missed at ff and the
       low band's spacing read 31 to 37 %. The decoder search kept the first of
       equal options.
     - High
     - Every unit is on vtune unless a row needs it parked. Among decoder
       tables whose least margin ties, the search takes the most units on
       vtune, then the greatest next-least margin. It pairs the sub-bands in
       frequency order, as the final evaluation does.
     - tests/test_sizing.py holds the search to that rule against every
       table and in both orders of tied options. The committed decoder puts
       all 7 units on vtune in every code.
   * - 20
     - The pair was about three times wider than its loop-gain aim needed.
       Its gm came from a table biased at 125 to 196 uA/um and scaled as the
       square root of the current, while the pair ran at 5 to 16 uA/um. It put
       216.5 fF on each tank node, and the quartered pair kept 71.5 % of its
       loop gain.
     - High
     - The kit table holds gm, gds, cgg, cdd, cdg and cgd against current
       density at the pair's own operating point, and the model takes them at
       each code's current. Each tank node carries cgg + cdd + cdg + cgd of
       the cross-coupled pair.
     - tests/test_kit.py compares the table with fresh ngspice runs, and
       tests/test_tank.py compares the node capacitance with an ac run of two
       cross-coupled devices within 1 %. tests/test_pair_loop_gain.py holds the
       model's loop gain within 10 % of the start-up bench at tt. The committed
       pair is 50.88 um, and on its extracted core signoff reads startup_gain
       2.985 at ss, where pair_w_quartered fails the row at 1.755.
   * - 21
     - The model put R2 in series with the switch across L2, which weighted
       R2 by about 4 and read the high band's series resistance 26 % high. One
       capacitance term for each inductor state could not follow an error that
       belongs to each bank bit, and the terms of one core missed the next.
     - High
     - R2 lies in series with L2 in both switch states. The calibration has a
       base term and a term for each bank bit in each state, fitted on the
       bench's step sizes, and each fit is checked on a benched core that it
       was not fitted on.
     - tests/test_switch_ac.py compares both states with an ac run of the
       spiral model and the kit switch, within 0.3 %, and shows that the old
       placement misses. tests/test_held_out.py fits on one benched core and
       predicts the other. Its largest edge errors of 1.2 to 1.8 % miss the
       aim of 1 % and are listed in signoff/pending.
   * - 22
     - The floorplan tied the tank wiring to the sized widths, so the wiring
       taken and drawn never settled over four rounds (90.2 fF taken, 106.2 fF
       drawn), and 16 fF moves code 7 by 1.4 %.
     - High
     - A tank column of fixed width whose wiring the sizing computes from the
       generator's own runs, and a loop that stops when the wiring moves less
       than 2 fF.
     - Not built yet. The issue Closing the band, part 3, draws the column.

Checks that held
----------------

The design review also found these parts of the design sound, and they need
no fix. Two of them carry a note from the second review.

* The bank switches see -1.2 V when off and +1.2 V when on at DC. With the
  tank swing added, case 5 of the second review applies.
* A 600 um sg13_lv_pmos inductor switch has 3.4 ohm on at tt, 4.3 ohm at ss
  and 125 C and 2.5 ohm at ff, and about 350 fF on each tap when off.
  Equation (1) of the dual-band paper then gives 1.45 to 1.47 nH for the low
  band. That figure leaves out the coupling of case 1 of the second review.
* A bank switch has about 630 ohm um when on and 0.5 fF/um when off.
* The decoder table orders the frequency from code 0, the lowest, to code 7,
  the highest.
* LVS catches varactor_open on either side of the varactor.
* Halving C2 gives a spacing deviation of about 95 % and a gap of about
  30 MHz at the code 3 to 4 junction, so both C2 faults have a row to fail.
* CI fits in 40 to 50 minutes on two cores with a short noise transient.
