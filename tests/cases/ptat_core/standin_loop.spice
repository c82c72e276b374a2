* Ideal two-pole amplifier and resistive feedback standing in for ptat_core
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
vc c vss {vc}
.ends ptat_core
