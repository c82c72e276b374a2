* Loop of controlled sources whose gain rises above 0 dB again at a resonance of Q = 10 at 3 MHz
.subckt opamp_ifc inp inn out vdd vss
rout out 0 1k
ga 0 m vbp 0 1m
ra m 0 10k
e1 n2 0 m 0 1
rs n2 n3 100
ls n3 n4 53.05165u
cs n4 0 53.05165p
gb vbp_amp 0 n4 0 {sense}
rb vbp_amp 0 100k
cb vbp_amp 0 1n
cl vbp 0 50p
.ends
