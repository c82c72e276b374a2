* ptat_core with its amplifier flattened into transistors
.subckt ptat_core a b c g vdd vss
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X1 b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X2 a a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2
X3 g n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.5
X4 g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
.ends
