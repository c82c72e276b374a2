* Reference node that follows the input by a set slope, standing in for opamp_ifc
.subckt opamp_ifc inp inn out vdd vss
bnr nr 0 v = {level} * (1 + {slope} * (v(inp) - 0.4))
eout out 0 inp 0 1
.ends
