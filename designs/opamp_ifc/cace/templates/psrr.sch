v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code.sym} 0 0 0 0 {name=CACE only_toplevel=false value="
* psrr, written by fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml from designs/opamp_ifc/sizing.tcl
.include CACE\{root\}/../../build/cace/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.param cload=CACE\{cload\}
.include CACE\{root\}/benches/psrr.sp
.control
let cace_psrr_db = ac1.psrr_db
echo $&cace_psrr_db > CACE\{filename\}_CACE\{N\}.data
.endc
"}
