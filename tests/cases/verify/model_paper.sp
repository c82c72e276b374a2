* Fig. 4 model of Section III from controlled sources
* A copy of tests/cases/fujis/model_paper.sp that also writes v(out) with wrdata
.param gm1=50u gmc=133u gm2=1.5m r1=2meg r2=25k c1=0.3p cc=0.5p cl=5p cinj=0.2p

* input pair and node 1
vin in 0 dc 0 ac 1
gin n1 0 in 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}

* injection node, its current conveyed into node 1
cc out x {cc}
rc x 0 {1/gmc}
cinj x 0 {cinj}
gconvey 0 n1 x 0 {gmc}

* second stage
g2 out 0 n1 0 {gm2}
r2 out 0 {r2}
cl out 0 {cl}

.control
ac dec 200 0.1 100g
wrdata response.data v(out)
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_db find gain at=0.1
let corner = gain_db - 3
meas ac dominant_hz when gain=corner fall=1
meas ac ugf_hz when gain=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
.endc
.end
