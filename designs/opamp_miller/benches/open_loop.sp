* opamp_miller with its loop closed at DC only
xdut inp inn out vdd vss opamp_miller
vvdd vdd 0 {vdd}
vvss vss 0 0
cl out 0 {cload}

* close the loop at DC only, through a level shift
vshift out fb {0.9 - vcm}
lfb fb inn 1e9
cfb inn fbac 1
vfbac fbac 0 dc 0 ac 0
