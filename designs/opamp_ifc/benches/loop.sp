* opamp_ifc unity follower's own loop, broken between out and inn
xdut inp inn out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 dc {vcm}
cl out 0 {cload}

* Tian's two-injection probe: a voltage from out to inn, then a current into inn,
* so that the loop keeps the load of inn on out and of out on inn
vprobe out inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
* voltage injection
ac dec 40 1 10g
let vl = v(out)
let vr = v(inn)

* current injection
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 10g
let ip = i(vprobe)

* loop gain from both injections: Tian's (tv ti - 1) / (tv + ti + 2) with
* ti = ip / (-ip - 1) written without the division, which is 0 / 0 for a gate
let tv = -ac1.vl / ac1.vr
let loop_gain = -(tv * ip + ip + 1) / (tv * ip + tv + ip + 2)
let gain = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac gain_low find gain at=1
meas ac phase_low find phase at=1
meas ac gain_high find gain at=10g
meas ac ugf when gain=0 fall=last
meas ac phase_ugf find phase at=ugf
let loop_db = gain_low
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
echo "loop_db = $&loop_db"
echo "ugf_mhz = $&ugf_mhz"
echo "crossings = $&crossings"

* print the margins only for a negative feedback loop whose gain ends below 0 dB
if abs(phase_low) > 90
  echo "Error: the follower's loop is positive feedback at 1 Hz, so it has no phase margin"
end
if gain_high >= 0
  echo "Error: the loop gain is still above 0 dB at 10 GHz, so its last crossing lies outside the sweep"
end
if abs(phase_low) <= 90 & gain_high < 0 & crossings > 0
  echo "pm_deg = $&pm_deg"
  echo "pm_min_deg = $&pm_min_deg"
end
.endc
.end
