Capacitor bank
==============

Design
------

vco_bank is the two-bit switched capacitor bank of the VCO core. Each bit is a
cap_cmim from each tank node to the drain and the source of one sg13_lv_nmos
switch. Bit 0 carries C1 and bit 1 carries C2, both made of one 4.7 um square
cap_cmim unit of about 33.9 fF. C1 is 2 units and C2 is 4 units on each side,
so C2 = 2 C1 as a ratio of unit counts. An rppd resistor biases each switch
node to the bit's complement port.

When a bit is on, its gate is at vdd and its switch nodes are pulled to 0 through
the rppd, so the switch joins the two capacitors into one series pair across the
tank. When a bit is off, its gate is at 0 and its switch nodes sit at the off
level, which reverse-biases the junctions and keeps the off capacitance low.

The sizes come from the bank object of design/sizing.json, which
``bamboo-tank size`` writes. doc/sizing.rst gives the solved point.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - outp, outn
     - inout
     - tank nodes, to the top plates of the units
   * - g0, g1
     - input
     - gate of the switch of bit 0 and bit 1
   * - gb0, gb1
     - input
     - complement of g0 and g1, the bias of the switch nodes through rppd
   * - vss
     - supply
     - ground, the guard ring and the dummy units

Drive
-----

.. list-table::
   :header-rows: 1

   * - Bit state
     - Gate g
     - Complement gb
   * - on
     - vdd
     - 0
   * - off
     - 0
     - 0.8 V

The off level is below vdd on purpose. The tank swing reaches the switch nodes
through the units, so an off switch with its nodes at vdd sees vdd plus most
of the swing from gate to drain. The bank stress bench benches/bank_stress.sp
gives that level and measures the stress.

Building the views
------------------

You build the layout and the netlist with ``make build``. The layout generator
layout/vco_bank.py runs in KLayout with the kit's SG13_dev PCells, and the
schematic is rendered from bamboo_tank/templates/vco_bank.sch.j2 and netlisted
by xschem with the kit's rc file.

.. list-table::
   :header-rows: 1

   * - View
     - Path
     - Made by
   * - layout
     - build/gds/vco_bank.gds
     - ``bamboo-tank layout``
   * - schematic
     - build/xschem/vco_bank.sch
     - ``bamboo-tank emit --bank design/sizing.json``
   * - netlist for LVS
     - build/netlist/vco_bank.spice
     - xschem, from the schematic
   * - committed schematic
     - design/vco_bank.sch
     - ``make views``

After you solve again or change the template, run ``make views`` and commit
design/sizing.json and design/vco_bank.sch. Sign-off compares them with the ones
it builds.

Layout
------

The units stand in three rows of 14. The middle row holds the 12 active units
as mirror pairs about its centre, in the order c2p c2n c2n c2p c1p c1n, then the
same reversed, so every capacitor of each side has its centroid at the middle.
The outer rows and the end columns are dummy units with both plates on vss.
Their top plates join on TopMetal2, along the outer rows and up each end
column. The left column joins only the lower row and the right column only the
upper row, so that the outp bus can leave the bank on the left and the outn
bus on the right, each on TopMetal2, to the core's trunks. Both groups of top
plates drop to the dummies' Metal5 bottom plates, one at the lower left corner
and one beyond the upper right corner.

Top plates reach the outp and outn buses on TopMetal2 above and below the row.
Bottom plates reach four Metal4 buses, which drop on Metal3 to the switches at
the right and to the four rppd resistors below the array. A ring of substrate
ties, 1 um of p+ Activ with one contact row and Metal1, closes round the whole
bank and carries the vss label.

Guard-ring check
----------------

You run the project's guard-ring check on the built bank with
``make guard-ring``, or on any GDS with::

   python3 layout/check_guard_ring.py build/gds/vco_bank.gds --cell vco_bank

It confirms that the substrate ties form one closed ring with one hole, that
the Metal1 on them is one closed loop, and that every gate, MIM and PolyRes
shape lies inside the hole. Its last line is ``guard ring: PASS`` or
``guard ring: FAIL``.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - the ring is closed round every device
   * - 1
     - a gap, a second tie piece, a Metal1 loop that is not closed, or a device outside
   * - 2
     - the check could not run, for example a missing or garbled GDS, a missing cell or a missing layer

Sign-off
--------

``signoff run signoff/vco_core.toml`` judges the bank with drc, lvs and pex, and
runs the bank stress bench on the extracted netlist with wire resistance at tt,
ss and ff. The row bank_stress is the project's own. It holds the largest
gate-to-drain voltage of an on or off switch, and the drain-source voltage of an
off one, to at most 1.5 V under a tank swing of 0.6 V on each side.

The figures below are from a clean-clone run of ``bash .ci/run`` on the commit
that first built the bank from design/sizing.json.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area of the layout's bounding box
     - 5799.7 um2
   * - extracted wiring capacitance
     - 128 fF
   * - bank_stress, worst of tt, ss and ff
     - 1.2641 V at ss, the three corners from 1.2487 to 1.2641 V
   * - bank_stress with the off level at vdd (the fault bank_off_level_vdd)
     - 1.5784 V at ss, the three corners from 1.5534 to 1.5784 V

Two planted faults keep the bank honest. cmim_spacing_cut sets the unit pitch
below the kit's MIM spacing and must fail drc. bank_off_level_vdd puts the off
level back at vdd and must fail spec:bank_stress.
