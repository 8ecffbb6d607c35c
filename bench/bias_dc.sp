Bias block settled outputs
* ---------------------------------------------------------------------------
* bias_dc.sp   Bias outputs and load loop error after a supply ramp
* ---------------------------------------------------------------------------

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35
.param ref_vbn=0 ref_vgn=0 ref_vgp=0 ref_vbf=0 ref_vbg=0 ref_sref=0

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
vdd        VDD         0            pwl(0 0 10u {vdd})
vss        VSS         0            0
vdds       VDDS        0            pwl(0 0 10u {vdd})
ren        VDD         EN           1k

xdut VDD VSS EN SECM VBN VBP VGN VGP VBF VBG SETTLE bias

* ---------------------------------------------------------------------------
* Core section in place of the mixer core
* ---------------------------------------------------------------------------
* One section at the core's device sizes closes the load loop, from a
* supply of its own so that idd_ua is the bias block's. VBP drives the load
* gate through the core's 21 kohm bias resistor into the 3 pF of the four
* load gates, which is the loop's dominant pole.
rgate      VBP         GL           21k
cgate      GL          VSS          3p
xload      SEC GL VDDS VDDS           sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12
+ ad=9.57 as=10.44 pd=66.96 ps=73.04
xrf        SEC VBN VSS VSS          sky130_fd_pr__nfet_01v8_lvt w=80 l=0.18 nf=16
+ ad=11.6 as=13.05 pd=87.28 ps=98.19
rsense     SEC         SECM         50k
cfilter    SECM        VSS          1p

* gate networks of the other blocks
cvgn       VGN         VSS          1p
cvgp       VGP         VSS          1p
cvbf       VBF         VSS          1p
cvbg       VBG         VSS          1p
csettle    SETTLE      VSS          0.2p

* schematic values of this corner, read back by the control section
vrefbn     REFBN       0            {ref_vbn}
vrefgn     REFGN       0            {ref_vgn}
vrefgp     REFGP       0            {ref_vgp}
vrefbf     REFBF       0            {ref_vbf}
vrefbg     REFBG       0            {ref_vbg}
vrefsr     REFSR       0            {ref_sref}

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
tran 10n 30u
meas tran vbn_v  avg v(VBN)       from=28u to=30u
meas tran vbp_v  avg v(VBP)       from=28u to=30u
meas tran vgn_v  avg v(VGN)       from=28u to=30u
meas tran vgp_v  avg v(VGP)       from=28u to=30u
meas tran vbf_v  avg v(VBF)       from=28u to=30u
meas tran vbg_v  avg v(VBG)       from=28u to=30u
meas tran sref_v avg v(xdut.sref) from=28u to=30u
meas tran secm_v avg v(SECM)      from=28u to=30u
meas tran settle_v avg v(SETTLE)  from=28u to=30u
meas tran idd_a  avg i(vdd)       from=28u to=30u

let secm_error_mv = 1000 * (secm_v - sref_v)
let idd_ua = -1e6 * idd_a
echo vbn_v = $&vbn_v
echo vbp_v = $&vbp_v
echo vgn_v = $&vgn_v
echo vgp_v = $&vgp_v
echo vbf_v = $&vbf_v
echo vbg_v = $&vbg_v
echo sref_v = $&sref_v
echo secm_error_mv = $&secm_error_mv
echo idd_ua = $&idd_ua

* largest shift of a replica output or SREF from the schematic's value,
* printed only where the corner carries those values
let ref_bn = v(REFBN)[0]
if ref_bn > 0
  let shift = abs(vbn_v / ref_bn - 1)
  let shift = max(shift, abs(vgn_v / v(REFGN)[0] - 1))
  let shift = max(shift, abs(vgp_v / v(REFGP)[0] - 1))
  let shift = max(shift, abs(vbf_v / v(REFBF)[0] - 1))
  let shift = max(shift, abs(vbg_v / v(REFBG)[0] - 1))
  let shift = max(shift, abs(sref_v / v(REFSR)[0] - 1))
  let shift_pct = 100 * shift
  echo replica_shift_pct = $&shift_pct
end
.endc

.end
