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
* measured pass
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
alterparam arf=14.142m
reset

* measured pass, window 200 ns to 700 ns
tran 20p 700n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
let sim_time_ns = simt*1e9
print sim_time_ns
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(srcp) v(srcn) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.xgm.gn1) v(xdut.xgm.gn2) v(xdut.xgm.gn3) v(xdut.xgm.gn4) v(xdut.xgm.gp1) v(xdut.xgm.gp2) v(xdut.xgm.gp3) v(xdut.xgm.gp4) i(vdd)

* gate means over the window against the searched state
let gate_error = 0
meas tran window_gn1 avg v(xdut.xgm.gn1) from=200n to=700n
let miss = abs(window_gn1 - $target_gn1)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gn2 avg v(xdut.xgm.gn2) from=200n to=700n
let miss = abs(window_gn2 - $target_gn2)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gn3 avg v(xdut.xgm.gn3) from=200n to=700n
let miss = abs(window_gn3 - $target_gn3)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gn4 avg v(xdut.xgm.gn4) from=200n to=700n
let miss = abs(window_gn4 - $target_gn4)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gp1 avg v(xdut.xgm.gp1) from=200n to=700n
let miss = abs(window_gp1 - $target_gp1)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gp2 avg v(xdut.xgm.gp2) from=200n to=700n
let miss = abs(window_gp2 - $target_gp2)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gp3 avg v(xdut.xgm.gp3) from=200n to=700n
let miss = abs(window_gp3 - $target_gp3)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gp4 avg v(xdut.xgm.gp4) from=200n to=700n
let miss = abs(window_gp4 - $target_gp4)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gfp avg v(xdut.xif.gfp) from=200n to=700n
let miss = abs(window_gfp - $target_gfp)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
meas tran window_gfn avg v(xdut.xif.gfn) from=200n to=700n
let miss = abs(window_gfn - $target_gfn)
let gate_error = (miss gt gate_error)*miss + (miss le gate_error)*gate_error
let gate_error_mv = 1000*gate_error
echo "gate_shift_mv = $steady_gate_shift_mv"
echo "gate_error_mv = $&gate_error_mv"
echo "search_time_ns = $steady_sim_time_ns"
.endc

.end
