Mixer core section node capacitance
* ---------------------------------------------------------------------------
* mixer_core_cn.sp   Section node capacitance at the RF frequency
* ---------------------------------------------------------------------------

.param f_rf    = 1.452e9
.param vbn_dc  = 0.70
.param drop    = 0.5
.param vbp_dc  = {vdd - 1.0}

* ---------------------------------------------------------------------------
* Four copies, each driving one section node
* ---------------------------------------------------------------------------
* Every copy holds all four nodes at the section drop, so the RF device sits
* saturated and the load in triode. Only the driven node carries the AC
* source, and the other three are AC ground, which counts the coupling
* between sections in full.
vdd        VDD         0            {vdd}
vss        VSS         0            0
vbn        VBN         0            {vbn_dc}
vbp        VBP         0            {vbp_dc}
vrf        RF          0            0
vlo        LO          0            {vdd / 2}
vnode      NODE        0            {vdd - drop}

.subckt section_probe VDD VSS RF LO VBN VBP NODE DRIVEN=1
vc1 c1 NODE dc 0 ac {DRIVEN == 1 ? 1 : 0}
vc2 c2 NODE dc 0 ac {DRIVEN == 2 ? 1 : 0}
vc3 c3 NODE dc 0 ac {DRIVEN == 3 ? 1 : 0}
vc4 c4 NODE dc 0 ac {DRIVEN == 4 ? 1 : 0}
xcore VDD VSS RF RF LO LO VBN VBP c1 c2 c3 c4 secm mixer_core
.ends section_probe

x1 VDD VSS RF LO VBN VBP NODE section_probe DRIVEN=1
x2 VDD VSS RF LO VBN VBP NODE section_probe DRIVEN=2
x3 VDD VSS RF LO VBN VBP NODE section_probe DRIVEN=3
x4 VDD VSS RF LO VBN VBP NODE section_probe DRIVEN=4

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
ac lin 1 1.452e9 1.452e9
let omega = 2 * pi * 1.452e9
let cn1 = -imag(i(v.x1.vc1)) / omega * 1e15
let cn2 = -imag(i(v.x2.vc2)) / omega * 1e15
let cn3 = -imag(i(v.x3.vc3)) / omega * 1e15
let cn4 = -imag(i(v.x4.vc4)) / omega * 1e15
let cn_max = cn1
if cn2 > cn_max
  let cn_max = cn2
end
if cn3 > cn_max
  let cn_max = cn3
end
if cn4 > cn_max
  let cn_max = cn4
end
echo cn1_ff = $&cn1
echo cn2_ff = $&cn2
echo cn3_ff = $&cn3
echo cn4_ff = $&cn4
echo cn_max_ff = $&cn_max
.endc

.end
