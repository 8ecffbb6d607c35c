* load_loop: Pictrio load loop gain from frozen LO states
* ---------------------------------------------------------------------------
* load_loop.sp   Load loop phase margin with the LO running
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

* ---------------------------------------------------------------------------
* State holds
* ---------------------------------------------------------------------------
* Open (10 Pohm) in the transients, 1 mohm for the frozen states. The
* inductors are 1 MH, so that every hold is open down to the lowest
* frequency of the loop gain, and a short for the operating point.
rhia   xdut.xlo.in_a  hnia   1e16 noisy=0
lhia   hnia   hsia   1meg
vhia   hsia   0 0
rhib   xdut.xlo.in_b  hnib   1e16 noisy=0
lhib   hnib   hsib   1meg
vhib   hsib   0 0
rhla   xdut.loa       hnla   1e16 noisy=0
lhla   hnla   hsla   1meg
vhla   hsla   0 0
rhlb   xdut.lob       hnlb   1e16 noisy=0
lhlb   hnlb   hslb   1meg
vhlb   hslb   0 0
rhga   xdut.xcore.gla hnga   1e16 noisy=0
lhga   hnga   hsga   1meg
vhga   hsga   0 0
rhgb   xdut.xcore.glb hngb   1e16 noisy=0
lhgb   hngb   hsgb   1meg
vhgb   hsgb   0 0
rhc1   xdut.c1        hnc1   1e16 noisy=0
lhc1   hnc1   hsc1   1meg
vhc1   hsc1   0 0
rhc2   xdut.c2        hnc2   1e16 noisy=0
lhc2   hnc2   hsc2   1meg
vhc2   hsc2   0 0
rhc3   xdut.c3        hnc3   1e16 noisy=0
lhc3   hnc3   hsc3   1meg
vhc3   hsc3   0 0
rhc4   xdut.c4        hnc4   1e16 noisy=0
lhc4   hnc4   hsc4   1meg
vhc4   hsc4   0 0
rhsm   xdut.secm      hnsm   1e16 noisy=0
lhsm   hnsm   hssm   1meg
vhsm   hssm   0 0
rhbp   xdut.vbp       hnbp   1e16 noisy=0
lhbp   hnbp   hsbp   1meg
vhbp   hsbp   0 0
rhn1   xdut.xgm.gn1   hnn1   1e16 noisy=0
lhn1   hnn1   hsn1   1meg
vhn1   hsn1   0 0
rhn2   xdut.xgm.gn2   hnn2   1e16 noisy=0
lhn2   hnn2   hsn2   1meg
vhn2   hsn2   0 0
rhn3   xdut.xgm.gn3   hnn3   1e16 noisy=0
lhn3   hnn3   hsn3   1meg
vhn3   hsn3   0 0
rhn4   xdut.xgm.gn4   hnn4   1e16 noisy=0
lhn4   hnn4   hsn4   1meg
vhn4   hsn4   0 0
rhp1   xdut.xgm.gp1   hnp1   1e16 noisy=0
lhp1   hnp1   hsp1   1meg
vhp1   hsp1   0 0
rhp2   xdut.xgm.gp2   hnp2   1e16 noisy=0
lhp2   hnp2   hsp2   1meg
vhp2   hsp2   0 0
rhp3   xdut.xgm.gp3   hnp3   1e16 noisy=0
lhp3   hnp3   hsp3   1meg
vhp3   hsp3   0 0
rhp4   xdut.xgm.gp4   hnp4   1e16 noisy=0
lhp4   hnp4   hsp4   1meg
vhp4   hsp4   0 0

* ---------------------------------------------------------------------------
* Loop probes
* ---------------------------------------------------------------------------
* The loop is driven by a current at SECM and then at VBP. With A = VBP/SECM
* from the first and B = SECM/VBP from the second, T = -A*B. The amplifier
* raises VBP with SECM and the loads lower SECM with VBP, so T is positive
* at low frequency.
iprobe_secm  0  xdut.secm  dc 0 ac 0
iprobe_vbp   0  xdut.vbp   dc 0 ac 0

