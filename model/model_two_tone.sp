* ---------------------------------------------------------------------------
* model_two_tone.sp   Fitted model, two RF tones at stepped levels
* ---------------------------------------------------------------------------

* Tones at 1452 and 1453 MHz against the 1450 MHz LO give IF tones at 2
* and 3 MHz and third-order products at 1 and 4 MHz, all whole cycles of
* the 1 us window.
.param atone=1m
vdd  vdd 0 %(vdd)s
ven  ens 0 %(vdd)s
ren  ens en 1k
vrfp1 srcp midp dc 0 sin(0 {atone} 1.452g)
vrfp2 midp 0    dc 0 sin(0 {atone} 1.453g)
vrfn1 srcn midn dc 0 sin(0 {-atone} 1.452g)
vrfn2 midn 0    dc 0 sin(0 {-atone} 1.453g)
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
* The products at -65 dBm sit near -150 dBV, so the tolerance is ten times
* tighter than in the tone run. At reltol=1e-5 the solver's own error came
* within 10 dB of them at ss 85 C and bent the slope.
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
pre_osdi %(osdi)s
set num_threads=1
set wr_singlescale
set wr_vecnames
%(levels)s
.endc

.end
