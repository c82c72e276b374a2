* opamp_ifc reference start-up after a supply ramp from 0 V
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvss vss 0 0
vinp inp 0 0.55

.control
op
let nr_op = v(xdut.nr)
set nr_op_value = "$&nr_op"
tran 20n 60u
meas tran nr_end avg v(xdut.nr) from=55u to=60u
let ref_ratio = nr_end / $nr_op_value
let ref_mv = $nr_op_value * 1000
echo "ref_mv = $&ref_mv"
echo "ref_ratio = $&ref_ratio"
.endc
.end
