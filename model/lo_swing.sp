* ---------------------------------------------------------------------------
* lo_swing.sp   LO buffer output swing at stepped LO power
* ---------------------------------------------------------------------------

.param alo=0.4472
vdd  vdd 0 %(vdd)s
ven  en  0 %(vdd)s
vrfp srcp 0 0
vrfn srcn 0 0
rrfp srcp rfp 50
rrfn srcn rfn 50
vlop lsp 0 dc 0 sin(0 {alo} 1.45g)
vlon lsn 0 dc 0 sin(0 {-alo} 1.45g)
rlop lsp lop 50
rlon lsn lon 50
xdut vdd 0 en rfp rfn lop lon ifp ifn pictrio
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lop) v(xdut.xcore.gla)
%(levels)s
.endc

.end
