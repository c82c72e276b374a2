* opamp_ifc power-supply rejection of a unity follower at 1 MHz, input at mid range
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 dc {vdd} ac 1
vvss vss 0 0
vinp inp 0 0.55
cl out 0 {cload}

.control
ac dec 20 1k 100meg
let rejection = -db(v(out))
meas ac rejection_1meg find rejection at=1meg
let psrr_db = rejection_1meg
echo "psrr_db = $&psrr_db"
.endc
.end
