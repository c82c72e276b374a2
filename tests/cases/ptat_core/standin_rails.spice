* Core with b and c under vss and 0.2 V between them, standing in for ptat_core
.subckt ptat_core a b c g vdd vss
vb b vss -1
vc c vss -1.2
ra a vdd 1k
ra2 a vss 1k
rg g vss 1k
.ends
