* The ideal loop of standin_loop.spice with a bistable node c
* Newton iteration from 0 V settles c on the middle root, 0.1 V under the rail,
* while a supply ramp follows the root that rises to 0.5 V.
.subckt opamp_ifc inp inn out vdd vss
g1 0 m inp inn {sense}
r1 m 0 100k
c1 m 0 {c1}
g2 0 out m 0 1m
r2 out 0 100k
c2 out 0 {c2}
.ends opamp_ifc

.subckt ptat_core a b c g vdd vss
xamp b a g vdd vss opamp_ifc
rtop g a 50k
rbot a vss 50k
vb b vss {vb}
bc c vss i = 1m * (v(c) + 3 * v(vdd) / 1.8) * (v(c) + 0.1 * v(vdd) / 1.8) * (v(c) - 0.5 * v(vdd) / 1.8)
cc c vss 10p
.ends ptat_core
