* Follower standing in for opamp_ifc with a random offset of 1 mV sigma in each instance
.subckt opamp_ifc inp inn out vdd vss
vos inp shifted dc {agauss(0, 1m, 1)}
bout out 0 v = v(shifted)
rload vdd vss 10k
.ends
