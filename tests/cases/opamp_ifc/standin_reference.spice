* Reference that starts only on a supply rising from 0 V, standing in for opamp_ifc
* nr sits at 0.1 V in a DC solution. In a transient it is on only once vdd has been
* under 0.1 V and has then passed 1 V, and it falls by the fraction {drop} after 20 us.
.subckt opamp_ifc inp inn out vdd vss
barm 0 armed i = v(vdd) < 0.1 ? 1m * (1 - v(armed)) : 0
carm armed 0 1n
rarm armed 0 1g
bnr nr 0 v = 0.1 * (v(vdd) > 1) * (time > 0 ? v(armed) > 0.5 : 1) * (1 - {drop} * (time > 20u))
rout out 0 1k
.ends
