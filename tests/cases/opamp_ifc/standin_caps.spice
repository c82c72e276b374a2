* Capacitor network standing in for opamp_ifc, 0.5 pF from out to inj
.subckt opamp_ifc inp inn out vdd vss
cc inj out 0.5p
cn1 out n1 0.3p
cinj inj vss 0.2p
rtail tail vss 1meg
rd1 d1 vss 1meg
rn1 n1 vss 1meg
rx1 x1 vss 1meg
rinj inj vss 1meg
rvbp vbp vss 1meg
rna na vss 1meg
rnb nb vss 1meg
rnr nr vss 1meg
rta ta vss 1meg
rnm nm vss 1meg
rst st vss 1meg
.ends
