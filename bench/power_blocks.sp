* power_blocks: Pictrio supply power by block with the LO running
* ---------------------------------------------------------------------------
* power_blocks.sp   Supply power of each block, LO running, RF idle
* ---------------------------------------------------------------------------

* The top level is repeated here with one 0 V supply source a block, because
* the blocks of pictrio.spice share VDD. Keep its wiring equal to
* spice/pictrio.spice.

.param vdd=1.35

* supply and enable
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 {vdd} 1 {vdd})
ren  ens en 1k

* one sense source a block
vslo   vdd vdd_lo   0
vscore vdd vdd_core 0
vsgm   vdd vdd_gm   0
vsif   vdd vdd_if   0
vsbias vdd vdd_bias 0

* RF idle from 50 ohm a side
rrfp rfp 0 50
rrfn rfn 0 50

* LO, 0 dBm available from 100 ohm differential
vlop lsp 0 dc 0 sin(0 0.4472 1.45g)
vlon lsn 0 dc 0 sin(0 -0.4472 1.45g)
rlop lsp lop 50
rlon lsn lon 50

* blocks as in spice/pictrio.spice
xlo   vdd_lo   0 en lop lon loa lob                     lo_buffer
xcore vdd_core 0 rfp rfn loa lob vbn vbp c1 c2 c3 c4 secm mixer_core
xgm   vdd_gm   0 c1 c2 c3 c4 vgn vgp settle outp outn   transconductor
xif   vdd_if   0 outp outn vbf vbg settle ifp ifn       if_buffer
xbias vdd_bias 0 en secm vbn vbp vgn vgp vbf vbg settle bias
cwla  loa 0 30f
cwlb  lob 0 30f
cwc1  c1  0 15f
cwc2  c2  0 15f
cwc3  c3  0 15f
cwc4  c4  0 15f

* IF load
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

.control
set num_threads=1

* The load loop and the couplings settle within the first 2 us; the supply
* currents are averaged over the last 500 ns (725 LO periods).
tran 50p 2.5u 0 50p
meas tran i_lo   avg i(vslo)   from=2u to=2.5u
meas tran i_core avg i(vscore) from=2u to=2.5u
meas tran i_gm   avg i(vsgm)   from=2u to=2.5u
meas tran i_if   avg i(vsif)   from=2u to=2.5u
meas tran i_bias avg i(vsbias) from=2u to=2.5u
meas tran i_all  avg i(vdd)    from=2u to=2.5u
meas tran supply avg v(vdd)    from=2u to=2.5u

let power_lo_mw   = 1000*supply*i_lo
let power_core_mw = 1000*supply*i_core
let power_gm_mw   = 1000*supply*i_gm
let power_if_mw   = 1000*supply*i_if
let power_bias_mw = 1000*supply*i_bias
let power_mw      = -1000*supply*i_all
echo "power_lo_buffer_mw = $&power_lo_mw"
echo "power_mixer_core_mw = $&power_core_mw"
echo "power_transconductor_mw = $&power_gm_mw"
echo "power_if_buffer_mw = $&power_if_mw"
echo "power_bias_mw = $&power_bias_mw"
echo "power_mw = $&power_mw"
let sim_time_ns = 2500
echo "sim_time_ns = $&sim_time_ns"
.endc

.end