* Second pass starts the section nodes, OUTP, OUTN and the load loop at
* their running mean, so the couplings and VBP begin where they settle.
.ic v(xdut.c1)={ic1} v(xdut.c2)={ic2} v(xdut.c3)={ic3} v(xdut.c4)={ic4}
+   v(xdut.outp)={ic5} v(xdut.outn)={ic6}
+   v(xdut.secm)={icsecm} v(xdut.vbp)={icvbp}
+   v(xdut.xbias.amp_left)={icleft} v(xdut.xbias.amp_right)={icright}
+   v(xdut.xbias.amp_sink)={icsink} v(xdut.xbias.amp_tail)={ictail}

.control
set num_threads=1
let period = 1/1.45g

* ---------------------------------------------------------------------------
* Running state
* ---------------------------------------------------------------------------
* First pass, RF idle: the loop moves VBP from its LO-idle operating point,
* which takes about 0.5 us, so the means are taken over the last 145 LO
* periods of 600 ns.
save xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.secm xdut.vbp xdut.xbias.sref xdut.xbias.amp_left xdut.xbias.amp_right xdut.xbias.amp_sink xdut.xbias.amp_tail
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

* Second pass, RF idle: OUTP and OUTN relax in nanoseconds from their .ic,
* and the frozen states are taken from it.
save xdut.xlo.in_a xdut.xlo.in_b xdut.loa xdut.lob xdut.xcore.gla xdut.xcore.glb
save xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.secm xdut.vbp xdut.xbias.sref
save xdut.xgm.gn1 xdut.xgm.gn2 xdut.xgm.gn3 xdut.xgm.gn4 xdut.xgm.gp1 xdut.xgm.gp2 xdut.xgm.gp3 xdut.xgm.gp4
tran 20p 100n 0 20p
let loop_error = v(xdut.secm) - v(xdut.xbias.sref)
meas tran settled avg loop_error from=31.0345n to=100n
let error_mv = settled*1000
let sim_time_ns = 700
print error_mv sim_time_ns
set stateplot = $curplot

* ---------------------------------------------------------------------------
* Frozen states
* ---------------------------------------------------------------------------
foreach hold rhia rhib rhla rhlb rhga rhgb rhc1 rhc2 rhc3 rhc4 rhsm rhbp rhn1 rhn2 rhn3 rhn4 rhp1 rhp2 rhp3 rhp4
  alter $hold = 1e-3
