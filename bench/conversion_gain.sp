* conversion_gain: Pictrio conversion gain, power and section-node margin
* ---------------------------------------------------------------------------
* conversion_gain.sp   Conversion gain, power, node margin, LO ripple
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35
.param ic5=0.8 ic6=0.8
.param arf=0

* supply and enable
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 {vdd} 1 {vdd})
ren  ens en 1k

* RF, -30 dBm available from 100 ohm differential (arf 14.142 mV) in the
* third pass
vrfp srcp 0 dc 0 sin(0 {arf} 1.452g)
vrfn srcn 0 dc 0 sin(0 {-arf} 1.452g)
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

* Second pass starts the section nodes and OUTP, OUTN at their running
* mean, so every coupling capacitor begins at its steady charge.
.include bench/loop_start.sp
.ic v(xdut.outp)={ic5} v(xdut.outn)={ic6}

.control
set num_threads=1

.include bench/loop_start.ctl

* Second pass, RF idle: OUTP and OUTN means once the pair gates start at
* their steady charge. OUTP and OUTN relax in nanoseconds from their .ic.
tran 20p 100n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
meas tran mean5 avg v(xdut.outp) from=50n to=100n
meas tran mean6 avg v(xdut.outn) from=50n to=100n
alterparam ic5=$&mean5
alterparam ic6=$&mean6
alterparam arf=14.142m
reset

* third pass, window 200 ns to 700 ns
tran 20p 700n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
let sim_time_ns = simt*1e9
print sim_time_ns
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(srcp) v(srcn) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.xgm.gn1) v(xdut.xgm.gn2) v(xdut.xgm.gn3) v(xdut.xgm.gn4) v(xdut.xgm.gp1) v(xdut.xgm.gp2) v(xdut.xgm.gp3) v(xdut.xgm.gp4) i(vdd)
.endc

.end
