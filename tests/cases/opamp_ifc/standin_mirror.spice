* Two-pole amplifier with a diode node of 10 kOhm and 1 pF, standing in for opamp_ifc
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 159.1549p
eout out 0 n1 0 1
rd1 d1 0 10k
cd1 d1 0 1p
.ends