end
let worst_hold = 0
let k = 0
while k < 16
  setplot $stateplot
  let instant = 60n + k/(16*1.45g)
  set worst = "$&worst_hold"
  set kk = "$&k"

  * sample every swinging node
  meas tran sia find v(xdut.xlo.in_a) at=$&instant
  meas tran sib find v(xdut.xlo.in_b) at=$&instant
  meas tran sla find v(xdut.loa) at=$&instant
  meas tran slb find v(xdut.lob) at=$&instant
  meas tran sga find v(xdut.xcore.gla) at=$&instant
  meas tran sgb find v(xdut.xcore.glb) at=$&instant
  meas tran sc1 find v(xdut.c1) at=$&instant
  meas tran sc2 find v(xdut.c2) at=$&instant
  meas tran sc3 find v(xdut.c3) at=$&instant
  meas tran sc4 find v(xdut.c4) at=$&instant
  meas tran ssm find v(xdut.secm) at=$&instant
  meas tran sbp find v(xdut.vbp) at=$&instant
  meas tran sn1 find v(xdut.xgm.gn1) at=$&instant
  meas tran sn2 find v(xdut.xgm.gn2) at=$&instant
  meas tran sn3 find v(xdut.xgm.gn3) at=$&instant
  meas tran sn4 find v(xdut.xgm.gn4) at=$&instant
  meas tran sp1 find v(xdut.xgm.gp1) at=$&instant
  meas tran sp2 find v(xdut.xgm.gp2) at=$&instant
  meas tran sp3 find v(xdut.xgm.gp3) at=$&instant
  meas tran sp4 find v(xdut.xgm.gp4) at=$&instant
  alter vhia dc = $&sia
  alter vhib dc = $&sib
  alter vhla dc = $&sla
  alter vhlb dc = $&slb
  alter vhga dc = $&sga
  alter vhgb dc = $&sgb
  alter vhc1 dc = $&sc1
  alter vhc2 dc = $&sc2
  alter vhc3 dc = $&sc3
  alter vhc4 dc = $&sc4
  alter vhsm dc = $&ssm
  alter vhbp dc = $&sbp
  alter vhn1 dc = $&sn1
  alter vhn2 dc = $&sn2
  alter vhn3 dc = $&sn3
  alter vhn4 dc = $&sn4
  alter vhp1 dc = $&sp1
  alter vhp2 dc = $&sp2
  alter vhp3 dc = $&sp3
  alter vhp4 dc = $&sp4
  let held = vector(20)
  let held[0] = sia
  let held[1] = sib
  let held[2] = sla
  let held[3] = slb
  let held[4] = sga
  let held[5] = sgb
  let held[6] = sc1
  let held[7] = sc2
  let held[8] = sc3
  let held[9] = sc4
  let held[10] = ssm
  let held[11] = sbp
  let held[12] = sn1
  let held[13] = sn2
  let held[14] = sn3
  let held[15] = sn4
  let held[16] = sp1
  let held[17] = sp2
  let held[18] = sp3
  let held[19] = sp4
  set heldplot = $curplot

  * frozen operating point, checked against the samples
  op
  let got = vector(20)
  let got[0] = v(xdut.xlo.in_a)
  let got[1] = v(xdut.xlo.in_b)
  let got[2] = v(xdut.loa)
  let got[3] = v(xdut.lob)
  let got[4] = v(xdut.xcore.gla)
  let got[5] = v(xdut.xcore.glb)
  let got[6] = v(xdut.c1)
  let got[7] = v(xdut.c2)
  let got[8] = v(xdut.c3)
  let got[9] = v(xdut.c4)
  let got[10] = v(xdut.secm)
  let got[11] = v(xdut.vbp)
  let got[12] = v(xdut.xgm.gn1)
  let got[13] = v(xdut.xgm.gn2)
  let got[14] = v(xdut.xgm.gn3)
  let got[15] = v(xdut.xgm.gn4)
  let got[16] = v(xdut.xgm.gp1)
  let got[17] = v(xdut.xgm.gp2)
  let got[18] = v(xdut.xgm.gp3)
  let got[19] = v(xdut.xgm.gp4)
  let miss = vecmax(abs(got - {$heldplot}.held))
  let prior = $worst
  let worst = (miss gt prior)*miss + (miss le prior)*prior
  set worst = "$&worst"

  * forward gain A, then return gain B
  alter iprobe_secm acmag=1
  ac dec 20 100 1g
  let forward = v(xdut.vbp)/v(xdut.secm)
  set forwardplot = $curplot
  alter iprobe_secm acmag=0
  alter iprobe_vbp acmag=1
  ac dec 20 100 1g
  alter iprobe_vbp acmag=0
  let loop = -{$forwardplot}.forward * v(xdut.secm)/v(xdut.vbp)
  if $kk eq 0
    let loop_sum = loop
  else
    let loop_sum = {$sumplot}.loop_sum + loop
  end
  set sumplot = $curplot
  let dc_gain = real(loop[0])
  echo "instant $kk loop gain at 100 Hz $&dc_gain"

  setplot $stateplot
  let worst_hold = $worst
  let k = k + 1
end
let hold_miss_mv = worst_hold*1000
print hold_miss_mv
set miss = "$&hold_miss_mv"

* ---------------------------------------------------------------------------
* Margin of the averaged loop gain
* ---------------------------------------------------------------------------
setplot $sumplot
let loop_mean = loop_sum/16
let gain_db = db(loop_mean)
let phase = cph(loop_mean)*180/pi
let f = real(frequency)
let n = length(gain_db)
let margin = 0
let unity = 0
let crossings = 0
let k = 1
while k lt n
  if (gain_db[k-1] ge 0 and gain_db[k] lt 0) or (gain_db[k-1] lt 0 and gain_db[k] ge 0)
    let w = gain_db[k-1]/(gain_db[k-1]-gain_db[k])
    let f_cross = exp(ln(f[k-1]) + w*(ln(f[k])-ln(f[k-1])))
    let pm_cross = 180 + phase[k-1] + w*(phase[k]-phase[k-1])
    if crossings eq 0 or pm_cross lt margin
      let margin = pm_cross
      let unity = f_cross
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
let dc_loop_gain = real(loop_mean[0])
print dc_loop_gain crossings

* a missing crossing, a wrong sign or a state that was not held must not
* pass as a margin
if crossings eq 0 or dc_loop_gain le 1 or $miss gt 10
  echo "load_loop: no usable loop gain crossing"
  let margin = 0
  let unity = 0
end
let phase_margin_deg = margin
let unity_gain_hz = unity
print phase_margin_deg unity_gain_hz
.endc

.end
