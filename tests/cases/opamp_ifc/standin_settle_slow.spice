* One-pole amplifier standing in for opamp_ifc that can't settle within the settle deck's window
* A0 = 10000 with a pole at 50 Hz gives 0.5 MHz of gain-bandwidth, so tau = 636.6 ns at a
* feedback factor of 0.5 and 0.1% settling would take 4.4 us, past the 1.95 us that the deck allows.
.subckt opamp_ifc inp inn out vdd vss
g1 0 n1 inp inn 10m
r1 n1 0 1meg
c1 n1 0 3.183099n
eout out 0 n1 0 1
iload vdd vss 42u
.ends
