VCO core
========

Design
------

vco_core is the active core of the switched-tank LC oscillator, the 4.5 to
6.0 GHz clock oscillator of a 5 GHz wireline clock-recovery loop. It runs from
1.2 V and is drawn from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices
of the kit, with the capacitor bank vco_bank as a subcell. The tank's inductor
is a center-tapped spiral that sits outside the core. Its outer ends meet the
core at outp and outn, the junctions of its L1 and L2 sections at tapp and
tapn, and its center tap returns to vdd. The benches load the sizing's spiral
model, the subcircuit that bamboo_tank/spiral.py writes, on those pins
(doc/models.rst, doc/benches.rst).

The figures of this page come from design/sizing.json, which ``make views``
writes with ``bamboo-tank size specs/cdr_clock.toml``, the calibration on the
benches of the core of commit 110d900 in tests/cases/prediction and the wiring
of design/wiring.json, and from the fixed sizes in bamboo_tank/core.py. The
device counts come from build/netlist/vco_core.spice, the netlist of that
sizing, which holds 63 devices and the bank instance. doc/sizing.rst tells how
the sizing solves them.

Pair
   Two sg13_lv_nmos devices, MPAIRP and MPAIRN, cross-coupled between outp and
   outn, with their sources on the tail node.

Tail mirror and high-band leg
   ibias flows through the enable pass device into a diode-connected
   reference, MREFERENCE, of unit devices 2 um wide and 0.5 um long. The
   mirror tail MTAIL, of the same units, mirrors ibias by the mirror ratio in
   every code. The high-band leg MLEG adds ibias times the leg ratio through
   the leg switch MLEGSWITCH, whose gate is code2 after two inverters, so the
   leg conducts in codes 4 to 7.

Inductor switch
   An sg13_lv_pmos, MSWITCH, between tapp and tapn with its n-well on vdd. Its
   gate is code2 inverted. With code2 low the gate sits at vdd, the switch is
   off and each side of the spiral is L1 + L2 + 2M. With code2 high the gate
   is at 0 and the switch shorts the two taps, which takes L2 out of the
   differential tank, so each side is L1 - M^2/L2 and the core is in the high
   band.

Capacitor bank
   The instance xbank of vco_bank (doc/vco_bank.rst). Its gate g0 is code0
   inverted and g1 is code1 inverted, so a bank bit is on when its code bit is
   low and frequency rises with the code. Each complement, gb0 and gb1, comes
   from an inverter supplied from the off level, so it is 0 for an on bit and
   the off level for an off bit. The off level is the tap of an rppd divider of
   one unit above and two below, of the bank's bias resistor size, at 0.8 V,
   decoupled by a cap_cmim COFFLEVEL.

Varactor
   An inversion-mode sg13_lv_nmos varactor on each side, in three
   binary-weighted segments of 1, 2 and 4 units. Each segment's gate is the
   varactor gate node of its side, and its drain and source are the segment's
   tuning node. The varactor is AC coupled: a cap_cmim, CCOUPLINGP or
   CCOUPLINGN, joins each tank node to its varactor gate node, and an rppd,
   RBIASP or RBIASN, biases that node from gate_bias.

Gate-bias divider
   An equal-unit rppd divider, RGATEBIAS, from vdd to vss, whose tap is the
   node gate_bias. It has no decoupling capacitor, which would add a slow pole
   to the tuning path.

Segment decoder
   Static CMOS gates drawn from sg13_lv devices inside the core. It takes the
   list of codes in which each segment is on vtune from the sizing's decoder
   table. A segment on vtune in every code has its tuning node tied to vtune,
   and a segment on vtune in none has it tied to vdd, where the segment stays
   parked. Any other segment gets a tuning node with a transmission gate to
   vtune and a PMOS that parks it at vdd, driven by a select that inverters
   and NAND gates form from the code bits. Segments that are on vtune in the
   same codes share one tuning node, one select and one set of switches.

   In the committed sizing, all three segments are on vtune in every code, so
   the tuning node of each is vtune itself and no segment is ever parked. The
   core then draws no decoder gates, no tuning node of its own and no tuning
   or park switches. The drain and source of all six varactor devices sit on
   vtune in the netlist.

Enable
   The pass device MENABLE, an sg13_lv_nmos with its gate on en, carries
   ibias onto the mirror gate. With en low, MSTEER pulls the ibias pin to vss,
   so the reference current is steered away, and MGATEOFF pulls the mirror
   gate to vss, so the tail and the leg carry no current.

