* opamp_ifc open-loop gain with the output held at 0.9 V
.include designs/opamp_ifc/benches/open_loop.sp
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
  echo "pm_deg = $&pm_deg"
  echo "pm_min_deg = $&pm_min_deg"
end
.endc
.end
