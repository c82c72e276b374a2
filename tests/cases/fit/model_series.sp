* Indirect series model with the tail, mirror and injection nodes, from controlled sources
* A copy of tests/cases/fujis/model_series.sp that also writes v(out) with wrdata
.param gm1=38.4u cgg=357f cgd=168f c_tail=134f r1=2.42meg c1=118f
.param gm_top=111.8u gmb_top=21.6u cgd_top=92.5f g_triode=78u c_inj=1f c_mirror_inj=506f
.param gm_mirror=76.7u c_mirror=1004f gm2=366u r2=320k cl=5.08p cc=848f
.param gm_bottom={(gm_mirror * (gm_top + gmb_top + g_triode) - g_triode * gm_top) / (gm_top + gmb_top)}

* input pair on its tail, the inverting input at ground
vin in 0 dc 0 ac 1
gpair2 tail n1 tail in {gm1}
gpair1 tail d1 tail 0 {gm1}
cgs2 in tail {cgg}
cgs1 0 tail {cgg}
ctail tail 0 {c_tail}

* drain transcapacitances of the pair, without loading any node
egs2 gs2 0 in tail 1
cds2 gs2 sense2 {cgd}
vsense2 sense2 0 0
fds2 0 n1 vsense2 1
egs1 gs1 0 0 tail 1
cds1 gs1 sense1 {cgd}
vsense1 sense1 0 0
fds1 0 d1 vsense1 1

* mirror diode node
rmirror d1 0 {1 / gm_mirror}
cmirror d1 0 {c_mirror}

* split output device, injection node between
gtop n1 inj d1 0 {gm_top}
gsource inj n1 inj 0 {gm_top + gmb_top}
egstop gstop 0 d1 inj 1
cdstop gstop sensetop {cgd_top}
vsensetop sensetop 0 0
fdstop 0 n1 vsensetop 1
gbottom inj 0 d1 0 {gm_bottom}
rtriode inj 0 {1 / g_triode}
cinj inj 0 {c_inj}
ccouple d1 inj {c_mirror_inj}
cc out inj {cc}

* node 1 and second stage
r1 n1 0 {r1}
c1 n1 0 {c1}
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
meas ac f180_hz when phase=-180 fall=1
meas ac gain_180 find gain at=f180_hz
let pm_deg = 180 + phase_ugf
let gm_db = -gain_180
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
.endc
.end
