* opamp_ifc without the regulating amplifier's lower output device
.subckt opamp_ifc inp inn out vdd vss
X0 vdd vbp na vdd sky130_fd_pr__pfet_01v8 w=8 l=2
X1 ta na vbp ta sky130_fd_pr__pfet_01v8_lvt w=2 l=8
X4 vss st vbp vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
