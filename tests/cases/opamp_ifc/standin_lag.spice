* Amplifier with two equal poles at {lag} Hz, standing in for opamp_ifc
* A0 = 10000, so the phase at 1 Hz is -2 atan(1 / lag).
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 1m
r1 n1 0 100k
c1 n1 0 {1 / (6.2831853 * 100k * lag)}
g2 0 n2 n1 0 1m
r2 n2 0 100k
c2 n2 0 {1 / (6.2831853 * 100k * lag)}
eout out 0 n2 0 1
.ends
