* ---------------------------------------------------------------------------
* blocks.sp   Bias, small-signal ratios and LO swing of the whole IP
* ---------------------------------------------------------------------------

* sources as in the conversion_gain bench, AC drives added
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vrfp srcp 0 dc 0 ac 0
vrfn srcn 0 dc 0 ac 0
rrfp srcp rfp 50
rrfn srcn rfn 50
vlop lsp 0 dc 0 ac 0 sin(0 0.4472 1.45g)
vlon lsn 0 dc 0 ac 0 sin(0 -0.4472 1.45g)
rlop lsp lop 50
rlon lsn lon 50
xdut vdd 0 en rfp rfn lop lon ifp ifn pictrio
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

* probes into a section node and into OUTP
inode 0 xdut.c1   dc 0 ac 0
iout  0 xdut.outp dc 0 ac 0

.control
set num_threads=1

* bias with the LO and RF idle
op
let vbn      = v(xdut.vbn)
let vbp      = v(xdut.vbp)
let vgn      = v(xdut.xgm.gn1)
let vgp      = v(xdut.xgm.gp1)
let vfg      = v(xdut.xif.gfp)
let node_ref = v(xdut.xbias.sref)
let node     = (v(xdut.c1) + v(xdut.c2) + v(xdut.c3) + v(xdut.c4)) / 4
let outp     = v(xdut.outp)
let vbf      = v(xdut.vbf)
let vbg      = v(xdut.vbg)
let vgn_pin  = v(xdut.vgn)
let vgp_pin  = v(xdut.vgp)
echo "bias vbn = $&vbn"
echo "bias vbp = $&vbp"
echo "bias vgn = $&vgn"
echo "bias vgp = $&vgp"
echo "bias vfg = $&vfg"
echo "bias node_ref = $&node_ref"
echo "bias node = $&node"
echo "bias outp = $&outp"
echo "bias vbf = $&vbf"
echo "bias vbg = $&vbg"
echo "bias vgn_pin = $&vgn_pin"
echo "bias vgp_pin = $&vgp_pin"

* RF pins and gates, 1 V differential at the source
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 1 1.452g 1.452g
let w = 2*pi*1.452e9
let y = (v(srcp) - v(rfp)) / 50 / v(rfp)
let rf_g = real(y)
let rf_c = imag(y) / w
let rf_gain = mag(v(xdut.xcore.grp) / v(rfp))
echo "small rf_g = $&rf_g"
echo "small rf_c = $&rf_c"
echo "small rf_gain = $&rf_gain"
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0

* LO pins
alter @vlop[acmag] = 0.5
alter @vlon[acmag] = 0.5
alter @vlon[acphase] = 180
ac lin 1 1.45g 1.45g
let w = 2*pi*1.45e9
let y = (v(lsp) - v(lop)) / 50 / v(lop)
let lo_g = real(y)
let lo_c = imag(y) / w
echo "small lo_g = $&lo_g"
echo "small lo_c = $&lo_c"
alter @vlop[acmag] = 0
alter @vlon[acmag] = 0

* section node capacitance at the RF, pair dividers at the IF
alter @inode[acmag] = 1
ac lin 1 1.452g 1.452g
let w = 2*pi*1.452e9
let y = 1 / v(xdut.c1)
let cn = imag(y) / w
let gn = real(y)
echo "small cn = $&cn"
echo "small node_g = $&gn"
ac lin 1 2meg 2meg
let pair_n = mag(v(xdut.xgm.gn1) / v(xdut.c1))
let pair_p = mag(v(xdut.xgm.gp1) / v(xdut.c1))
echo "small pair_n = $&pair_n"
echo "small pair_p = $&pair_p"
alter @inode[acmag] = 0

* IF node capacitance and follower divider
alter @iout[acmag] = 1
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let y = 1 / v(xdut.outp)
let c_out = imag(y) / w
echo "small c_out = $&c_out"
ac lin 1 2meg 2meg
let if_gain = mag(v(xdut.xif.gfp) / v(xdut.outp))
echo "small if_gain = $&if_gain"
alter @iout[acmag] = 0

* LO gate swing, RF idle
save v(lop) v(lon) v(xdut.xcore.gla) v(xdut.xcore.glb)
tran 5p 25n 0 5p
set wr_singlescale
set wr_vecnames
wrdata lo_swing.txt v(lop) v(lon) v(xdut.xcore.gla) v(xdut.xcore.glb)
.endc

.end
