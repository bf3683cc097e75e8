* Stand-in core for the bench tests
* An ideal switched tank with the ports of vco_core, so that the bench decks, their control
* loops and their post scripts can run before the core is drawn. It is never signed off.
*
* Per side the tank holds a fixed 300 fF, C1 = 60 fF while code0 is low, C2 = 120 fF while
* code1 is low and a tuning capacitance that falls from 45 fF to about 0 as vtune rises, most
* of it within 0.3 V of 0.35 V. A 3 kohm resistor across the tank sets its loss. The inductor
* switch is 0.1 ohm while code2 is high. The pair is a tanh current steering stage whose tail is
* ten times the current into ibias while en is high.
* The inner nets carry the names of the core schematic that the stress pairs probe.

.subckt vco_core outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss
.param cfixed=300f c1=60f c2=120f cvaractor=45f steering=12 mirror=10

* Reference branch, sensed for the mirror
vsense ibias reference 0
rreference reference vss 4k

* Tail and pair
vtail tail vss 0.3
bpairp outp tail i=mirror*i(vsense)*v(en)/v(vdd)*(1-tanh(steering*v(outp,outn)))/2
bpairn outn tail i=mirror*i(vsense)*v(en)/v(vdd)*(1+tanh(steering*v(outp,outn)))/2

* Tank capacitance and loss
* The switched and tuned part is one capacitor whose far end a source holds at the share of
* the tank voltage that is switched off, which is steadier to integrate than a ddt() source.
.param cswitched={c1+c2+cvaractor}
cfixedp outp vss {cfixed}
cfixedn outn vss {cfixed}
cswitchedp outp farp {cswitched}
cswitchedn outn farn {cswitched}
bfarp farp vss v=v(outp)*(1-share(v(code0),v(code1),v(vtune),v(vdd)))
bfarn farn vss v=v(outn)*(1-share(v(code0),v(code1),v(vtune),v(vdd)))
.func share(code0,code1,vtune,vdd) {((code0<vdd/2?c1:0)+(code1<vdd/2?c2:0)
+ + cvaractor*(1-tanh((vtune-0.35)/0.15))/(1+tanh(0.35/0.15)))/cswitched}
rloss outp outn 3k

* Inductor switch
bswitch tapp tapn i=v(tapp,tapn)*(v(code2)>v(vdd)/2?10:1e-9)

* Varactor gates, coupled from the tank onto a 0.79 V bias, and a tuning node for each segment
vgatebias gate_bias vss 0.79
evaractorp varactor_gate_p gate_bias outp vdd 1
evaractorn varactor_gate_n gate_bias outn vdd 1
etune0 tune0 vss vtune vss 1
etune1 tune1 vss vtune vss 1
etune2 tune2 vss vtune vss 1
.ends vco_core
