* ptat_core whose amplifier instance lacks its vss pin
.subckt ptat_core a b c g vdd vss
xmpa_1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xmpb_1 b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xamp b a g vdd opamp_ifc
.ends ptat_core
