* opamp_ifc supply current, unity follower
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vcm}
.control
op
let idd = -i(vvdd)*1e6
echo "idd_ua = $&idd"
.endc
.end
