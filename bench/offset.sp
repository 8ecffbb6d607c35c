* offset: Pictrio untrimmed IF differential offset with the LO running
* ---------------------------------------------------------------------------
* offset.sp   IF differential DC offset, one mismatch sample a run
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35
.param ic1=1.0 ic2=1.0 ic3=1.0 ic4=1.0 ic5=0.8 ic6=0.8
.param icsecm=1.0 icvbp=0.4 icleft=0.8 icright=0.8 icsink=0.5 ictail=0.25

* supply and enable
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 {vdd} 1 {vdd})
ren  ens en 1k

* RF source idle
vrfp srcp 0 0
vrfn srcn 0 0
rrfp srcp rfp 50
rrfn srcn rfn 50

* LO, 0 dBm available from 100 ohm differential
vlop lsp 0 dc 0 sin(0 0.4472 1.45g)
vlon lsn 0 dc 0 sin(0 -0.4472 1.45g)
rlop lsp lop 50
rlon lsn lon 50

* device under test and IF load
xdut vdd 0 en rfp rfn lop lon ifp ifn pictrio
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

.ic v(xdut.c1)={ic1} v(xdut.c2)={ic2} v(xdut.c3)={ic3} v(xdut.c4)={ic4}
+   v(xdut.outp)={ic5} v(xdut.outn)={ic6}
+   v(xdut.secm)={icsecm} v(xdut.vbp)={icvbp}
+   v(xdut.xbias.amp_left)={icleft} v(xdut.xbias.amp_right)={icright}
+   v(xdut.xbias.amp_sink)={icsink} v(xdut.xbias.amp_tail)={ictail}

.control
set num_threads=1

* First pass, RF idle: section-node and load-loop means, long enough
* for the loop to pull VBP from its LO-idle value. The IF would not average out
* over this window and would charge the couplings of opposite sections
* apart, so the RF waits for the last pass.
tran 20p 600n 0 20p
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
alterparam icsecm=$&meansecm
alterparam icvbp=$&meanvbp
alterparam icleft=$&meanleft
alterparam icright=$&meanright
alterparam icsink=$&meansink
alterparam ictail=$&meantail
alterparam ic1=$&mean1
alterparam ic2=$&mean2
alterparam ic3=$&mean3
alterparam ic4=$&mean4
reset

* Second pass, RF idle: OUTP and OUTN means once the pair gates start at
* their steady charge. OUTP and OUTN relax in nanoseconds from their .ic.
tran 20p 100n 0 20p
meas tran mean5 avg v(xdut.outp) from=50n to=100n
meas tran mean6 avg v(xdut.outn) from=50n to=100n
alterparam ic5=$&mean5
alterparam ic6=$&mean6
reset

* third pass, averaged over 58 whole LO periods
tran 20p 100n 0 20p
let ifd = v(ifp) - v(ifn)
meas tran offset avg ifd from=60n to=100n
let offset_mv = offset*1000
print offset_mv
.endc

.end
