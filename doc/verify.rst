Verifying a sizing
==================

Design
------

``bamboo-tank verify`` sets every figure that a sizing predicts beside the
figure that ngspice gives for the same core. It runs the bands and start-up
benches of doc/benches.rst once for each code at each corner you name, and
once for each code on every mismatch sample, and writes a report and a plot.
The decks are the standalone form of the signoff decks, rendered from the same
templates, so verify and signoff run the same circuit, loads, bias mirror and
schedule.

By default the benches run the core's schematic, which xschem netlists afresh
from the sizing. The committed sizing takes the wiring of the extracted core,
so its predictions hold for the extracted core, and you give that netlist with
``--netlist``. When the sizing was solved with extracted wiring, which its
wiring source names, and you run the schematic, verify prints a line before
the runs that says the predictions are not meant for the schematic. The
report's Runs section repeats it.

Running it
----------

Build the extracted core and verify it with::

    make extracted
    bamboo-tank verify --corners tt,ff,ss --mc 40 --netlist build/extracted/vco_core_folded.spice design/sizing.json

``make verify`` runs the same command. The runs go side by side, one ngspice
thread each, and verify prints a line as each run ends. A start-up run's line
gives the peak-to-peak differential swing after en rises at each vtune level,
such as ``peak-to-peak swing 1.916 V at vtune 0 mV, peak-to-peak swing 1.910 V
at vtune 1200 mV``.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - What it sets
   * - ``--corners``
     - tt,ff,ss
     - the specification's corners to run, in order; the mismatch samples run
       at the first
   * - ``--mc``
     - 40
     - the number of mismatch samples, at least one
   * - ``--seed``
     - 1
     - the seed of the first sample; sample n takes seed + n - 1
   * - ``--codes``
     - all eight
     - the codes to run, as a comma list
   * - ``--netlist``
     - the schematic
     - a netlist of vco_core to run in place of the schematic
   * - ``--out``
     - build/verify
     - the folder of the runs, the report and the plot
   * - ``--jobs``
     - one for each core
     - the ngspice runs at once
   * - ``--keep``
     - off
     - keeps the waveforms, which verify deletes once each run is measured

A mismatch sample loads the kit's mismatch sections of the MOS, resistor and
capacitor models at its corner (mos_tt_mismatch, res_typ_mismatch and
cap_typ_mismatch at tt) with its own seed, as signoff's startup_mismatch row
does. Its start-up deck sees the offset of the balanced point and skips the
settled runs, so a sample gives the swing 20 ns after en rises but no current
or loop gain.

The report
----------

build/verify/report.md holds these sections, in this order.

.. list-table::
   :header-rows: 1

   * - Section
     - Contents
   * - Verdict
     - each row and each check of the tool's own that missed, one a line, or
       the sentence that every row and every check was met
   * - Runs
     - the sizing, netlist, wiring, corners, samples with their seeds, codes,
       simulator and the CPU time of the runs
   * - Rows at each corner
     - each row's figure at each corner with the sizing's prediction beside
       it, and the word miss where the row's limit is not met
   * - Sub-bands of each code
     - each code's lower and upper edge, Kvco and swing, predicted and
       simulated, with the error of each and of the centre
   * - Start-up of each code
     - each code's core current and loop gain at each corner, predicted and
       simulated, with the error of each
   * - Misses of the tool's own checks
     - each centre beyond 8 % of the bench at tt, and each swing or Kvco
       beyond 5 % of the prediction at any corner
   * - Mismatch spread
     - for each band row and the start-up swing, the nominal figure and the
       mean, sample standard deviation and worst over the samples, and how
       many samples lie outside the limit

The Verdict lists a row as a miss where its figure lies outside its limit at
a corner, and where it lies outside on one or more mismatch samples, with the
count of those samples. A row that has no figure is a miss too, since it was
not decided. The band rows need all eight codes, so each of them misses when
``--codes`` names fewer. The checks of the tool's own are those of the
section Misses of the tool's own checks.

