* ---------------------------------------------------------------------------
* sweep_follower.sp   Follower gate to loaded IF pin
* ---------------------------------------------------------------------------

vdd   vdd    0 %(vdd)s
vss   vss    0 0
vbf   vbf    0 %(vbf)s
vbg   vbg    0 %(vbg)s
vset  settle 0 0
vout  out    0 %(outp)s
vgate xif.gfp 0 %(vfg)s
xif   vdd vss out out vbf vbg settle ifp ifn if_buffer
rlp   ifp 0 10k
rln   ifn 0 10k
clp   ifp 0 1p
cln   ifn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate %(fl_lo)s %(fl_hi)s %(fl_step)s
let gate   = v(xif.gfp)
let output = v(ifp)
wrdata sweep_follower.txt gate output
.endc

.end
