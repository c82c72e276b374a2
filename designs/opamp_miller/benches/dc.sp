* opamp_miller supply current, unity follower
xdut inp out out vdd vss opamp_miller
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vcm}

.control
op
let idd = 0
let idd = -i(vvdd) * 1e6

* Stop under 1 nA, because the supply pin is then open, and a zero would meet the maximum.
if idd < 1m
  echo "Error: the cell draws under 1 nA from vdd, so its supply is open or the operating point failed"
else
  echo "idd_ua = $&idd"
end
.endc
.end
