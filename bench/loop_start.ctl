* ---------------------------------------------------------------------------
* loop_start.ctl   First pass: section-node and load-loop means
* ---------------------------------------------------------------------------

* RF idle, LO running. The pass runs long enough for the loop to pull VBP
* from its LO-idle value. The IF would not average out over this window and
* would charge the couplings of opposite sections apart, so the RF waits for
* the last pass.
tran 20p 600n 0 20p
let simt = time[length(time)-1]
set simplot = $curplot
meas tran mean1 avg v(xdut.c1) from=500n to=600n
meas tran mean2 avg v(xdut.c2) from=500n to=600n
meas tran mean3 avg v(xdut.c3) from=500n to=600n
meas tran mean4 avg v(xdut.c4) from=500n to=600n
meas tran meansecm avg v(xdut.secm) from=500n to=600n
meas tran meanvbp avg v(xdut.vbp) from=500n to=600n
meas tran meanleft avg v(xdut.xbias.amp_left) from=500n to=600n
meas tran meanright avg v(xdut.xbias.amp_right) from=500n to=600n
meas tran meansink avg v(xdut.xbias.amp_sink) from=500n to=600n
meas tran meantail avg v(xdut.xbias.amp_tail) from=500n to=600n
alterparam ic1=$&mean1
alterparam ic2=$&mean2
alterparam ic3=$&mean3
alterparam ic4=$&mean4
alterparam icsecm=$&meansecm
alterparam icvbp=$&meanvbp
alterparam icleft=$&meanleft
alterparam icright=$&meanright
alterparam icsink=$&meansink
alterparam ictail=$&meantail
reset
