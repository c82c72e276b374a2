* Amplifier with a resonance of Q = 10 at 3 MHz above its first crossing, standing in for opamp_ifc
* A0 = 1000 with its pole at 1 kHz, then a series RLC of 53.05 uH and 53.05 pF with 1 kOhm.
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 159.1549p
e2 n2 0 n1 0 1
rs n2 n3 100
ls n3 n4 53.05165u
cs n4 0 53.05165p
eout out 0 n4 0 1
.ends
