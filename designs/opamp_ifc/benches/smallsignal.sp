* opamp_ifc small-signal admittances of the model nodes, output held at 0.9 V
xdut inp inn out vdd vss opamp_ifc
vvdd vdd 0 {vdd}
vvss vss 0 0
vinp inp 0 dc {vcm} ac 0
cl out 0 {cload}

* close the loop at DC only, through a level shift
vshift out fb {0.9 - vcm}
lfb fb inn 1e9
cfb inn 0 1

* drive or ground each model node through a large capacitor, so that
* g_DRIVE_SENSE (uS) and c_DRIVE_SENSE (fF) are the current into SENSE per volt at DRIVE
cn1 xdut.n1 sn1 1
vn1 sn1 0 dc 0 ac 0
cinj xdut.inj sinj 1
vinj sinj 0 dc 0 ac 0
cd1 xdut.d1 sd1 1
vd1 sd1 0 dc 0 ac 0
cout out sout 1
vout sout 0 dc 0 ac 0
ctail xdut.tail stail 1
vtail stail 0 dc 0 ac 0
cvbp xdut.vbp 0 1

.control
* drive n1
alter vn1 ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_n1_$sense = $&g"
  echo "c_n1_$sense = $&c"
end
alter vn1 ac = 0

* drive inj
alter vinj ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_inj_$sense = $&g"
  echo "c_inj_$sense = $&c"
end
alter vinj ac = 0

* drive d1
alter vd1 ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_d1_$sense = $&g"
  echo "c_d1_$sense = $&c"
end
alter vd1 ac = 0

* drive out
alter vout ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_out_$sense = $&g"
  echo "c_out_$sense = $&c"
end
alter vout ac = 0

* drive tail
alter vtail ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_tail_$sense = $&g"
  echo "c_tail_$sense = $&c"
end
alter vtail ac = 0

* drive inp
alter vinp ac = 1
ac dec 1 1e3 1e6
foreach sense n1 inj d1 out tail
  let y = -i(v$sense)
  let g = real(y[0]) * 1e6
  let c = imag(y[3]) / (2 * pi * 1e6) * 1e15
  echo "g_inp_$sense = $&g"
  echo "c_inp_$sense = $&c"
end
let c = -imag(i(vinp)[3]) / (2 * pi * 1e6) * 1e15
echo "c_input_ff = $&c"
alter vinp ac = 0
.endc
.end