The netlist prefixes each instance name with X, as in XMPAIRP.

Ports
-----

The symbol and the netlist mark every pin inout. The direction below is the
pin's use. The order is that of the subcircuit line of
build/netlist/vco_core.spice, ``.subckt vco_core outp outn tapp tapn vtune
code0 code1 code2 en ibias vdd vss``, which ``bamboo_tank.core.PORTS`` holds
and ``make emit`` checks.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - outp
     - inout
     - tank node of the p side: drain of MPAIRP, gate of MPAIRN, outp of the
       bank and the p-side coupling capacitor, and it goes to the spiral's
       outer end and the buffer
   * - outn
     - inout
     - tank node of the n side: drain of MPAIRN, gate of MPAIRP, outn of the
       bank and the n-side coupling capacitor, and it goes to the spiral's
       outer end and the buffer
   * - tapp
     - inout
     - L1/L2 junction of the spiral's p side, one end of the inductor switch
   * - tapn
     - inout
     - L1/L2 junction of the spiral's n side, the other end of the inductor
       switch
   * - vtune
     - input
     - fine tuning, 0 to 1.2 V, on the tuning node of every segment that the
       decoder puts on vtune
   * - code0
     - input
     - bit 0 of the sub-band code, which puts bank bit 0 (C1) on when low
   * - code1
     - input
     - bit 1 of the sub-band code, which puts bank bit 1 (C2) on when low
   * - code2
     - input
     - bit 2 of the sub-band code, which turns the inductor switch and the
       high-band leg on when high
   * - en
     - input
     - enable, active high, which turns the tail off and steers ibias to vss
       when low
   * - ibias
     - input
     - reference current into the tail mirror, proportional to absolute
       temperature
   * - vdd
     - supply
     - 1.2 V, the n-well of every PMOS and the parking level of unused
       varactor segments
   * - vss
     - supply
     - ground, the body of every NMOS

Decoder
-------

code0 to code2 form the sub-band code, code2 the most significant bit. Code 0
is the lowest frequency and code 7 the highest. The inductor switch, the bank
bits and the tail legs follow from the code bits as the Design section gives.
The varactor segments are those that ``varactor.decoder[].segments_on_vtune``
of design/sizing.json puts on vtune, and each other segment is parked at vdd.

.. list-table::
   :header-rows: 1

   * - Code
     - code2 code1 code0
     - Inductor switch
     - Bank bits on
     - Varactor segments on vtune
     - Tail legs on
   * - 0
     - 0 0 0
     - off
     - bit 0 (C1) and bit 1 (C2)
     - 0, 1 and 2
     - mirror tail
   * - 1
     - 0 0 1
     - off
     - bit 1 (C2)
     - 0, 1 and 2
     - mirror tail
   * - 2
     - 0 1 0
     - off
     - bit 0 (C1)
     - 0, 1 and 2
     - mirror tail
   * - 3
     - 0 1 1
     - off
     - none
     - 0, 1 and 2
     - mirror tail
   * - 4
     - 1 0 0
     - on
     - bit 0 (C1) and bit 1 (C2)
     - 0, 1 and 2
     - mirror tail and high-band leg
   * - 5
     - 1 0 1
     - on
     - bit 1 (C2)
     - 0, 1 and 2
     - mirror tail and high-band leg
   * - 6
     - 1 1 0
     - on
     - bit 0 (C1)
     - 0, 1 and 2
     - mirror tail and high-band leg
   * - 7
     - 1 1 1
     - on
     - none
     - 0, 1 and 2
     - mirror tail and high-band leg

Segments 0, 1 and 2 hold 1, 2 and 4 units and all tune in every code, so 7
units tune in each code, as ``varactor.decoder[].tuning_units`` gives. Of the
decoder tables whose least margin lies within 0.0001 of the best, the sizing
keeps the one with the most units on vtune, and here that table parks none
(doc/sizing.rst). sizing.json repeats each code's switch state, bank bits and
tuning units under ``corners[].codes[]``.

Sizes
-----

