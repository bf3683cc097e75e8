Core benches
============

Design
------

Four benches judge the VCO core. ``make emit`` renders each from one template
into build/benches, as a plain ngspice deck for signoff and as a netlist with
CACE placeholders. Every bench loads the spiral model of the sizing between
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
     - one transient per code, started by a small differential kick, with vtune
       held at 13 levels from 0 to 1.2 V
     - fmin_ghz, fmax_ghz, overlap_min_pct, spacing_dev_pct,
       kvco_max_mhz_per_v, ibias_headroom_v, and each code's edges, Kvco and
       swing
   * - startup
     - two transients for each code at vtune 0 and 1.2 V, en rising after a
       fixed-seed noise start, and en high from the operating point with a
       small kick and then falling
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
takes the schedule, the waveform files and the stress node pairs from the
sizing, so a deck and its analysis cannot drift apart.

The bands staircase
-------------------

A vtune step couples onto the varactor gates in common mode, and the gates
settle through their bias resistors and the gate-bias divider with a time
constant of about 2.5 ns at ss. The bench therefore counts each level from
8 ns after its step, over the 5 ns that remain of its 13 ns hold, which is
at least 20 whole cycles. The first level starts 15 ns after the kick. The
edges are the frequencies at 0 and 1.2 V, and Kvco is the largest slope over
adjacent levels, as the rows define them.

The start-up runs
-----------------

The en-rising run starts from a differential noise current of about 0.1 mV
rms across the tank, present before en rises at 5 ns, and gives the swing in
the 1 ns window that ends 20 ns after en. The settled run starts from the
operating point with en high, so the tail carries its full current while the
envelope grows from a kick of about 0.3 mV. Its growth is fitted from twice
the first half-cycle peak to a tenth of the final swing. The steady window of
5 ns before en falls at 20 ns gives the supply current, the device stress and
the ibias headroom, and the ring-down after en falls gives the decay rate. The
loop gain is one plus the ratio of the growth rate to the decay rate.

Running the benches
-------------------

The bias and tuning benches cost seconds, and ``signoff run
signoff/vco_core.toml`` runs them at tt, ss and ff, with the bias bench also at
1.14 and 1.26 V. You run bands and startup at the three corners on the core's
schematic with ``make sim-core``. It calls ``signoff sim`` on
signoff/vco_core_benches.toml, which adds the two benches to the sign-off
configuration. CI does not run them yet, because one corner takes about 14 CPU
minutes for bands and 11 for startup with the 2 ps step.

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
       that hold vtune at one level for three holds, plus the two levels of
       the steepest step
     - 1 MHz, 1 %
   * - ``python -m bamboo_tank.reference loop-gain --code 4 --vtune 0 --bench G``
     - the start-up bench's loop gain G with one plus the ratio of the envelope
       rates that the tank admittance gives about the balanced point with en
       high and with en low
     - 10 %

The staircase comparison on the commit that added this section, at tt on
design/sizing.json, read these figures.

.. list-table::
   :header-rows: 1

   * - Code
     - Figure
     - Staircase
     - Fixed vtune
     - Difference
   * - 0
     - 0 V
     - 4272.600 MHz
     - 4272.597 MHz
     - +0.003 MHz
   * - 0
     - 0.6 V
     - 4419.764 MHz
     - 4419.851 MHz
     - -0.086 MHz
   * - 0
     - 1.2 V
     - 4561.768 MHz
     - 4561.769 MHz
     - -0.001 MHz
   * - 0
     - Kvco, 0.6 to 0.7 V
     - 390.89 MHz/V
     - 390.63 MHz/V
     - +0.07 %
   * - 7
     - 0 V
     - 5567.759 MHz
     - 5567.737 MHz
     - +0.022 MHz
   * - 7
     - 0.6 V
     - 5728.550 MHz
     - 5728.557 MHz
     - -0.007 MHz
   * - 7
     - 1.2 V
     - 5901.562 MHz
     - 5901.560 MHz
     - +0.002 MHz
   * - 7
     - Kvco, 0.7 to 0.8 V
     - 354.12 MHz/V
     - 354.08 MHz/V
     - +0.01 %

tests/test_reference.py runs the loop-gain comparison on every test run, code 4
at vtune 0 V at tt. On that commit the start-up bench read 6.741 against 6.577
from the admittance, 2.5 % apart. The first core's bench read 3.54 in the same
case while its tail was still settling.

Figures at tt, ss and ff
------------------------

These figures come from ``signoff sim signoff/vco_core_benches.toml bands
--schematic --samples 0`` and the same command for startup, and from
``signoff run signoff/vco_core.toml`` for bias and tuning, all on the commit
that added this section. They judge the core that design/sizing.json gives.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
     - Limit
   * - coverage_low
     - 4.2726 GHz
     - 4.2458 GHz
     - 4.3003 GHz
     - at most 4.5 GHz
   * - coverage_high
     - 5.9016 GHz
     - 5.8969 GHz
     - 5.8596 GHz
     - at least 6.0 GHz
   * - overlap
     - 16.34 %
     - 6.28 %, codes 6 and 7
     - 24.34 %
     - at least 10 %
   * - spacing
     - 18.64 %
     - 18.36 %
     - 18.79 %
     - at most 25 %
   * - kvco
     - 396.9 MHz/V, code 3
     - 350.8 MHz/V
     - 458.3 MHz/V, code 3
     - at most 400 MHz/V
   * - startup
     - 2.615 Vpp
     - 2.709 Vpp
     - 2.452 Vpp
     - at least 0.6 V
   * - core_current
     - 3.111 mA
     - 3.834 mA
     - 2.629 mA
     - at most 4.0 mA
   * - startup_gain
     - 6.741
     - 5.682
     - 8.034
     - at least 2.0
   * - device_stress
     - 1.825 V
     - 1.943 V
     - 1.750 V
     - at most 1.5 V, a stretch row
   * - ibias_headroom, at the corner's 1.2 V
     - 0.705 V
     - 0.601 V
     - 0.768 V
     - at least 0.2 V, the project's own
   * - tuning_pole
     - 69.1 MHz
     - 61.0 MHz
     - 78.2 MHz
     - at least 50 MHz, the project's own

At ss, 125 C and 1.14 V the bias bench reads an ibias headroom of 0.457 V. The
first core, with its 2 um enable pass device, needed 2.76 V at the ibias pin
from the benches' ideal source at 1.2 V, and the fault enable_pass_narrow,
which puts that device back, reads 0.063 V there with the PMOS mirror.

The lowest pole of the tuning path lies in code 0 at vtune 0, where the
varactor is largest. The sizing's figure for it, one over 2 pi times the bias
resistor and twice the divider's Thevenin resistance times the coupling
capacitor and the gate node, reads 67.9, 60.7 and 76.5 MHz at tt, ss and ff,
within 3 % of the bench. The first core's network read 0.67 MHz on the same
bench in codes 0 and 7 at tt, and the fault gate_bias_high_impedance, which
draws the divider that way again, reads 1.23 MHz at ss.

coverage_high misses at every corner, overlap at ss and kvco at ff. The high
band's upper edges read 2.7 to 3.9 % below what the sizing predicts, and the
swing reaches 0.97 V on each side in code 7 at ss, which sets the device
stress. Step 5 of the build order mends the sizing model and calibrates it on
these benches. signoff/pending lists each miss with its figure and corner.
