* Two-pole amplifier of controlled sources standing in for opamp_ifc
* A0 = 1000 with a pole at 1 kHz. The output resistance of 15.92 kOhm and the load
* set the second pole, 2 MHz at 5 pF.
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 1meg
c1 n1 0 159.1549p
eout drive 0 n1 0 1
rout drive out 15.91549k
iload vdd vss 42u
.ends
