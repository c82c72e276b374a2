v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code.sym} 0 0 0 0 {name=CACE only_toplevel=false value="
* sigma_vos, written by fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml from designs/opamp_ifc/sizing.tcl
.include CACE\{root\}/../../build/cace/corners/tt_mm.spice
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.param vcm=CACE\{vcm\}
.include CACE\{root\}/benches/sigma.sp
.control
let cace_sigma_vos = op1.sigma_vos_mv * 1e-3
echo $&cace_sigma_vos > CACE\{filename\}_CACE\{N\}.data
.endc
"}
