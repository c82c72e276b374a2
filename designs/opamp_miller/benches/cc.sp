* opamp_miller compensation capacitance between out and z
xdut inp inn out vdd vss opamp_miller

* hold every net at AC ground but out
vout out 0 dc 0 ac 1
vz xdut.z 0 0
vinp inp 0 0
vinn inn 0 0
vvdd vdd 0 {vdd}
vvss vss 0 0
vtail xdut.tail 0 0
vd1 xdut.d1 0 0
vn1 xdut.n1 0 0
vbp xdut.vbp 0 0
vna xdut.na 0 0
vnb xdut.nb 0 0
vnr xdut.nr 0 0
vta xdut.ta 0 0
vnm xdut.nm 0 0
vst xdut.st 0 0

.control
ac lin 1 1meg 1meg
let cc_pf = 0
let cc_pf = abs(imag(i(vz))) / (2 * pi * 1e6) * 1e12

* Stop under 1 fF, because z is then absent or has no capacitor to out, and a zero
* would meet the maximum.
if cc_pf < 1m
  echo "Error: under 1 fF from out to z, so z is absent or not coupled to out"
else
  echo "cc_pf = $&cc_pf"
end
.endc
.end
