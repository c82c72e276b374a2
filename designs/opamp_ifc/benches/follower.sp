* opamp_ifc unity follower, closed-loop AC response
xdut inp out out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 dc {vcm} ac 1
cl out 0 {cload}

.control
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
let last = length(gain) - 1
let peak_db = vecmax(gain)

* At a -180 degree crossing the loop gain is -a, so the follower gives a/(1 - a)
let flipped = phase le -180
let turned = flipped[0,last-1] ne flipped[1,last]
let flips = mean(turned) * last
let turn = (phase[1,last] - phase[0,last-1]) * turned + 1 - turned
let at_flip = gain[0,last-1] + (gain[1,last] - gain[0,last-1]) * (-180 - phase[0,last-1]) / turn
let closed_flip = vecmax(at_flip * turned - 1e6 * (1 - turned))
let magnitude = 10^(closed_flip / 20)
let gm_db = -20 * log10(magnitude / (1 + magnitude))
echo "peak_db = $&peak_db"
echo "flips = $&flips"
if flips > 0
  echo "gm_db = $&gm_db"
end
.endc
.end
