* opamp_miller input offset, unity follower, one mismatch sample a run
xdut inp out out vdd vss opamp_miller
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 {vcm}

.control
op
let vos_mv = 1e6
let vos_mv = (v(out) - v(inp)) * 1000

* Stop at 100 mV or more, because the loop is then open. Such an offset is the same in
* every sample, so the sigma row would not see it.
if abs(vos_mv) >= 100
  echo "Error: the output is not within 100 mV of the input, so the follower loop is open or the operating point failed"
else
  echo "vos_mv = $&vos_mv"
end
.endc
.end
