* noise: Pictrio SSB noise-figure estimate from frozen LO states
* ---------------------------------------------------------------------------
* noise.sp   Frozen-LO noise figure estimate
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

* RF, -30 dBm available in the third pass; the source resistors are
* noiseless because the estimate adds the source's own noise analytically
vrfp srcp 0 dc 0 ac 1 sin(0 {arf} 1.452g)
vrfn srcn 0 dc 0 sin(0 {-arf} 1.452g)
rrfp srcp rfp 50 noisy=0
rrfn srcn rfn 50 noisy=0

* LO, 0 dBm available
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

* RF coupling scaled by 726 for .noise only, so that at 2 MHz the gate
* bias resistors see the source impedance they see at 1452 MHz
cscp rfp xdut.xcore.grp 1e-18
cscn rfn xdut.xcore.grn 1e-18

* state holds: open (10 Pohm, far above the pseudo-resistors) in the transient,
* 1 mohm and 1 H for .noise
rhla   xdut.loa       hnla   1e16 noisy=0
lhla   hnla   hsla   1
vhla   hsla   0 0
rhlb   xdut.lob       hnlb   1e16 noisy=0
lhlb   hnlb   hslb   1
vhlb   hslb   0 0
rhga   xdut.xcore.gla hnga   1e16 noisy=0
lhga   hnga   hsga   1
vhga   hsga   0 0
rhgb   xdut.xcore.glb hngb   1e16 noisy=0
lhgb   hngb   hsgb   1
vhgb   hsgb   0 0
rhc1   xdut.c1        hnc1   1e16 noisy=0
lhc1   hnc1   hsc1   1
vhc1   hsc1   0 0
rhc2   xdut.c2        hnc2   1e16 noisy=0
lhc2   hnc2   hsc2   1
vhc2   hsc2   0 0
rhc3   xdut.c3        hnc3   1e16 noisy=0
lhc3   hnc3   hsc3   1
vhc3   hsc3   0 0
rhc4   xdut.c4        hnc4   1e16 noisy=0
lhc4   hnc4   hsc4   1
vhc4   hsc4   0 0
rhn1   xdut.xgm.gn1   hnn1   1e16 noisy=0
lhn1   hnn1   hsn1   1
vhn1   hsn1   0 0
rhn2   xdut.xgm.gn2   hnn2   1e16 noisy=0
lhn2   hnn2   hsn2   1
vhn2   hsn2   0 0
rhn3   xdut.xgm.gn3   hnn3   1e16 noisy=0
lhn3   hnn3   hsn3   1
vhn3   hsn3   0 0
rhn4   xdut.xgm.gn4   hnn4   1e16 noisy=0
lhn4   hnn4   hsn4   1
vhn4   hsn4   0 0
rhp1   xdut.xgm.gp1   hnp1   1e16 noisy=0
lhp1   hnp1   hsp1   1
vhp1   hsp1   0 0
rhp2   xdut.xgm.gp2   hnp2   1e16 noisy=0
lhp2   hnp2   hsp2   1
vhp2   hsp2   0 0
rhp3   xdut.xgm.gp3   hnp3   1e16 noisy=0
lhp3   hnp3   hsp3   1
vhp3   hsp3   0 0
rhp4   xdut.xgm.gp4   hnp4   1e16 noisy=0
lhp4   hnp4   hsp4   1
vhp4   hsp4   0 0

* Slow nodes held too: a DC operating point would recompute SECM from the
* instant's section nodes, and with it VBP and the SETTLE window, which
* their filter capacitors hold in operation.
rhst   xdut.settle    hnst   1e16 noisy=0
lhst   hnst   hsst   1
vhst   hsst   0 0
rhsm   xdut.secm      hnsm   1e16 noisy=0
lhsm   hnsm   hssm   1
vhsm   hssm   0 0
rhvp   xdut.vbp       hnvp   1e16 noisy=0
lhvp   hnvp   hsvp   1
vhvp   hsvp   0 0
*@LOHOLD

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
set stateplot = $curplot
reset

* third pass, the gain run; each hold source first takes its node's
* operating point, so the open hold branches carry no current
op
alter vhla dc = v(xdut.loa)
alter vhlb dc = v(xdut.lob)
alter vhga dc = v(xdut.xcore.gla)
alter vhgb dc = v(xdut.xcore.glb)
alter vhc1 dc = v(xdut.c1)
alter vhc2 dc = v(xdut.c2)
alter vhc3 dc = v(xdut.c3)
alter vhc4 dc = v(xdut.c4)
alter vhn1 dc = v(xdut.xgm.gn1)
alter vhn2 dc = v(xdut.xgm.gn2)
alter vhn3 dc = v(xdut.xgm.gn3)
alter vhn4 dc = v(xdut.xgm.gn4)
alter vhp1 dc = v(xdut.xgm.gp1)
alter vhp2 dc = v(xdut.xgm.gp2)
alter vhp3 dc = v(xdut.xgm.gp3)
alter vhp4 dc = v(xdut.xgm.gp4)
alter vhst dc = v(xdut.settle)
alter vhsm dc = v(xdut.secm)
alter vhvp dc = v(xdut.vbp)
tran 20p 700n 0 20p
let simt = {$simplot}.simt + time[length(time)-1]
set simplot = $curplot
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(srcp) v(srcn) v(rfp) v(rfn) v(ifp) v(ifn)

* The frozen states come from the second pass, with the RF idle: an
* RF-driven instant holds the pairs apart by the IF, which turns common
* bias noise into output noise that the running mixer does not make.

