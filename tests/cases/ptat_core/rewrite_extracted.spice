* ptat_core as an extractor writes it, in capitals and with a continued instance line
.SUBCKT ptat_core a b c g vdd vss
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X1 b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X2 a a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2
XAMP b a g
+ vdd vss OPAMP_IFC
C0 g vss 1.2f
.ENDS
