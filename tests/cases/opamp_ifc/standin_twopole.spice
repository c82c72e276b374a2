* Two-pole amplifier of controlled sources standing in for opamp_ifc
* A0 = 1000, poles at 1 kHz and 2 MHz, output through an ideal buffer.
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 159.1549p
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 79.57747p
eout out 0 n2 0 1
iload vdd vss 42u
.ends
