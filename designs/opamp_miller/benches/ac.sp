* opamp_miller open-loop gain with the output held at 0.9 V
.include designs/opamp_miller/benches/open_loop.sp
vinp inp 0 dc {vcm} ac 1

.control
* DC level of the output
op
let out_v = v(out)
echo "out_v = $&out_v"

ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_low find gain at=1
meas ac phase_low find phase at=1
meas ac gain_high find gain at=10g
meas ac ugf when gain=0 fall=last
meas ac phase_ugf find phase at=ugf
let gain_db = gain_low
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf

* find the margin at every 0 dB crossing, interpolated as meas does
let above = gain ge 0
let last = length(gain) - 1
let crossed = above[0,last-1] ne above[1,last]
let crossings = mean(crossed) * last
let lower = gain[0,last-1]
let step = (gain[1,last] - lower) * crossed + 1 - crossed
let margin = 180 + phase[0,last-1] - (phase[1,last] - phase[0,last-1]) * lower / step

* give steps without a crossing 1e6 deg, so that vecmin passes over them
let pm_min_deg = vecmin(margin * crossed + 1e6 * (1 - crossed))

* take the gain margin at the first -180 degree crossing above the last unity-gain crossing
let flipped = phase le -180
let turned = (flipped[0,last-1] ne flipped[1,last]) * (real(frequency[0,last-1]) ge ugf)
let flips = mean(turned) * last
let turn = (phase[1,last] - phase[0,last-1]) * turned + 1 - turned
let at_flip = lower + (gain[1,last] - lower) * (-180 - phase[0,last-1]) / turn
let first_flip = vecmin(real(frequency[0,last-1]) * turned + 1e30 * (1 - turned))
let chosen = turned * (real(frequency[0,last-1]) eq first_flip)
let gm_db = -vecmax(at_flip * chosen - 1e6 * (1 - chosen))

let judged = 0
let forward = v(out)
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "crossings = $&crossings"

* print the margins only for a follower whose gain ends below 0 dB
if abs(phase_low) > 90
  echo "Error: the gain from inp is inverting at 1 Hz, so the follower has no phase margin"
end
if gain_high >= 0
  echo "Error: the gain is still above 0 dB at 10 GHz, so its last crossing lies outside the sweep"
end
if abs(phase_low) <= 90 & gain_high < 0 & crossings > 0
  let judged = 1
  echo "pm_deg = $&pm_deg"
  echo "pm_min_deg = $&pm_min_deg"
  echo "flips = $&flips"
  if flips > 0
    echo "gm_db = $&gm_db"
  end
end

* drive the inverting input alone, then close a unity follower through it
alter vinp ac = 0
alter vfbac ac = 1
ac dec 40 1 10g
let inverting = -v(out) / v(inn)
let closed = db(ac1.forward / (1 + inverting))
let peak_db = vecmax(closed)

* gain margin of the follower's own loop, through the inverting input
let loop_gain = db(inverting)
let loop_phase = 180 / pi * cph(inverting)
let count = length(loop_gain) - 1
let loop_low = loop_gain[0,count-1]
let loop_above = loop_gain ge 0
let loop_crossed = loop_above[0,count-1] ne loop_above[1,count]
let loop_ugf = vecmax(real(frequency[0,count-1]) * loop_crossed)
let loop_flipped = loop_phase le -180
let loop_turned = (loop_flipped[0,count-1] ne loop_flipped[1,count]) * (real(frequency[0,count-1]) ge loop_ugf)
let loop_turn = (loop_phase[1,count] - loop_phase[0,count-1]) * loop_turned + 1 - loop_turned
let loop_at = loop_low + (loop_gain[1,count] - loop_low) * (-180 - loop_phase[0,count-1]) / loop_turn
let loop_first = vecmin(real(frequency[0,count-1]) * loop_turned + 1e30 * (1 - loop_turned))
let loop_chosen = loop_turned * (real(frequency[0,count-1]) eq loop_first)
let gm_loop_db = -vecmax(loop_at * loop_chosen - 1e6 * (1 - loop_chosen))
if ac1.judged > 0
  echo "peak_db = $&peak_db"
  if mean(loop_turned) > 0
    echo "gm_loop_db = $&gm_loop_db"
  end
end
.endc
.end
