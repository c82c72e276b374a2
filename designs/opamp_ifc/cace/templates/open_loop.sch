v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {code.sym} 0 0 0 0 {name=CACE only_toplevel=false value="
* open_loop, written by fujis::emit -xschem opamp_ifc -cace opamp_ifc.yaml from designs/opamp_ifc/sizing.tcl
.include CACE\{root\}/../../build/cace/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.param vcm=CACE\{vcm\}
.param cload=CACE\{cload\}
.include CACE\{root\}/benches/ac.sp
.control
let cace_gain_db = ac1.gain_db
let cace_ugf = ac1.ugf
let cace_pm_deg = ac1.pm_deg
echo $&cace_gain_db $&cace_ugf $&cace_pm_deg > CACE\{filename\}_CACE\{N\}.data
.endc
"}
