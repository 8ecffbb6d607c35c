* ---------------------------------------------------------------------------
* loop_start.sp   Starting charge of the section nodes and load loop
* ---------------------------------------------------------------------------

* defaults for a run by hand; the first pass sets them
.param ic1=1.0 ic2=1.0 ic3=1.0 ic4=1.0
.param icsecm=1.0 icvbp=0.4 icleft=0.8 icright=0.8 icsink=0.5 ictail=0.25

.ic v(xdut.c1)={ic1} v(xdut.c2)={ic2} v(xdut.c3)={ic3} v(xdut.c4)={ic4}
+   v(xdut.secm)={icsecm} v(xdut.vbp)={icvbp}
+   v(xdut.xbias.amp_left)={icleft} v(xdut.xbias.amp_right)={icright}
+   v(xdut.xbias.amp_sink)={icsink} v(xdut.xbias.amp_tail)={ictail}
