* Two-pole loop of controlled sources with a known loop gain
.subckt opamp_ifc inp inn out vdd vss
rout out 0 1k
ga 0 m vbp 0 1m
ra m 0 100k
ca m 0 0.01p
gb vbp_amp 0 m 0 {sense}
rb vbp_amp 0 100k
cb vbp_amp 0 100p
cl vbp 0 50p
.ends
