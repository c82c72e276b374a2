* opamp_ifc input offset, unity follower, one mismatch sample a run
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vcm}

.control
op
let vos_mv = (v(out) - v(inp)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