* frozen states
alter cscp = 1.45n
alter cscn = 1.45n
foreach hold rhst rhsm rhvp rhla rhlb rhga rhgb rhc1 rhc2 rhc3 rhc4 rhn1 rhn2 rhn3 rhn4 rhp1 rhp2 rhp3 rhp4
  alter $hold = 1e-3
end
echo "instant onoise" > noise.txt
setplot $stateplot
let worst_hold = 0
let triode = 0
let k = 0
while k < 16
  setplot $stateplot
  let instant = 60n + k/(16*1.45g)
  set kk = "$&k"
  set worst = "$&worst_hold"
  set count = "$&triode"

  * sample every swinging node
  meas tran sla find v(xdut.loa) at=$&instant
  meas tran slb find v(xdut.lob) at=$&instant
  meas tran sga find v(xdut.xcore.gla) at=$&instant
  meas tran sgb find v(xdut.xcore.glb) at=$&instant
  meas tran sc1 find v(xdut.c1) at=$&instant
  meas tran sc2 find v(xdut.c2) at=$&instant
  meas tran sc3 find v(xdut.c3) at=$&instant
  meas tran sc4 find v(xdut.c4) at=$&instant
  meas tran sn1 find v(xdut.xgm.gn1) at=$&instant
  meas tran sn2 find v(xdut.xgm.gn2) at=$&instant
  meas tran sn3 find v(xdut.xgm.gn3) at=$&instant
  meas tran sn4 find v(xdut.xgm.gn4) at=$&instant
  meas tran sp1 find v(xdut.xgm.gp1) at=$&instant
  meas tran sp2 find v(xdut.xgm.gp2) at=$&instant
  meas tran sp3 find v(xdut.xgm.gp3) at=$&instant
  meas tran sp4 find v(xdut.xgm.gp4) at=$&instant
  alter vhla dc = $&sla
  alter vhlb dc = $&slb
  alter vhga dc = $&sga
  alter vhgb dc = $&sgb
  alter vhc1 dc = $&sc1
  alter vhc2 dc = $&sc2
  alter vhc3 dc = $&sc3
  alter vhc4 dc = $&sc4
  alter vhn1 dc = $&sn1
  alter vhn2 dc = $&sn2
  alter vhn3 dc = $&sn3
  alter vhn4 dc = $&sn4
  alter vhp1 dc = $&sp1
  alter vhp2 dc = $&sp2
  alter vhp3 dc = $&sp3
  alter vhp4 dc = $&sp4
  meas tran sst find v(xdut.settle) at=$&instant
  meas tran ssm find v(xdut.secm) at=$&instant
  meas tran svp find v(xdut.vbp) at=$&instant
  alter vhst dc = $&sst
  alter vhsm dc = $&ssm
  alter vhvp dc = $&svp
  *@LOSAMPLE
  let held = vector(19)
  let held[0] = sla
  let held[1] = slb
  let held[2] = sga
  let held[3] = sgb
  let held[4] = sc1
  let held[5] = sc2
  let held[6] = sc3
  let held[7] = sc4
  let held[8] = sn1
  let held[9] = sn2
  let held[10] = sn3
  let held[11] = sn4
  let held[12] = sp1
  let held[13] = sp2
  let held[14] = sp3
  let held[15] = sp4
  let held[16] = sst
  let held[17] = ssm
  let held[18] = svp
  set heldplot = $curplot

  * frozen operating point, checked against the samples
  op
  let got = vector(19)
  let got[0] = v(xdut.loa)
  let got[1] = v(xdut.lob)
  let got[2] = v(xdut.xcore.gla)
  let got[3] = v(xdut.xcore.glb)
  let got[4] = v(xdut.c1)
  let got[5] = v(xdut.c2)
  let got[6] = v(xdut.c3)
  let got[7] = v(xdut.c4)
  let got[8] = v(xdut.xgm.gn1)
  let got[9] = v(xdut.xgm.gn2)
  let got[10] = v(xdut.xgm.gn3)
  let got[11] = v(xdut.xgm.gn4)
  let got[12] = v(xdut.xgm.gp1)
  let got[13] = v(xdut.xgm.gp2)
  let got[14] = v(xdut.xgm.gp3)
  let got[15] = v(xdut.xgm.gp4)
  let got[16] = v(xdut.settle)
  let got[17] = v(xdut.secm)
  let got[18] = v(xdut.vbp)
  let miss = vecmax(abs(got - {$heldplot}.held))
  let prior = $worst
  let worst = (miss gt prior)*miss + (miss le prior)*prior

  * RF devices out of saturation, taking 0.4 V for the lvt threshold
  let vds = vector(4)
  let vgs = vector(4)
  let vds[0] = v(xdut.c1)
  let vds[1] = v(xdut.c2)
  let vds[2] = v(xdut.c3)
  let vds[3] = v(xdut.c4)
  let vgs[0] = v(xdut.xcore.grp)
  let vgs[1] = v(xdut.xcore.grn)
  let vgs[2] = v(xdut.xcore.grp)
  let vgs[3] = v(xdut.xcore.grn)
  let out = $count + (vecmin(vds - vgs + 0.4) lt 0)
  set worst = "$&worst"
  set count = "$&out"

  * noise at the IF
  noise v(ifp,ifn) vrfp lin 1 2meg 2meg
  let onz = onoise_spectrum^2
  echo "$kk $&onz" >> noise.txt

  setplot $stateplot
  let worst_hold = $worst
  let triode = $count
  let k = k + 1
end

let hold_miss_mv = worst_hold*1000
let triode_instants = triode
let sim_time_ns = {$simplot}.simt*1e9
print hold_miss_mv triode_instants sim_time_ns
.endc

.end