The last column names the field of design/sizing.json that sets each size, or
bamboo_tank/core.py where the size is fixed.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Size
     - From
   * - pair
     - MPAIRP, MPAIRN
     - sg13_lv_nmos 50.88 um by 0.13 um, 12 fingers
     - sizing.json ``pair``
   * - mirror reference
     - MREFERENCE
     - 2 units of 2 um by 0.5 um
     - sizing.json ``tail.reference_units``, unit from core.py
   * - mirror tail
     - MTAIL
     - 47 units, a mirror ratio of 23.5
     - sizing.json ``tail.mirror_ratio``
   * - high-band leg
     - MLEG, MLEGSWITCH
     - 36 units, a leg ratio of 18, through an sg13_lv_nmos switch of 100 um
       by 0.13 um, 20 fingers
     - sizing.json ``tail.high_band_leg_ratio``, switch from core.py
   * - enable
     - MENABLE, MSTEER, MGATEOFF
     - sg13_lv_nmos pass device of 10 um by 0.13 um, 2 fingers, and pull-downs
       of 2 um by 0.13 um
     - core.py
   * - inductor switch
     - MSWITCH
     - sg13_lv_pmos 2979.03 um by 0.13 um, 597 fingers
     - sizing.json ``inductor_switch``
   * - bank
     - xbank
     - vco_bank, bit 0 of 2 units and bit 1 of 4 units per side
     - sizing.json ``bank``
   * - off level
     - ROFFLEVEL0 to ROFFLEVEL2, COFFLEVEL
     - three rppd units of 0.5 um by 40 um for 0.8 V, and a cap_cmim 20 um
       square
     - sizing.json ``bank.bias``, level and capacitor from core.py
   * - coupling capacitors
     - CCOUPLINGP, CCOUPLINGN
     - cap_cmim 15.51 um square, 363.32 fF at tt
     - sizing.json ``varactor.coupling``
   * - gate bias resistors
     - RBIASP, RBIASN
     - rppd 0.5 um by 5.6 um, about 3.0 kohm at tt
     - sizing.json ``varactor.bias_resistor``
   * - gate-bias divider
     - RGATEBIAS0 to RGATEBIAS24
     - 6 units above and 19 below, each rppd 2 um by 1.42 um, so the tap is
       0.912 V for the gate bias of 0.91 V, with 999 ohm Thevenin and
       0.219 mA at tt
     - sizing.json ``varactor.gate_divider``, ``varactor.gate_bias_v`` and
       ``assumptions``
   * - varactor
     - MVARACTOR0P to MVARACTOR2N
     - sg13_lv_nmos 0.5 um long, segments 0, 1 and 2 of 2.23 um (1 finger),
       4.46 um (2 fingers) and 8.92 um (4 fingers) on each side
     - sizing.json ``varactor.segments``
   * - decoder gates
     - NAND gates and inverters, none in the committed sizing
     - sg13_lv_pmos 2 um and sg13_lv_nmos 1 um, both 0.13 um long
     - core.py
   * - segment switches, for a segment that changes with the code
     - MTUNEN, MTUNEP and MPARK, none in the committed sizing
     - sg13_lv_nmos 2 um, sg13_lv_pmos 4 um and sg13_lv_pmos 2 um, all 0.13 um
       long
     - core.py

ibias is 50 uA at tt (27 C), 66.33 uA at ss (125 C) and 38.84 uA at ff
(-40 C), under ``tail.ibias_ua``. Each of the 2 reference units carries half of
it. The tail carries ibias times the mirror ratio of 23.5 in codes 0 to 3, and
ibias times the sum of the mirror and leg ratios, 41.5, in codes 4 to 7. It
then carries 1.175 mA in codes 0 to 3 and 2.075 mA in codes 4 to 7 at tt,
1.559 and 2.752 mA at ss, and 0.913 and 1.612 mA at ff, as
``corners[].codes[].tail_ma`` also gives.

Layout
------

.. image:: vco_core_layout.png
   :alt: The core layout: seven blocks in one column, TopMetal2 trunks on
         either side and a field of Metal4 tracks on the left

``make layout-view`` wrote the picture from build/gds/vco_core.gds with::

   klayout -zz -rd gds=build/gds/vco_core.gds -rd out=doc/vco_core_layout.png -r layout/render_png.py

It shows every hierarchy level in the kit's layer colours, without the text
and marker layers, with a 20 um scale bar at the lower left. The PNG's
Software and Source text fields name the script and the GDS. Run it again and
commit the picture whenever the layout changes. The picture, 1000 by 1586
px, shows build/gds/vco_core.gds as drawn from the committed
design/sizing.json. A fresh run of the layout generator on that sizing gives
the same core cell for cell.

