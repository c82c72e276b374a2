* ptat_core start-up after a supply ramp from 0 V
xdut a b c g vdd vss ptat_core
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvss vss 0 0

.control
set num_threads = 1

* operating point of the core, read as its PTAT voltage, which the branch current sets
op
let ptat_op = 0
let ptat_op = v(b) - v(c)
set ptat_op_value = "$&ptat_op"

* Stop under 10 mV, because the core is then off, and a ratio of two off states would read near 1.
if ptat_op < 10m
  echo "Error: the PTAT voltage is under 10 mV at the operating point, so the core is off"
else
  tran 20n 60u
  let stop_time = 0
  let stop_time = time[length(time) - 1]
  if stop_time < 59.9u
    echo "Error: the transient stopped before 60 us"
  else
    let ptat = v(b) - v(c)
    meas tran ptat_end avg ptat from=55u to=60u
    let core_ratio = ptat_end / $ptat_op_value
    let ptat_mv = $ptat_op_value * 1000
    let low = 0.95 * $ptat_op_value
    let high = 1.05 * $ptat_op_value
    let outside = (ptat lt low) | (ptat gt high)
    let last = length(time) - 1
    let settled_us = 0
    let index = last
    while index > 0
      if outside[index] > 0
        let settled_us = time[index] * 1e6
        let index = 0
      end
      let index = index - 1
    end
    echo "ptat_mv = $&ptat_mv"
    echo "core_ratio = $&core_ratio"
    echo "settled_us = $&settled_us"
  end
end
.endc
.end
