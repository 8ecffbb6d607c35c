Transconductor input capacitance
* ---------------------------------------------------------------------------
* transconductor_cin.sp   Pair load on each section node at the RF frequency
* ---------------------------------------------------------------------------

.param vgn_dc  = 0.756
.param vgp_dc  = 0.784
.param drop    = 0.38

* ---------------------------------------------------------------------------
* Four copies, each driving one section node
* ---------------------------------------------------------------------------
* The other three nodes are AC ground, so coupling between sections counts
* in full. SETTLE is low, as in operation.
vdd        VDD         0            {vdd}
vss        VSS         0            0
vgn        VGN         0            {vgn_dc}
vgp        VGP         0            {vgp_dc}
vsettle    SETTLE      0            0
vnode      NODE        0            {vdd - drop}

.subckt pair_probe VDD VSS VGN VGP SETTLE NODE DRIVEN=1
vc1 c1 NODE dc 0 ac {DRIVEN == 1 ? 1 : 0}
vc2 c2 NODE dc 0 ac {DRIVEN == 2 ? 1 : 0}
vc3 c3 NODE dc 0 ac {DRIVEN == 3 ? 1 : 0}
vc4 c4 NODE dc 0 ac {DRIVEN == 4 ? 1 : 0}
xgm VDD VSS c1 c2 c3 c4 VGN VGP SETTLE outp outn transconductor
.ends pair_probe

x1 VDD VSS VGN VGP SETTLE NODE pair_probe DRIVEN=1
x2 VDD VSS VGN VGP SETTLE NODE pair_probe DRIVEN=2
x3 VDD VSS VGN VGP SETTLE NODE pair_probe DRIVEN=3
x4 VDD VSS VGN VGP SETTLE NODE pair_probe DRIVEN=4

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let out_v = v(x1.outp)
echo outp_v = $&out_v
ac lin 1 1.452e9 1.452e9
let omega = 2 * pi * 1.452e9
let cin1 = -imag(i(v.x1.vc1)) / omega * 1e15
let cin2 = -imag(i(v.x2.vc2)) / omega * 1e15
let cin3 = -imag(i(v.x3.vc3)) / omega * 1e15
let cin4 = -imag(i(v.x4.vc4)) / omega * 1e15
let cin_max = cin1
if cin2 > cin_max
  let cin_max = cin2
end
if cin3 > cin_max
  let cin_max = cin3
end
if cin4 > cin_max
  let cin_max = cin4
end
echo cin1_ff = $&cin1
echo cin2_ff = $&cin2
echo cin3_ff = $&cin3
echo cin4_ff = $&cin4
echo cin_max_ff = $&cin_max
.endc

.end
