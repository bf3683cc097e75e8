Core benches
============

Design
------

Four benches judge the VCO core. ``make emit`` renders each from one template
into build/benches, as a plain ngspice deck for signoff and as a netlist with
CACE placeholders, which the CACE datasheet build/cace/vco_core.yaml runs
(doc/verify.rst). Every bench loads the spiral model of the sizing between
outp, outn, tapp, tapn and vdd, and the buffer's input capacitance on each
tank node. A kit PMOS mirror of 100 um by 1 um devices feeds the ibias pin,
its diode driven by a current proportional to absolute temperature, as the
chip's bias generator does. No ideal source drives a pin of the core, so a core
that needs more compliance at ibias than a real mirror gives fails its rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Prints
   * - bands
     - one transient per code at a fixed 3 ps step, started by a small
       differential kick, with vtune held at 13 levels from 0 to 1.2 V
     - fmin_ghz, fmax_ghz, overlap_min_pct, spacing_dev_pct,
       kvco_max_mhz_per_v, ibias_headroom_v, and each code's edges, Kvco and
       swing
   * - startup
     - two transients at a fixed 8 ps step for each code at vtune 0 and
       1.2 V, en rising after a fixed-seed noise start, and en high from the
       operating point with a small kick and then falling
     - vpp_min_v, idd_max_ma, loop_gain_min, stress_max_v, ibias_headroom_v
   * - bias
     - the operating point of each code with en high
     - ibias_headroom_v, once for each code
   * - tuning
     - an ac run from vtune to a varactor gate about the operating point of
       each code at vtune 0, 0.3, 0.6, 0.9 and 1.2 V
     - tuning_pole_mhz, the lowest pole over the runs

bamboo_tank/analysis.py, bamboo_tank/analysis_startup.py and
bamboo_tank/analysis_tuning.py measure what the decks write. Each post script
takes the schedule, the time step, the waveform files and the stress node
pairs from the sizing, so a deck and its analysis cannot drift apart.

The bands staircase
-------------------

A vtune step couples onto the varactor gates in common mode, and the gates
settle through their bias resistors and the gate-bias divider with a time
constant of about 2.5 ns at ss. Each level is held 6.5 ns. The analysis counts
three windows of 1.5 ns from 2 ns after the step, and extrapolates the
frequency that the level settles to from the geometric approach of the three,
with the Aitken formula f3 + d2 r / (1 - r), where d2 is the last step and r
the ratio of the last step to the first. A last step within 20 kHz is taken as
settled, and so is one within 150 kHz that does not approach geometrically, as
a slow drift of the bias does. Any other level fails the analysis. The first
level starts 8 ns after the kick.

The trapezoidal rule reads a tank's frequency low by about (omega h)^2 / 12,
0.11 % at 6 GHz with the 3 ps step. The analysis corrects every level by the
rule's own relation, f = tan(pi f_read h) / (pi h). An ideal LC tank of
6.0155 GHz run at 3 ps in ngspice reads 6.43 MHz low, and 0.0004 MHz high after
the correction (tests/test_analysis.py). The
edges are the frequencies at 0 and 1.2 V, and Kvco is the largest slope over
adjacent levels, as the rows define them.

The start-up runs
-----------------

The en-rising run starts from a differential noise current of about 0.1 mV
rms across the tank, white samples of a fixed seed 20 ps apart that stop 3 ns
after en rises at 3 ns. The noise stops there because each sample is a
breakpoint that the simulator steps to, and the swing is then far above it.
The run gives the swing in the 1 ns window that ends 20 ns after en. The
settled run starts from the operating point with en high and no noise, so
the tail carries its full current while the envelope grows from a kick of
about 0.3 mV. Its growth is fitted from twice the first half-cycle peak to a
tenth of the final swing. The steady window of 5 ns before en falls at 15 ns
gives the supply current, the device stress and the ibias headroom, and the
ring-down over the 10 ns after en falls gives the decay rate. The loop gain is
one plus the ratio of the growth rate to the decay rate.

Before its runs the deck finds the operating point with en high and writes
v(outp) and v(outn) to startup_balance.txt. A nominal core is symmetric, and its
two outputs read exactly equal at tt, ss and ff. Under mismatch they differ by
9.8 to 106 uV over the 10 samples at tt, as the spiral shorts them at dc. The
deck and the post script take a difference above 1 nV as a mismatch sample,
which judges only startup_mismatch, so a sample runs the en-rising runs alone
and prints only vpp_min_v. A nominal run whose settled runs are missing fails in
the post script.

Running the benches
-------------------