The start-up table sets each code beside that code's own prediction. The
simulated core current is the greater of the code's two runs, at the lowest
and the highest vtune, and the loop gain the lesser. The rows at each corner
still compare the worst code with the worst prediction.

build/verify/bands.png draws each code's simulated sub-band as points over
its predicted one, dashed, one panel for each corner. The band rows need all
eight codes, so they read n/a when ``--codes`` names fewer. When all eight
ran, build/verify/bands_values.csv holds each code's edges, Kvco and swing at
the corners, in the form that ``bamboo-tank size --calibrate`` reads.

CACE
----

``bamboo-tank emit`` writes the CACE datasheet build/cace/vco_core.yaml
beside the benches, and verify writes its own into its folder. The datasheet
has one parameter for each bench at each corner, with the rows of
signoff/vco_core.toml as its limits. CACE 2.13.0 takes only xschem schematics
as templates, so each template carries one deck whole, and a script runs the
bench's own analysis in CACE's run folder.

verify runs the corners through CACE when it runs the schematic with all eight
codes and the ``cace`` command of CACE 2.13.0 is on PATH. It then measures the
waveforms of CACE's runs itself and stops with an error where a row that CACE
reports differs from its own reading of the same waveforms. The mismatch
samples always run in batch ngspice, as the datasheet leaves sampled rows to
signoff. Where CACE cannot run, because you give ``--netlist`` or ``--codes``,
or because CACE fails, batch ngspice runs the corners and the report quotes
the reason with the error that CACE gave.

The core of commit 110d900
--------------------------

The tables below come from the run of
``bamboo-tank verify --corners tt,ff,ss --mc 40 --netlist build/extracted/vco_core_folded.spice design/sizing.json``
on the extracted core of commit 110d900. The committed sizing has changed
since, and the figures of its benches are in doc/sizing.rst (Prediction
against the benches) and in signoff/pending. The run took 321 CPU minutes in
688 runs, 7 at a time, about 52 minutes on 8 cores. verify did not yet run
CACE when it made this run. On a netlist given with ``--netlist`` it runs batch
ngspice in any case, with the same decks.
The start-up bench then ran at a 6 ps step, and it now runs at 8 ps, which
doc/benches.rst compares.

Each of the 24 figures at the corners equals the figure of signoff's own run
of the same netlist, in the CI run of commit 110d900, to every digit that the
report prints. The two runs share only the templates and the analysis, so this
is a second simulation of every corner row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ff
     - ss
   * - coverage_low
     - max 4.5 GHz
     - 4.4783 (4.5619)
     - 4.5020, miss (4.5977)
     - 4.4504 (4.5265)
   * - coverage_high
     - min 6 GHz
     - 5.5733, miss (5.8477)
     - 5.5618, miss (5.8352)
     - 5.5564, miss (5.8473)
   * - overlap
     - min 10 %
     - 16.44 (17.14)
     - -4.04, miss (10.88)
     - 7.37, miss (9.87)
   * - spacing
     - max 25 %
     - 32.56, miss (21.43)
     - 31.31, miss (21.83)
     - 36.99, miss (20.36)
   * - kvco
     - max 400 MHz/V
     - 349.4 (388.0)
     - 377.1 (411.0)
     - 349.1 (358.5)
   * - startup
     - min 0.6 V
     - 1.816
     - 1.770
     - 1.792
   * - core_current
     - max 4 mA
     - 3.172 (3.032)
     - 2.685 (2.446)
     - 3.914 (3.904)
   * - startup_gain
     - min 2
     - 4.13 (4.97)
     - 4.57 (6.03)
     - 3.52 (3.69)

The figures in brackets are the sizing's predictions. Every sub-band lies
below its prediction. The centres read 1.73 to 4.72 % low over the three
corners, and 1.83 to 4.49 % low at tt, so every centre holds the tool's 8 %
check. Kvco reads up to 13.1 % low and the swing from 9.8 % low to 10.2 %
high, and 25 of the 48 swing and Kvco checks of 5 % miss, 16 of them on Kvco.
The report lists each. The layout carries more tank wiring than the sizing
took, as doc/sizing.rst explains, and signoff/pending lists the rows that
miss.

