* One-pole amplifier of controlled sources standing in for opamp_ifc in the settle deck
* A0 = 10000 with a pole at 1 kHz gives 10 MHz of gain-bandwidth, with no slew limit and an
* ideal output. At a gain of -1 through 1 pF and 1 pF the feedback factor is 0.5, so the loop
* closes at 5 MHz with tau = 31.83 ns: 0.1% settling takes tau ln(1000) = 219.9 ns, the output
* moves from 20% to 80% in tau ln(4) = 44.1 ns (6.80 V/us over 0.3 V), and it never overshoots.
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 10m
r1 n1 0 1meg
c1 n1 0 159.1549p
eout out 0 n1 0 1
iload vdd vss 42u
.ends
