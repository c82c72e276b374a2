* ptat_core start-up after a supply ramp from 0 V
xdut a b c g vdd vss ptat_core
vvdd vdd 0 dc {vdd}
vvss vss 0 0

.control
set num_threads = 1

* Operating point of the core, read as its PTAT voltage, which the branch current sets.
* The kit's xhigh_po model gives the core a second solution with b some 20 V under vss,
* and the zero-current state is a third. Newton iteration lands on either at some corners
* and sizings, so a missed on state is found again by ramping the supply over 10 us,
* as the stability bench does.
op
let on_state = (v(b) - v(c) ge 10m) & (v(a) ge v(vss)) & (v(a) le v(vdd)) & (v(b) ge v(vss)) & (v(b) le v(vdd))
let on_state = on_state & (v(c) ge v(vss)) & (v(c) le v(vdd)) & (v(g) ge v(vss)) & (v(g) le v(vdd))
if on_state eq 0
  echo "Note: the operating point is not the on state so it is found again by a supply ramp"
  optran 0 0 0 10n 40u 10u
  op
end
let ptat_op = 0
let ptat_op = v(b) - v(c)
let on_rails = (v(a) ge v(vss)) & (v(a) le v(vdd)) & (v(b) ge v(vss)) & (v(b) le v(vdd))
let on_rails = on_rails & (v(c) ge v(vss)) & (v(c) le v(vdd)) & (v(g) ge v(vss)) & (v(g) le v(vdd))
let vdd_op = v(vdd)
set ptat_op_value = "$&ptat_op"

* Stop under 10 mV, because the core is then off, and a ratio of two off states would read
* near 1, and stop off the rails, where the core sits in the second solution
if ptat_op < 10m
  echo "Error: the PTAT voltage is under 10 mV at the operating point, so the core is off"
else
  if on_rails eq 0
    echo "Error: a node of the core lies outside the supply rails at the operating point"
  else
    * ramp the supply from 0 V over 10 us
    alter @vvdd[pwl] = [ 0 0 10u $&vdd_op ]
    tran 20n 60u
    let stop_time = 0
    let stop_time = time[length(time) - 1]
    let vdd_start_v = v(vdd)[0]
    if stop_time < 59.9u
      echo "Error: the transient stopped before 60 us"
    end
    if vdd_start_v > 1m
      echo "Error: the supply starts at $&vdd_start_v V, not from 0 V"
    end
    if stop_time >= 59.9u & vdd_start_v <= 1m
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
      echo "vdd_start_v = $&vdd_start_v"
    end
  end
end
.endc
.end
