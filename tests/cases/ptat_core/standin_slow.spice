* Core whose PTAT voltage b - c follows 0.3 vdd through 1 ms, standing in for ptat_core
.subckt ptat_core a b c g vdd vss
eb bs vss vdd vss 0.3
rb bs b 1meg
cb b vss 1n
rc c vss 1k
ra a vdd 1k
ra2 a vss 1k
rg g vss 1k
.ends
