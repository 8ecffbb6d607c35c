* ---------------------------------------------------------------------------
* model_noise.sp   Fitted model, IF noise at frozen LO instants
* ---------------------------------------------------------------------------

* The source resistors are noiseless, and the model card holds VBP and
* the coupling memories at their running values.
vdd  vdd 0 %(vdd)s
ven  ens 0 %(vdd)s
ren  ens en 1k noisy=0
vrfp srcp 0 dc 0 ac 1
vrfn srcn 0 dc 0
rrfp srcp rfp 50 noisy=0
rrfn srcn rfn 50 noisy=0
vlop lsp 0 dc 0
vlon lsn 0 dc 0
rlop lsp lop 50 noisy=0
rlon lsn lon 50 noisy=0
nmix vdd 0 en rfp rfn lop lon ifp ifn pictrio_frozen
rlp  ifp 0 10k noisy=0
rln  ifn 0 10k noisy=0
clp  ifp 0 1p
cln  ifn 0 1p

.control
pre_osdi %(osdi)s
set num_threads=1
set instant = 0
while $instant lt 16
  let level = %(lo)s*sin(2*pi*$instant/16)
  alter vlop dc = $&level
  let level = -level
  alter vlon dc = $&level
  noise v(ifp,ifn) vrfp lin 1 2meg 2meg
  setplot noise1
  let power = onoise_spectrum^2
  echo "frozen $instant onoise = $&power"
  destroy all
  let next = $instant + 1
  set instant = "$&next"
end
.endc

.end
