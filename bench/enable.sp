* enable: Pictrio current with EN low, and readiness after EN rises
* ---------------------------------------------------------------------------
* enable.sp   EN-low supply current and ready time after EN
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35

* EN rises at 0.5 us in 5 ns when enabled, or is high from the start for
* the operating point; the LO runs when alo is set
.param enabled=0 held=0 alo=0

* rising=0 runs only the EN-low part, which is cheap enough for every
* corner; the EN-rising run carries the LO and runs where a row asks for it
.param rising=1
vmode mode 0 {rising}
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 {vdd*held} 0.5u {vdd*held} 0.505u {vdd*(enabled+held)})
ren  ens en 1k

* RF source idle
vrfp srcp 0 0
vrfn srcn 0 0
rrfp srcp rfp 50
rrfn srcn rfn 50

* LO, 0 dBm available from 100 ohm differential
vlop lsp 0 dc 0 sin(0 {alo} 1.45g)
vlon lsn 0 dc 0 sin(0 {-alo} 1.45g)
rlop lsp lop 50
rlon lsn lon 50

* device under test and IF load
xdut vdd 0 en rfp rfn lop lon ifp ifn pictrio
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

.control
set num_threads=1

* EN low, LO idle: supply current from a transient
if @vmode[dc] lt 0.5
  tran 1n 2u 0 10n
  meas tran idle avg i(vdd) from=1u to=2u
  let off_current_ua = -idle*1e6
  let sim_time_ns = 2u*1e9
  print off_current_ua sim_time_ns
  quit
end

* final values with EN high
alterparam held=1
reset
op
set opplot = $curplot
let vdd_level = v(vdd)
let final = vector(19)
let i = 0
foreach node xdut.vbn xdut.vbp xdut.secm xdut.vgn xdut.vgp xdut.vbf xdut.vbg xdut.xif.gfp xdut.xif.gfn xdut.xcore.grp xdut.xcore.grn xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4
  let final[i] = v($node)
  let i = i + 1
end

* EN rising with the LO running
alterparam held=0
alterparam enabled=1
alterparam alo=0.4472
reset
tran 20p 5u 0 20p

* The LO moves VBP by about 0.2 V from its LO-idle operating point, so its
* final value is its mean over the last 72 LO periods of the run. SECM keeps
* the operating point as its final value.
meas tran vbp_end avg v(xdut.vbp) from=4.95034u to=5u

* SETTLE must have fallen at least 1 us before the end of the run, so that
* the checkpoints below see the gates after their switches open.
let half = {$opplot}.vdd_level/2
meas tran settle_late max v(xdut.settle) from=4u to=5u
let settle_us = 4.5
if settle_late lt half/10
  meas tran settle_fall when v(xdut.settle)=$&half fall=last
  let settle_us = (settle_fall - 0.5u)*1e6
end

* Every node carries some LO ripple, so each one's mean over ten LO
* periods is checked against its final value every 0.1 us; ready is the
* end of the last checkpoint window that misses by more than 2 %.
let ready = 0.5u
let check = 0.5u
while check lt 4.9u
  let i = 0
  foreach node xdut.vbn xdut.vbp xdut.secm xdut.vgn xdut.vgp xdut.vbf xdut.vbg xdut.xif.gfp xdut.xif.gfn xdut.xcore.grp xdut.xcore.grn xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4
    let target = {$opplot}.final[i]
    if i eq 1
      let target = vbp_end
    end
    let ending = check + 10/1.45g
    meas tran level avg v($node) from=$&check to=$&ending
    let late = abs(level - target)/abs(target) gt 0.02
    let ready = (late*ending gt ready)*ending + (late*ending le ready)*ready
    let i = i + 1
  end
  let check = check + 0.1u
end
let late_settle = settle_late gt half/10
let ready = late_settle*5u + (1 - late_settle)*ready
let ready_us = (ready - 0.5u)*1e6
let sim_time_ns = 5u*1e9
print ready_us
print settle_us sim_time_ns
.endc

.end