``signoff run signoff/vco_core.toml`` runs all four benches at tt, ss and ff,
startup_mismatch on 10 samples at tt, and the bench faults, on the core's
schematic until the core has a layout. You run one bench while working with
``signoff run signoff/vco_core.toml --only spec`` or with ``signoff sim
signoff/vco_core.toml bands --corner tt --schematic --samples 0``.

The cost counts in CPU minutes, as signoff runs corners, samples and faults
side by side on every core. ``python benchmarks/bench_cpu.py`` prints the CPU
time of each bench at tt on the schematic, and ``--whole`` adds a whole
signoff run. The figures below are from that command on the commit that added
this section, with the other cores of the machine busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Runs in a signoff run
   * - bands
     - 267 s
     - 9, at three corners and for the two C2 faults at three corners
   * - startup
     - 143 s
     - 6, at three corners and the pair fault at three corners, and 10
       mismatch samples of the en-rising runs alone
   * - bias
     - 6 s
     - 9, and 9 more for its fault
   * - tuning
     - 11 s
     - 3, and 3 more for its fault

Cheaper benches against the long ones
-------------------------------------

The benches of commit 471f929 held each staircase level 13 ns and counted it
from 8 ns after its step at 2 ps, and ran start-up at 2 ps with en rising at
5 ns and falling at 20 ns. They took about 14 and 11 CPU minutes a corner.
``python -m bamboo_tank.reference cheap`` compares the present benches with
them on the waveforms of one corner's runs of each, with the present analysis
on both. On the commit that added this section, the runs at tt of the long
benches (``signoff sim`` on commit 471f929) and of the present ones (``python
benchmarks/bench_cpu.py``) compared as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst difference over the codes or cases
     - Tolerance
   * - sub-band edges
     - +0.880 MHz, the upper edge of code 0
     - 1 MHz
   * - Kvco
     - -0.24 %, code 5
     - 1 %
   * - swing at 1.2 V of each code
     - -0.16 %, code 0
     - 1 %
   * - start-up swing at 20 ns
     - +0.31 %, code 0 at 1.2 V
     - 1 %
   * - start-up loop gain
     - +1.22 %, code 4 at 1.2 V
     - 2 %

Read without the trapezoidal correction, as the long bench printed them, the
2 ps levels lie 1.0 to 2.7 MHz lower.

The start-up bench then ran at 6 ps. It now runs at 8 ps, which takes about a
quarter less CPU time. Standalone start-up decks of the extracted core of
commit 110d900, rendered with ``benches.render_deck`` at 3, 6 and 8 ps for
codes 0 and 7 at ss and ff and measured with the bench's own analysis,
compared as follows, worst over the codes, corners and vtune cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - 8 ps against 6 ps
     - 8 ps against 3 ps
     - Tolerance
   * - start-up swing at 20 ns
     - -0.31 %, ss code 7 at 1.2 V
     - -0.40 %, ss code 7 at 1.2 V
     - 1 %
   * - start-up loop gain
     - -0.81 %, ss code 7 at 1.2 V
     - +0.50 %, ss code 0 at 1.2 V
     - 2 %
   * - core current
     - +0.02 %
     - +0.03 %
     - none set
   * - stress
     - -0.15 %
     - -0.30 %, ff code 7 at 1.2 V
     - none set

The loop gain does not move steadily with the step. ss code 7 at 1.2 V read
5.186, 5.219, 5.177 and 5.230 at 3, 6, 8 and 10 ps, so part of each
difference is the scatter of the envelope fit. At 8 ps one en-rising run
failed as ngspice took a last step of rounding error at its stop, 2900 whole
steps in. Each run now stops half a step past a whole step. A 10 ps step took
no less CPU time than 8 ps, as ngspice's own step control took over, and read
the swing 0.77 % from 3 ps.

Comparisons with second simulations
-----------------------------------

``python -m bamboo_tank.reference`` runs the second simulations that the
benches are compared with, side by side on the machine's cores, one ngspice
thread each. It reads the built netlists in build/netlist, so ``make build``
comes first.

.. list-table::
   :header-rows: 1

   * - Command
     - Compares
     - Tolerance
   * - ``python -m bamboo_tank.reference staircase --codes 0 7``
     - the staircase's levels at 0, 0.6 and 1.2 V and its Kvco with transients
       that hold vtune at one level for six holds and count the last 10 ns,
       plus the two levels of the steepest step
     - 1 MHz, 1 %
   * - ``python -m bamboo_tank.reference loop-gain --code 4 --vtune 0 --bench G``
     - the start-up bench's loop gain G with one plus the ratio of the envelope
       rates that the tank admittance gives about the balanced point with en
       high and with en low
     - 10 %
   * - ``python -m bamboo_tank.reference cheap --long-bands ... --cheap-bands ... --long-startup ... --cheap-startup ...``
     - the present benches with the long ones, as above
     - 1 MHz, 1 %, 1 %, 2 %

