* Reference node that settles to half its operating point, standing in for opamp_ifc
.subckt opamp_ifc inp inn out vdd vss
bnr nr 0 v = 0.1 * (1 - {drop} * (time > 20u))
rout out 0 1k
.ends
