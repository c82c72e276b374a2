* opamp_ifc reference start-up after a supply ramp from 0 V
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvss vss 0 0
vinp inp 0 0.55

.control
* operating point of the reference
op
let nr_op = 0
let nr_op = v(xdut.nr)
set nr_op_value = "$&nr_op"

* Stop under 10 mV on nr, because the reference is then off or nr is absent, and a
* ratio of two off states would read near 1.
if nr_op < 10m
  echo "Error: nr is under 10 mV at the operating point, so the reference is off or absent"
else
  tran 20n 60u
  let stop_time = 0
  let stop_time = time[length(time) - 1]
  if stop_time < 59.9u
    echo "Error: the transient stopped before 60 us"
  else
    let vdd_start_v = v(vdd)[0]
    meas tran nr_end avg v(xdut.nr) from=55u to=60u
    let ref_ratio = nr_end / $nr_op_value
    let ref_mv = $nr_op_value * 1000
    echo "vdd_start_v = $&vdd_start_v"
    echo "ref_mv = $&ref_mv"
    echo "ref_ratio = $&ref_ratio"
  end
end
.endc
.end
