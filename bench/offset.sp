* offset: Pictrio untrimmed IF differential offset with the LO running
* ---------------------------------------------------------------------------
* offset.sp   IF differential DC offset, one mismatch sample a run
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35
.param ic5=0.8 ic6=0.8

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
reset

* third pass, averaged over 58 whole LO periods
tran 20p 100n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
let sim_time_ns = simt*1e9
let ifd = v(ifp) - v(ifn)
meas tran offset avg ifd from=60n to=100n
let offset_mv = offset*1000
print offset_mv sim_time_ns
.endc

.end
