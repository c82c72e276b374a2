* High-gain amplifier with 1.5 mV of input offset, standing in for opamp_ifc
.subckt opamp_ifc inp inn out vdd vss
voff shifted inp 1.5m
g1 0 n1 shifted inn 1m
r1 n1 0 1meg
eout out 0 n1 0 100
iload vdd vss 42u
.ends
