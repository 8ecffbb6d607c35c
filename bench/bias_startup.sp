* bias_startup: Pictrio bias points after a 10 us supply ramp, LO idle
* ---------------------------------------------------------------------------
* bias_startup.sp   Bias settling after a 10 us supply ramp
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35

* Supply: the ramp starts from 0 V, or from the full supply for the
* operating point that gives every final value.
.param ramped=1
vdd  vdd 0 pwl(0 {vdd*(1-ramped)} 10u {vdd})
ren  vdd en 1k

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

* final values
alterparam ramped=0
reset
op
set opplot = $curplot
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

* ramp from 0 V, then 2 us to 4 us after its end
alterparam ramped=1
reset
tran 2n 14u 0 10n
let error = 0
let loerror = 0
let i = 0
foreach node xdut.vbn xdut.vbp xdut.secm xdut.vgn xdut.vgp xdut.vbf xdut.vbg xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4 xdut.xif.gfp xdut.xif.gfn xdut.xcore.grp xdut.xcore.grn xdut.xcore.gla xdut.xcore.glb
  let target = {$opplot}.final[i]
  let deviation = abs(v($node) - target)/abs(target)
  meas tran worst max deviation from=12u to=14u
  let error = (worst gt error)*worst + (worst le error)*error
  let i = i + 1
end
foreach node xdut.xlo.in_a xdut.xlo.in_b xdut.loa xdut.lob
  let target = {$opplot}.final[i]
  let deviation = abs(v($node) - target)/abs(target)
  meas tran worst max deviation from=12u to=14u
  let loerror = (worst gt loerror)*worst + (worst le loerror)*loerror
  let i = i + 1
end
let error_pct = error*100
let lo_error_pct = loerror*100
print error_pct lo_error_pct
.endc

.end
