* opamp_ifc open-loop gain with the output held at 0.9 V
xdut inp inn out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 dc {vcm} ac 1
cl out 0 {cload}

* close the loop at DC only, through a level shift
vshift out fb {0.9 - vcm}
lfb fb inn 1e9
cfb inn 0 1

.control
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_low find gain at=1
meas ac phase_low find phase at=1
meas ac ugf when gain=0 fall=last
meas ac phase_ugf find phase at=ugf
let gain_db = gain_low
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
if abs(phase_low) > 90
  echo "Error: the gain from inp is inverting at 1 Hz, so the follower has no phase margin"
else
  echo "pm_deg = $&pm_deg"
end
.endc
.end
