* opamp_ifc cut down to the reference, in the form that Magic extracts
.subckt opamp_ifc inp inn out vdd vss
X0 vdd vbp na vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X1 ta na vbp ta sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X2 nm nb ta ta sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 vbp nm vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X4 vss st vbp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 nb vbp sky130_fd_pr__cap_mim_m3_1 l=18 w=18
C0 vbp vss 12.5f
.ends
