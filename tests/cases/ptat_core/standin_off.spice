* Core that holds every node at vss, standing in for ptat_core
.subckt ptat_core a b c g vdd vss
ra a vss 1k
rb b vss 1k
rc c vss 1k
rg g vss 1k
.ends
