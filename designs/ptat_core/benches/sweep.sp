* ptat_core forced nodes and PTAT voltage from -40 C to 125 C
xdut a b c g vdd vss ptat_core
vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvss vss 0 0

.control
set num_threads = 1

* Start the core from a supply ramp at every temperature. A DC sweep in temperature
* falls into false roots with b near -20 V, where the voltage coefficient of
* res_xhigh_po turns the resistor negative.
echo "* temp a b c g" > sweep.data

* Hold the transient's error under the settling check's 20 uV: at the default
* reltol of 1e-3 the forced nodes wander by up to about 25 uV after 35 us
option reltol = 1e-4
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $celsius
  tran 50n 40u
  meas tran a_early find v(a) at=35u
  meas tran b_early find v(b) at=35u
  let last = length(time) - 1
  let a_end = v(a)[last]
  let b_end = v(b)[last]
  let c_end = v(c)[last]
  let g_end = v(g)[last]
  if abs(a_end - a_early) > 20u | abs(b_end - b_early) > 20u
    echo "Error: the core has not settled by 40 us at $celsius C"
  end
  echo "$celsius $&a_end $&b_end $&c_end $&g_end" >> sweep.data
end
.endc
.end
