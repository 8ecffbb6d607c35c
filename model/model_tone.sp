* ---------------------------------------------------------------------------
* model_tone.sp   Fitted model, one tone on the conversion_gain conditions
* ---------------------------------------------------------------------------

vdd  vdd 0 %(vdd)s
ven  ens 0 %(vdd)s
ren  ens en 1k
vrfp srcp 0 dc 0 sin(0 14.142m 1.452g)
vrfn srcn 0 dc 0 sin(0 -14.142m 1.452g)
rrfp srcp rfp 50
rrfn srcn rfn 50
vlop lsp 0 dc 0 sin(0 %(lo)s 1.45g)
vlon lsn 0 dc 0 sin(0 -%(lo)s 1.45g)
rlop lsp lop 50
rlon lsn lon 50
nmix vdd 0 en rfp rfn lop lon ifp ifn pictrio_fit
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
pre_osdi %(osdi)s
set num_threads=1

tran 20p 700n 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_tone.txt v(srcp) v(srcn) v(rfp) v(rfn) v(ifp) v(ifn) v(nmix#c1) v(nmix#c2) v(nmix#c3) v(nmix#c4) v(nmix#vbp) v(nmix#outp) v(nmix#outn)
.endc

.end
