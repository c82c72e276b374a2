* Follower standing in for opamp_ifc whose output moves by 1% of the supply, a PSRR of 40 dB
.subckt opamp_ifc inp inn out vdd vss
bout out 0 v = v(inp) + 0.01 * v(vdd)
rload vdd vss 10k
.ends
