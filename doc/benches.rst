Core benches
============

Design
------

Two benches judge the VCO core, bands and startup. ``make emit`` renders both
from one template each into build/benches, as plain ngspice decks for signoff
and as netlists with CACE placeholders. Each bench loads the spiral model of
the sizing between outp, outn, tapp, tapn and vdd, the buffer's input
capacitance on each tank node, and ibias as a current proportional to absolute
temperature drawn from the measured supply.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Prints
   * - bands
     - one transient per code, vtune held at 13 levels from 0 to 1.2 V
     - fmin_ghz, fmax_ghz, overlap_min_pct, spacing_dev_pct, kvco_max_mhz_per_v, and each code's edges, Kvco and swing
   * - startup
     - each code at vtune 0 and 1.2 V, started only by a fixed-seed noise current, en rising at 5 ns and falling at 35 ns
     - vpp_min_v, idd_max_ma, loop_gain_min, stress_max_v

bamboo_tank/analysis.py and bamboo_tank/analysis_startup.py measure the
waveforms that the decks write.

Running the benches
-------------------

You run both benches at tt on the core's schematic with ``make sim-core``. It
calls ``signoff sim`` on signoff/vco_core_benches.toml, which adds the two
benches to the sign-off configuration. CI does not run them yet, because one
corner takes about 9 minutes for bands and 8 minutes for startup with the
2 ps step, and the mismatch samples and the faults would run them many times
more.

First figures
-------------

The figures below come from ``signoff sim signoff/vco_core_benches.toml bands
--corner tt --schematic --samples 0`` and the same command for startup, on the
commit that added them to this page.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at tt
     - Limit
   * - coverage_low
     - 4.341 GHz
     - at most 4.5 GHz
   * - coverage_high
     - 6.030 GHz
     - at least 6.0 GHz
   * - overlap
     - 6.18 %, codes 6 and 7
     - at least 10 %
   * - spacing
     - 16.74 %
     - at most 25 %
   * - kvco
     - 393.3 MHz/V
     - at most 400 MHz/V

Against what ``bamboo-tank size`` predicted at tt, the bands bench reads the
low band's edges 0.2 to 2.1 % higher and the high band's 0.8 to 1.9 % lower. In
the high band the swing reaches 0.83 to 0.98 V on each side, above the 0.9 V at
which the model stops it, and Kvco comes out 19 to 22 % lower. In code 3 the
swing is 0.70 V against a predicted 0.83 to 0.90 V, and Kvco is 18 % higher.
These differences exceed the 5 % that the prediction check allows, so the
sizing model of the swing is the next thing to mend.

The tail mirror's unit device was cut to a quarter of its gate so that the tail
settles sooner. With the first unit the start-up analysis refused every run,
because the swing still moved by 3.9 % in the 5 ns before en fell.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure at tt
     - Limit
   * - startup
     - 2.373 Vpp, code 0 at vtune 0
     - at least 0.6 V
   * - core_current
     - 2.550 mA, code 4 at vtune 0
     - at most 4.0 mA
   * - startup_gain
     - 3.841, code 4 at vtune 0
     - at least 2.0
   * - device_stress
     - 1.978 V, code 7 at vtune 1.2 V
     - at most 1.5 V, a stretch row

The high band swings so far that the stretch row device_stress misses. The
sizing caps the swing at 0.9 V on each side, but the core reaches 0.98 V, so
the next sizing must hold the high band's tail current lower. signoff/pending
lists the misses and the benches' time.
