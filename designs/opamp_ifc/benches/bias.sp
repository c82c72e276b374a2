* opamp_ifc reference current at the two input levels of the specification
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 0.4

* v(nr) is the reference current times rref, so its relative change is the current's
.control
op
let nr_low = v(xdut.nr)
set nr_low_value = "$&nr_low"

alter vinp dc = 0.7
op
let nr_high = v(xdut.nr)

let nr_low_mv = $nr_low_value * 1000
let nr_high_mv = nr_high * 1000
echo "nr_low_mv = $&nr_low_mv"
echo "nr_high_mv = $&nr_high_mv"

* refuse a reference that is off
if nr_low_mv > 0
  let ref_shift_pct = abs(nr_high_mv / nr_low_mv - 1) * 100
  echo "ref_shift_pct = $&ref_shift_pct"
else
  echo "Error: the reference is off with the input at 0.4 V"
end
.endc
.end
