* two_tone: Pictrio two-tone intermodulation on transistors
* ---------------------------------------------------------------------------
* two_tone.sp   Two-tone third-order products on transistors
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

* RF, two tones of arf each at 1452 and 1453 MHz in the measured passes,
* so the IF tones (2 and 3 MHz) and their third-order products (1 and
* 4 MHz) are whole cycles of the 1 us window
vrfp1 srcp midp dc 0 sin(0 {arf} 1.452g)
vrfp2 midp 0    dc 0 sin(0 {arf} 1.453g)
vrfn1 srcn midn dc 0 sin(0 {-arf} 1.452g)
vrfn2 midn 0    dc 0 sin(0 {-arf} 1.453g)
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
* mean and the coupled gates at their searched steady state, so every
* coupling capacitor begins at its steady charge.
.include bench/loop_start.sp
.include bench/steady_state_holds.sp
.ic v(xdut.outp)={ic5} v(xdut.outn)={ic6}

.control
set num_threads=1
set search_count = 10

.include bench/search_devices.ctl
.include bench/steady_state_bias.ctl
.include bench/loop_start.ctl
.include bench/steady_state.ctl

* Second pass, RF idle: pair gate starts that keep their searched means
tran 20p 100n 0 20p
let simt = time[length(time)-1] + $steady_sim_time_ns*1e-9
set simplot = $curplot
.include bench/gate_start.ctl
reset

* Third pass, RF idle: OUTP and OUTN means once the gates start at their
* steady charge. OUTP and OUTN relax in nanoseconds from their .ic.
tran 20p 100n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
meas tran mean5 avg v(xdut.outp) from=50n to=100n
meas tran mean6 avg v(xdut.outn) from=50n to=100n
alterparam ic5=$&mean5
alterparam ic6=$&mean6
reset

* Measured passes, window 200 ns to 1200 ns, with the RF idle and at
* -40, -35 and -30 dBm a tone. The products sit near 0.2 mV at -40 dBm,
* so the tolerance is tightened to keep the solver's own error well below
* them. The IF drifts by millivolts over the window, and the idle pass
* lets the measurement take that drift off the low bins. Below -40 dBm the
* drift left in those bins (up to 50 uV) comes within 10 dB of the products.
option reltol=1e-5 vntol=1e-9 abstol=1e-14
set wr_singlescale
set wr_vecnames
tran 20p 1200n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
wrdata two_tone_idle.txt v(ifp) v(ifn)
alterparam arf=4.4721m
reset
tran 20p 1200n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
wrdata two_tone_0.txt v(ifp) v(ifn)
alterparam arf=7.9527m
reset
tran 20p 1200n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
wrdata two_tone_1.txt v(ifp) v(ifn)
alterparam arf=14.142m
reset
tran 20p 1200n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
let sim_time_ns = simt*1e9
print sim_time_ns
wrdata two_tone_2.txt v(ifp) v(ifn)
.endc

.end
