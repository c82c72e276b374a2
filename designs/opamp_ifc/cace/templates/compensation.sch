v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code.sym} 0 0 0 0 {name=CACE only_toplevel=false value="
* compensation, written by fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml from designs/opamp_ifc/sizing.tcl
.include CACE\{root\}/../../build/cace/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.include CACE\{root\}/benches/cc.sp
.control
let cace_cc = ac1.cc_pf * 1e-12
echo $&cace_cc > CACE\{filename\}_CACE\{N\}.data
.endc
"}