Over the 40 mismatch samples at tt the rows spread as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Nominal
     - Mean
     - Sigma
     - Worst
     - Samples outside
   * - coverage_low
     - max 4.5 GHz
     - 4.4783
     - 4.4780
     - 0.0068
     - 4.4951
     - 0
   * - coverage_high
     - min 6 GHz
     - 5.5733
     - 5.5731
     - 0.0124
     - 5.5453
     - 40
   * - overlap
     - min 10 %
     - 16.44
     - 16.31
     - 0.89
     - 14.48
     - 0
   * - spacing
     - max 25 %
     - 32.56
     - 32.53
     - 0.35
     - 33.21
     - 40
   * - kvco
     - max 400 MHz/V
     - 349.4
     - 350.1
     - 5.5
     - 365.4
     - 0
   * - startup_mismatch
     - min 0.6 V
     - 1.816
     - 1.818
     - 0.034
     - 1.741
     - 0

Mismatch moves the sub-bands by a few MHz only. The rows that miss at tt miss
on every sample by about as much as on the nominal core, and the rows that
hold at tt hold on every sample.

CACE on the schematic
---------------------

The run of ``bamboo-tank verify --mc 2 --out build/verify_schematic
design/sizing.json`` ran the schematic of the sizing of commit 110d900 at tt, ff and ss.
CACE 2.13.0 ran the six parameters bands and startup at the three corners side
by side in 209 s, and every row that CACE reported equalled verify's own
reading of the same waveforms. The two samples ran in batch ngspice, and the
whole run took 26.3 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ff
     - ss
   * - coverage_low
     - max 4.5 GHz
     - 4.9624
     - 4.9775
     - 4.9405
   * - coverage_high
     - min 6 GHz
     - 6.4779
     - 6.4253
     - 6.4867
   * - overlap
     - min 10 %
     - 27.43
     - 36.50
     - 8.96
   * - spacing
     - max 25 %
     - 26.38
     - 22.82
     - 33.80
   * - kvco
     - max 400 MHz/V
     - 562.7
     - 609.5
     - 557.4
   * - startup
     - min 0.6 V
     - 1.901
     - 1.840
     - 1.884
   * - core_current
     - max 4 mA
     - 3.161
     - 2.673
     - 3.904
   * - startup_gain
     - min 2
     - 4.45
     - 4.84
     - 3.81

The schematic carries none of the layout's wiring, so its centres lie 7.8 to
11.8 % above the sizing's prediction at tt and its Kvco 28 to 61 % above over
the three corners, and the tool's centre check misses on seven of the eight
codes at tt. The
sizing's figures are meant for the extracted core, as the section above shows.

Exit status
-----------

verify checks its inputs before any run and writes the report and the plot
only when every run has been measured. A failed run stops the others, and the
report and plot of the last good run stay as they were. When a row or a check
misses, verify writes the report and the plot whole first, then prints each
miss and exits with 1.

.. list-table::
   :header-rows: 1

   * - Case
     - Exit status
   * - every row and every check of the tool's own was met
     - 0
   * - a row or a check of the tool's own missed
     - 1
   * - an ngspice run that fails or writes waveforms that cannot be measured
     - 1
   * - a missing or garbled sizing or specification
     - 2
   * - a sizing whose wiring names no source, or whose code at a corner lacks
       a positive core current or loop gain
     - 2
   * - a corner that the specification does not name, or a garbled code list
     - 2
   * - ``--mc`` of 0, a negative count or a word, ``--jobs`` below 1, and
       ``--seed`` below 1
     - 2
   * - a ``--netlist`` without ``.subckt vco_core``
     - 2
   * - no ``--spec`` and no specs/cdr_clock.toml in the folder you run it in
     - 2
   * - an interrupt, after which verify stops its ngspice runs and keeps the
       last good report
     - 130
