* ptat_core and its amplifier, with a second cell that holds the amplifier on g
.subckt opamp_ifc inp inn out vdd vss
xm6_1 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.5 nf=1
xm7_1 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
.ends opamp_ifc

.subckt ptat_core a b c g vdd vss
xmpa_1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xmpa_2 a g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xmpb_1 b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xmpb_2 b g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1
xmd1_1 a a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
xmd8_1 c c vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
xmjb_1 b vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
xmsp_1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
xmsn_1 st a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4
xmss_1 vdd st a vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
xrptat_1 b c vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xrptat_2 b c vss sky130_fd_pr__res_xhigh_po_0p35 l=2
xamp b a g vdd vss opamp_ifc
.ends ptat_core

.subckt ptat_pair a b c g vdd vss
xamp b a g vdd vss opamp_ifc
.ends ptat_pair