The staircase comparison at tt on design/sizing.json read these figures on
the commit that added this section.

.. list-table::
   :header-rows: 1

   * - Code
     - Figure
     - Staircase
     - Fixed vtune
     - Difference
   * - 0
     - 0 V
     - 4273.474 MHz
     - 4273.406 MHz
     - +0.068 MHz
   * - 0
     - 0.6 V
     - 4420.605 MHz
     - 4420.786 MHz
     - -0.180 MHz
   * - 0
     - 1.2 V
     - 4563.898 MHz
     - 4563.916 MHz
     - -0.018 MHz
   * - 0
     - Kvco, 0.6 to 0.7 V
     - 390.28 MHz/V
     - 389.94 MHz/V
     - +0.09 %
   * - 7
     - 0 V
     - 5569.700 MHz
     - 5569.591 MHz
     - +0.109 MHz
   * - 7
     - 0.6 V
     - 5730.645 MHz
     - 5730.662 MHz
     - -0.017 MHz
   * - 7
     - 1.2 V
     - 5903.839 MHz
     - 5903.725 MHz
     - +0.113 MHz
   * - 7
     - Kvco, 0.7 to 0.8 V
     - 354.46 MHz/V
     - 354.25 MHz/V
     - +0.06 %

The long bench of commit 471f929 read the same comparison within 0.09 MHz and
0.07 %. tests/test_reference.py runs the loop-gain comparison on every test
run, code 4 at vtune 0 V at tt. On commit 471f929 the start-up bench read
6.741 against 6.577 from the admittance, 2.5 % apart. The first core's bench
read 3.54 in the same case while its tail was still settling.

Figures on the extracted core
-----------------------------

These figures come from ``signoff run signoff/vco_core.toml`` in the CI run of
commit 0d7678e, on the extracted core of that commit, the fourth solve of
doc/sizing.rst, with the folded C extraction that ``make extracted`` writes.
The committed sizing has changed since, and the figures of its benches are in
doc/sizing.rst (Prediction against the benches) and in signoff/pending. The
start-up rows come from a local run of the same command on the commit that set
the start-up step to 8 ps, and the other rows read the same there. Each is the
bench's worst over the codes at that corner, as the post of its bench prints
it.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - coverage_low
     - 4.4783 GHz
     - 4.4504 GHz
     - 4.5020 GHz
     - at most 4.5 GHz
   * - coverage_high
     - 5.5733 GHz
     - 5.5564 GHz
     - 5.5619 GHz
     - at least 6.0 GHz
   * - overlap
     - 16.44 %
     - 7.37 %
     - -4.04 %
     - at least 10 %
   * - spacing
     - 32.56 %
     - 36.99 %
     - 31.31 %
     - at most 25 %
   * - kvco
     - 349.4 MHz/V
     - 349.1 MHz/V
     - 377.1 MHz/V
     - at most 400 MHz/V
   * - core_current
     - 3.172 mA
     - 3.914 mA
     - 2.685 mA
     - at most 4 mA
   * - startup
     - 1.816 Vpp
     - 1.789 Vpp
     - 1.772 Vpp
     - at least 0.6 V
   * - startup_gain
     - 4.130
     - 3.517
     - 4.573
     - at least 2.0
   * - device_stress
     - 1.347 V
     - 1.383 V
     - 1.313 V
     - at most 1.5 V, a stretch row

coverage_low, coverage_high, overlap and spacing miss, and signoff/pending
carries them with these figures. The benches read the sub-band centres at tt
1.8 to 4.5 % below the sizing's prediction, which doc/sizing.rst explains.

Figures on the schematic
------------------------