layout/vco_core.py draws the core from build/netlist/vco_core.spice, with the
bank from build/gds/vco_bank.gds. The blocks stand in one column. From the
bottom:

- the resistors: the gate-bias divider and the varactor bias resistors in one
  row, the off-level divider in the other, with the off-level decoupling
  capacitor COFFLEVEL on their left
- the logic inverters
- the tail mirror, with the high-band leg switch and the enable devices in a
  row below it
- the pair
- the varactor, with a coupling capacitor on each side
- the bank
- the inductor switch, at the top

Each block is a subcell: vco_resistors, vco_logic, vco_mirror, vco_pair,
vco_varactor or vco_switch. It has one or two pairs of rows, each pair facing
a channel of Metal3 buses between them, and a closed ring of substrate ties
around it. The capacitors have rings of their own, and the bank has its ring
(doc/vco_bank.rst).

The generator prints each block's row pairs and size as it draws it, as in
``vco_core: block vco_pair, 1 row pairs, 22.9 by 30.4 um``. The table gives
them from the bottom, as the run of the generator on the committed sizing
printed them. For the bank it gives the size inside its ring, which
layout/vco_bank.py prints in the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Subcell
     - Row pairs
     - Size
   * - resistors
     - vco_resistors
     - 1
     - 92.0 by 53.7 um
   * - logic inverters
     - vco_logic
     - 1
     - 20.9 by 26.8 um
   * - tail mirror
     - vco_mirror
     - 2
     - 79.1 by 48.1 um
   * - pair
     - vco_pair
     - 1
     - 22.9 by 30.4 um
   * - varactor
     - vco_varactor
     - 1
     - 25.8 by 25.0 um
   * - bank
     - vco_bank
     - three rows of 14 units
     - 117.3 by 41.4 um inside its ring
   * - inductor switch
     - vco_switch
     - 2
     - 111.8 by 63.0 um

outp and outn run up the two sides on TopMetal2 as 2 um trunks, with tapp and
tapn beside them on the outside. The spiral's ports are labelled on TopMetal2
along the top edge. Every other net that joins two blocks runs on a Metal4
track in a field at the left, and the other ports are labelled on their Metal4
tracks at the bottom edge. On each edge, the table's order is left to right.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - tapp
     - TopMetal2
     - top
   * - outp
     - TopMetal2
     - top
   * - vdd
     - TopMetal2
     - top
   * - outn
     - TopMetal2
     - top
   * - tapn
     - TopMetal2
     - top
   * - vss
     - Metal4
     - bottom
   * - ibias
     - Metal4
     - bottom
   * - en
     - Metal4
     - bottom
   * - code0
     - Metal4
     - bottom
   * - code1
     - Metal4
     - bottom
   * - code2
     - Metal4
     - bottom
   * - vtune
     - Metal4
     - bottom

Each row pair shares its channel in the same way. The lower row takes its
strips and gates up to the buses on Metal2, and the upper row takes them down
on Metal4, so the two rows never meet on one layer. In the pair, the tail
mirror and the inductor switch, one net of each row leaves on the far side
instead, on a rail of Metal1 to Metal3 along the row. That keeps the risers
of two nets from running side by side up the channel. This page gave at
commit 0d7678e, from the extraction of an earlier floorplan where every strip
rose to the channel, 123 fF between outp and tail and 808 fF between tapp and
tapn. The pair's sources go to two tail rails,
the mirror's sources to two vss rails, and the switch's rows take tapp and
tapn to rails in turn, so that each tap has as many rails and as many riser
rows as the other. The pair is a
checkerboard of two-finger units, MPAIRP and MPAIRN alternating along each row
and swapped between the rows, with a dummy unit at each end of both rows whose
terminals all sit on tail.
The varactor halves stand the same way, each column holding one unit of each
side, with the smallest segment in the middle columns. The tail mirror spreads
its tail and leg units evenly along two rows, with the reference in the middle
of the lower row. Rows longer than 24 um get a tie unit between their units,
substrate ties in NMOS rows and n-well ties in PMOS rows, so that no device
lies more than 20 um from a tie.

The tank and tail wires carry up to the largest tail current of the sizing,
23.5 + 18 mirror units at the 66.3 uA bias of ss, 2.752 mA. The generator takes
1 mA for each um of thin-metal width and draws these wires 3.0 um wide on
Metal3 and Metal4, and it prints the current and the width when it runs. The
kit's current-density table is in a PDF that this machine cannot read as text,
so the 1 mA is the generator's own figure and not the kit's rule
(signoff/pending).

