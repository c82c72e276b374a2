* opamp_miller settling of a 0.5 V output step at a gain of -1 around 0.55 V
xdut inp inn out vdd vss opamp_miller
vvdd vdd 0 {vdd}
vvss vss 0 0
cl out 0 {cload}

* capacitive feedback of 1 pF each side, biased at DC through 1 GOhm
vref inp 0 0.55
vstep in 0 pulse(0.3 0.8 1u 1n 1n 2u 4u)
cin in inn 1p
cf inn out 1p
rin in inn 1g
rf inn out 1g

.control
tran 0.2n 5u
let vo = v(out)

* falling output after the input rises at 1 us, rising output after it falls at 3 us
meas tran fall_final find vo at=2.95u
meas tran rise_final find vo at=4.95u

* Stop when the output still moves by 50 uV, a tenth of the band, over the last 200 ns
* of either window, because its last value is then no final value.
meas tran fall_before find vo at=2.75u
meas tran rise_before find vo at=4.75u
let moving = (abs(fall_final - fall_before) gt 50u) + (abs(rise_final - rise_before) gt 50u)
if moving > 0.5
  echo "Error: the output still moves at the end of a window, so it has not settled"
end
let fall_error = abs(vo - fall_final)
let rise_error = abs(vo - rise_final)
meas tran fall_last when fall_error=0.5m cross=last from=1u to=2.95u
meas tran rise_last when rise_error=0.5m cross=last from=3u to=4.95u
let settle_fall_ns = (fall_last - 1.0005u) * 1e9
let settle_rise_ns = (rise_last - 3.0005u) * 1e9
let settle_ns = settle_fall_ns
if settle_rise_ns > settle_fall_ns
  let settle_ns = settle_rise_ns
end

* slew between 20% and 80% of each edge, and overshoot past the final value
meas tran fall_20 when vo=0.7 fall=1 from=1u
meas tran fall_80 when vo=0.4 fall=1 from=1u
meas tran rise_20 when vo=0.4 rise=1 from=3u
meas tran rise_80 when vo=0.7 rise=1 from=3u
let slew_fall_v_us = 0.3 / (fall_80 - fall_20) / 1e6
let slew_rise_v_us = 0.3 / (rise_80 - rise_20) / 1e6
meas tran fall_low min vo from=1u to=2.95u
meas tran rise_high max vo from=3u to=4.95u
let overshoot_fall_mv = (fall_final - fall_low) * 1000
let overshoot_rise_mv = (rise_high - rise_final) * 1000
if moving < 0.5
  echo "settle_fall_ns = $&settle_fall_ns"
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "settle_ns = $&settle_ns"
  echo "slew_fall_v_us = $&slew_fall_v_us"
  echo "slew_rise_v_us = $&slew_rise_v_us"
  echo "overshoot_fall_mv = $&overshoot_fall_mv"
  echo "overshoot_rise_mv = $&overshoot_rise_mv"
end
.endc
.end
