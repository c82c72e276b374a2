* opamp_ifc mirror pole, from the impedance of the diode node
.include designs/opamp_ifc/benches/open_loop.sp
vinp inp 0 {vcm}

* drive the diode node with an AC current
iprobe 0 xdut.d1 dc 0 ac 1

.control
ac dec 40 1k 1g
let impedance = db(v(xdut.d1))
meas ac impedance_low find impedance at=1k
let corner = impedance_low - 3
meas ac pole when impedance=corner fall=1
let mirror_mhz = pole / 1e6
let rd1_kohm = 10^(impedance_low / 20) / 1e3
echo "mirror_mhz = $&mirror_mhz"
echo "rd1_kohm = $&rd1_kohm"
.endc
.end
