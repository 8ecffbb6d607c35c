* bias_startup: Pictrio bias points after 1 us, 10 us and 100 us supply ramps, LO idle
* ---------------------------------------------------------------------------
* bias_startup.sp   Bias settling after supply ramps
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35 ramp_1ms=0

* Supply: the ramp starts from 0 V, or from the full supply for the
* operating point that gives every final value.
.param ramped=1 tramp=10u
vdd  vdd 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
ren  vdd en 1k

* run mode, read back by the control section
vmode mode 0 {ramp_1ms}
rmode mode 0 1k

* RF and LO sources idle
vrfp srcp 0 0
vrfn srcn 0 0
rrfp srcp rfp 50
rrfn srcn rfn 50
vlop lsp 0 0
vlon lsn 0 0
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

* ---------------------------------------------------------------------------
* Final values
* ---------------------------------------------------------------------------
alterparam ramped=0
reset
op
set opplot = $curplot
let long = v(mode) gt 0.5
let supply = v(vdd)
let final = vector(25)
let i = 0
foreach node xdut.vbn xdut.vbp xdut.secm xdut.vgn xdut.vgp xdut.vbf xdut.vbg xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4 xdut.xif.gfp xdut.xif.gfn xdut.xcore.grp xdut.xcore.grn xdut.xcore.gla xdut.xcore.glb
  let final[i] = v($node)
  let i = i + 1
end
let i = 21
foreach node xdut.xlo.in_a xdut.xlo.in_b xdut.loa xdut.lob
  let final[i] = v($node)
  let i = i + 1
end

* ---------------------------------------------------------------------------
* Ramps
* ---------------------------------------------------------------------------
* The slope detector holds SETTLE for 60 us to 140 us after a ramp ends, so
* each run lasts 200 us past the ramp and its error window, from 2 us after
* the ramp to the end, takes in the SETTLE edge. A SETTLE that has not
* fallen 30 us before the end counts as a 100 % error.
let errors = vector(4)
let loerrors = vector(4)
let falls = vector(4)
let sim_time = 0
let k = 0
foreach ramp 1u 10u 100u 1m
  if k lt 3 or long
    alterparam ramped=1
    alterparam tramp=$ramp
    reset
    let rampend = $ramp
    let runend = rampend + 200u
    let sim_time = sim_time + runend
    if k lt 3
      tran 2n $&runend 0 20n
    else
      tran 10n $&runend 0 100n
    end
    let rampend = {$opplot}.rampend
    let runend = {$opplot}.runend
    let from = rampend + 2u
    let tail = runend - 30u
    let half = {$opplot}.supply/2

    let error = 0
    let loerror = 0
    let i = 0
    foreach node xdut.vbn xdut.vbp xdut.secm xdut.vgn xdut.vgp xdut.vbf xdut.vbg xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4 xdut.xif.gfp xdut.xif.gfn xdut.xcore.grp xdut.xcore.grn xdut.xcore.gla xdut.xcore.glb
      let target = {$opplot}.final[i]
      let deviation = abs(v($node) - target)/abs(target)
      meas tran worst max deviation from=$&from to=$&runend
      let error = (worst gt error)*worst + (worst le error)*error
      let i = i + 1
    end
    foreach node xdut.xlo.in_a xdut.xlo.in_b xdut.loa xdut.lob
      let target = {$opplot}.final[i]
      let deviation = abs(v($node) - target)/abs(target)
      meas tran worst max deviation from=$&from to=$&runend
      let loerror = (worst gt loerror)*worst + (worst le loerror)*loerror
      let i = i + 1
    end

    * SETTLE edge after the ramp
    meas tran settle_peak max v(xdut.settle) from=0 to=$&from
    meas tran settle_late max v(xdut.settle) from=$&tail to=$&runend
    let missing = (settle_peak lt half) or (settle_late gt half/10)
    let fall = 0
    if missing
      let error = 1
      let loerror = 1
    else
      meas tran settle_fall when v(xdut.settle)=$&half fall=last
      let fall = settle_fall - rampend
    end

    set tranplot = $curplot
    setplot $opplot
    let errors[k] = {$tranplot}.error
    let loerrors[k] = {$tranplot}.loerror
    let falls[k] = {$tranplot}.fall
  end
  let k = k + 1
end

setplot $opplot
let error_pct = errors[1]*100
let lo_error_pct = loerrors[1]*100
let error_1us_pct = errors[0]*100
let error_100us_pct = errors[2]*100
let settle_1us_us = falls[0]*1e6
let settle_10us_us = falls[1]*1e6
let settle_100us_us = falls[2]*1e6
let sim_time_ns = sim_time*1e9
print error_pct lo_error_pct error_1us_pct error_100us_pct
print settle_1us_us settle_10us_us settle_100us_us
if long
  let error_1ms_pct = errors[3]*100
  let lo_error_1ms_pct = loerrors[3]*100
  let settle_1ms_us = falls[3]*1e6
  print error_1ms_pct lo_error_1ms_pct settle_1ms_us
end
print sim_time_ns
.endc

.end
