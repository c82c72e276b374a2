* Loop of controlled sources with a gain, five poles and three zeros from .param lines, standing in for opamp_ifc
* The same chain is the amplifier's gain in the ac deck and the reference loop in refloop.tcl.
* Each stage drives 1 kOhm from 1 mS, so 159.15494u / pole farads across it give a pole
* and 159.15494 / zero henries in series give a zero (1 / 2 pi 1k is 159.15494u).
.subckt crossings_chain in out
g0 0 n0 in 0 1m
r0 n0 0 {gain * 1k}

* poles
g1 0 n1 n0 0 1m
r1 n1 0 1k
c1 n1 0 {159.15494u / pole1}
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {159.15494u / pole2}
g3 0 n3 n2 0 1m
r3 n3 0 1k
c3 n3 0 {159.15494u / pole3}
g4 0 n4 n3 0 1m
r4 n4 0 1k
c4 n4 0 {159.15494u / pole4}
g5 0 n5 n4 0 1m
r5 n5 0 1k
c5 n5 0 {159.15494u / pole5}

* zeros
g6 0 n6 n5 0 1m
r6 n6 s6 1k
l6 s6 0 {159.15494 / zero1}
g7 0 n7 n6 0 1m
r7 n7 s7 1k
l7 s7 0 {159.15494 / zero2}
g8 0 out n7 0 1m
r8 out s8 1k
l8 s8 0 {159.15494 / zero3}
.ends

.subckt opamp_ifc inp inn out vdd vss
* amplifier
eamp diff 0 inp inn 1
xamp diff amp crossings_chain
eout out 0 amp 0 1

* reference loop, broken by the bench between vbp_amp and vbp
xref vbp loop crossings_chain
gb vbp_amp 0 loop 0 {sense}
rb vbp_amp 0 1k

* hold vbp in the ac deck, where nothing else drives it
rhold vbp 0 1g
.ends