The bounding box is 216.2 by 342.9 um, 74160 um2. The generator prints it on
its last line, ``vco_core: wrote OUT, 216.2 by 342.9 um, 74160 um2``. This
figure and the block sizes come from a run of ``bamboo-tank layout`` on the
committed design/sizing.json, with its bank, netlist and views written to a
temporary folder. Its netlist equals build/netlist/vco_core.spice, and its
core equals build/gds/vco_core.gds cell for cell.

Building the views
------------------

You write the core's schematic, its symbol, its netlist and its benches from
design/sizing.json with ``make emit``, which runs::

   bamboo-tank emit design/sizing.json --out build/xschem --netlist build/netlist/vco_core.spice --benches build/benches

The schematic is rendered from bamboo_tank/templates/vco_core.sch.j2 and
netlisted by xschem, which finds the vco_bank symbol beside it. It draws one
titled row for each part of the core: the pair, the tail mirror and high-band
leg, the enable, the inductor switch and its gate, the bank with its off level
and gate drive, the varactor with its coupling and gate bias, and the segment
decoder where the sizing needs one. Every pin carries its net label. Within a
row, the pins of a net other than vdd and vss that lie on the same side of the
row are also wired to a track of that net.
``bamboo_tank.core.check_netlist`` then holds the netlist to one subcircuit
vco_core with its twelve ports in the order above. ``make views`` writes the
committed copies, design/vco_core.sch and design/vco_core.sym, beside
design/sizing.json.

Checking the layout
-------------------

``signoff run signoff/vco_core.toml --only drc,lvs`` runs the kit's DRC decks
and LVS on vco_core and vco_bank. LVS matches the layout of vco_core, with the
bank flattened into it, to build/netlist/vco_core.spice. ``make guard-ring``
runs the project's guard-ring check on the ring of vco_bank and on the ring of
vco_pair. The planted fault varactor_open leaves varactor_gate_n open between
CCOUPLINGN and the varactor, and signoff's lvs must fail on it.

The benches run the extracted core. ``make extracted`` has Magic extract it
with ``signoff extract signoff/vco_core.toml vco_core -D folded=``, which
writes build/extracted/vco_core.spice with one device for every finger.
``python -m bamboo_tank.fingers`` then folds each set of equal parallel
fingers into one instance with m, and keeps every capacitor and resistor, into
build/extracted/vco_core_folded.spice, which signoff/vco_core.toml names as
the core's extracted netlist. On the extraction of the committed sizing's
layout it prints ``fingers: folded 804 MOS fingers of
build/extracted/vco_core.spice into 45 instances``. The kit's device
subcircuit hands m to the model as its multiplier, so the folded instance
simulates exactly as its fingers (tests/test_fingers.py compares the two in
ngspice). A signoff run on the unfolded netlist of the core of commit 5dd7803,
with eight runs side by side on this machine, took about 8 minutes of wall
time for the first code of the bands bench at tt, and was stopped there.

Tank balance
------------

The two sides of the differential tank should carry the same wiring
capacitance. ``make balance`` runs the project's own check,
``python -m bamboo_tank.balance build/extracted/vco_core.spice``, on Magic's
netlist of the built core. It compares the wiring of outp with that of outn,
and the wiring of tapp with that of tapn. A net's total is the sum of every
wiring capacitor with the net at one end, whatever the other end, and a
capacitor between two fragments of the same net is left out. A pair balances
when the difference of its two totals is at most 2 % of their mean.

It prints one line for each pair, with both totals in fF, their difference in
percent and PASS or FAIL, and then a verdict line.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - Both pairs balance.
   * - 1
     - At least one pair does not balance.
   * - 2
     - The check cannot run, because the file is missing, holds no
       .subckt vco_core or has a capacitor line that cannot be read, or
       because one of the four nets has no wiring.

Decoder in the layout
---------------------

The logic block holds every gate of the core: the enable, switch and bank
inverters, and, where the sizing switches a varactor segment with the code,
that segment's NAND gates, inverters, tuning switches and park switch. Its
NMOS stand in the lower row and its PMOS in the upper row, and each net of
the gates gets a bus in their channel. A segment's tuning node joins the
varactor block on a track, as any net of two blocks does. In the committed
sizing no segment changes with the code, so the logic block holds the seven
inverters of the enable, the inductor switch, the high-band leg and the bank,
14 devices, and the varactor takes vtune on its track.
