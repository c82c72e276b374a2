* Core whose PTAT voltage b - c follows {ptat} volts at 1.8 V of supply through 1 us,
* standing in for ptat_core; a test writes the value in place of {ptat}
.subckt ptat_core a b c g vdd vss
eb bs vss vdd vss {{ptat} / 1.8}
rb bs b 1k
cb b vss 1n
rc c vss 1k
ra a vdd 1k
ra2 a vss 1k
rg g vss 1k
.ends
