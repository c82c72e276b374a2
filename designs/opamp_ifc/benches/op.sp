* opamp_ifc operating point, unity follower at mid range
* Device probes need the schematic netlist: signoff sim signoff/opamp_ifc.toml op --schematic
* Each device is one instance with its units as m, so a probe gives the whole device
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 0.55

.control
op
let idd_ua = -i(vvdd) * 1e6
let ref_ua = @m.xdut.xmna.msky130_fd_pr__nfet_01v8[id] * 1e6
let stage1_ua = @m.xdut.xm3t.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let stage2_ua = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let gm1_us = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gmtop_us = @m.xdut.xm4t.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gmbtop_us = @m.xdut.xm4t.msky130_fd_pr__nfet_01v8_lvt[gmbs] * 1e6
let gtriode_us = @m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gm2_us = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let vds_triode_mv = v(xdut.inj) * 1000
let vdsat_triode_mv = @m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[vdsat] * 1000
let pair_vsd_mv = (v(xdut.tail) - v(xdut.n1)) * 1000
let pair_vdsat_mv = @m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] * 1000
echo "idd_ua = $&idd_ua"
echo "ref_ua = $&ref_ua"
echo "stage1_ua = $&stage1_ua"
echo "stage2_ua = $&stage2_ua"
echo "gm1_us = $&gm1_us"
echo "gmtop_us = $&gmtop_us"
echo "gmbtop_us = $&gmbtop_us"
echo "gtriode_us = $&gtriode_us"
echo "gm2_us = $&gm2_us"
echo "vds_triode_mv = $&vds_triode_mv"
echo "vdsat_triode_mv = $&vdsat_triode_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "pair_vdsat_mv = $&pair_vdsat_mv"
.endc
.end