These figures come from ``signoff run signoff/vco_core.toml`` on the commit
that brought the spiral's loss into the sizing, on the core's schematic, before
the sizing was calibrated on them. doc/sizing.rst gives the figures of the three
calibrated attempts that followed, the last of which design/sizing.json holds.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - coverage_low
     - 4.3951 GHz
     - 4.3575 GHz
     - 4.4214 GHz
     - at most 4.5 GHz
   * - coverage_high
     - 5.6571 GHz
     - 5.6516 GHz
     - 5.6251 GHz
     - at least 6.0 GHz
   * - overlap
     - 14.70 %
     - -1.18 %, codes 6 and 7
     - 26.33 %
     - at least 10 %
   * - spacing
     - 15.92 %
     - 12.47 %
     - 14.17 %
     - at most 25 %
   * - kvco
     - 449.1 MHz/V, code 2
     - 257.5 MHz/V
     - 838.0 MHz/V, code 2
     - at most 400 MHz/V
   * - startup
     - 2.427 Vpp
     - 2.688 Vpp
     - 2.135 Vpp
     - at least 0.6 V
   * - startup_mismatch
     - 2.317 Vpp, the least of 10 samples
     -
     -
     - at least 0.6 V
   * - core_current
     - 3.264 mA
     - 4.018 mA
     - 2.768 mA
     - at most 4.0 mA
   * - startup_gain
     - 6.208
     - 5.682
     - 6.142
     - at least 2.0
   * - device_stress
     - 1.544 V
     - 1.699 V
     - 1.466 V
     - at most 1.5 V, a stretch row
   * - ibias_headroom, at 1.2 V
     - 0.705 V
     - 0.601 V
     - 0.768 V
     - at least 0.2 V, the project's own
   * - tuning_pole
     - 68.9 MHz
     - 58.4 MHz
     - 81.5 MHz
     - at least 50 MHz, the project's own

coverage_high misses at every corner, overlap at ss, kvco at tt and ff and
core_current at ss. The bench reads the sub-band centres 2.3 to 4.8 % below
what the sizing predicts and the swing up to 29 % above it, and the swing of
0.84 V on each side in code 7 at ss sets the device stress. In code 2 at ff
the bench reads 838 MHz/V from 0.6 to 0.7 V, where the level still drifts
at the end of its hold, against 180 MHz/V from 0.7 to 0.8 V. doc/sizing.rst
gives each code beside its prediction. signoff/pending lists each miss with
its figure and corner.

At ss, 125 C and 1.14 V the bias bench reads an ibias headroom of 0.457 V. The
first core, with its 2 um enable pass device, needed 2.76 V at the ibias pin
from the benches' ideal source at 1.2 V, and the fault enable_pass_narrow,
which puts that device back, reads 0.063 V there with the PMOS mirror.

The lowest pole of the tuning path lies in code 0 at vtune 0, where the
varactor is largest. The sizing's figure for it, one over 2 pi times the bias
resistor and twice the divider's Thevenin resistance times the coupling
capacitor and the gate node, reads 67.9, 58.5 and 79.9 MHz at tt, ss and ff,
within 2 % of the bench. The first core's network read 0.67 MHz on the same
bench in codes 0 and 7 at tt, and the fault gate_bias_high_impedance, which
draws the divider that way again, reads 1.89 MHz at ss.

Faults of the benches
---------------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted by
     - Row it must fail
     - On the commit that brought the spiral's loss into the sizing
   * - c2_halved_spacing
     - tests/faults/c2_halved.patch, which halves C2 as the bank generators
       read the sizing
     - spacing
     - caught at 157.1 % (ff)
   * - c2_halved_coverage
     - the same patch
     - overlap
     - not caught, as overlap misses without the fault too (-1.18 % at ss);
       the fault reads -9.98 % at ff
   * - pair_w_quartered
     - tests/faults/pair_w_quartered.patch, which quarters the pair's width as
       the core schematic reads it
     - startup_gain
     - not caught, as the quartered pair keeps a loop gain of 4.06 at ss; the
       clean pair reads 5.68 there, far above the 2.5 that the sizing aims at
   * - gate_bias_high_impedance
     - tests/faults/gate_bias_high_impedance.patch
     - tuning_pole
     - caught at 1.89 MHz (ss)
   * - enable_pass_narrow
     - tests/faults/enable_pass_narrow.patch
     - ibias_headroom
     - caught at 0.063 V (ss, 1.14 V)
   * - bank_off_level_vdd
     - tests/faults/bank_off_level_vdd.patch, which biases the drain and
       source of an off bank switch at vdd
     - bank_stress
     - caught at 1.626 V (ss)

On the extracted core of the sizing of commit 8ea2156, the CI run of
``signoff run signoff/vco_core.toml`` on a clean clone caught pair_w_quartered
at a loop gain of 1.755 at ss, where the clean core reads 2.985, and caught
gate_bias_high_impedance, enable_pass_narrow and bank_off_level_vdd. The two
C2 faults caught nothing there, as spacing and overlap miss on the clean core.

signoff/pending lists the two faults that are not caught, each with its
reason.
