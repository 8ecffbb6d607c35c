IF buffer gain
* ---------------------------------------------------------------------------
* if_buffer_gain.sp   Follower gain into the IF pin load at 2 MHz
* ---------------------------------------------------------------------------

.param i_sink_ref   = 25u
.param i_gate_ref   = 35u
.param r_out        = 2k
.param outp_dc      = 0.6

* ---------------------------------------------------------------------------
* Supplies and bias replicas
* ---------------------------------------------------------------------------
* The replicas copy the bias block's: a quarter of a sink for VBF, and a
* quarter of a follower over 11 kohm for VBG, each fed its nominal current.
vdd        VDD         0            {vdd}
vss        VSS         0            0
vsettle    SETTLE      0            0

ibf        VDD         VBF          {i_sink_ref}
xbf        VBF VBF VSS VSS          sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
ibg        VDD         VBG          {i_gate_ref}
xbg        VBG VBG SRC VSS          sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
rbg        SRC         VSS          11k

* ---------------------------------------------------------------------------
* Transconductor output and IF pin load
* ---------------------------------------------------------------------------
vdrivep    DRIVEP      0            dc {outp_dc} ac 0.5 0
vdriven    DRIVEN      0            dc {outp_dc} ac 0.5 180
rsp        DRIVEP      OUTP         {r_out}
rsn        DRIVEN      OUTN         {r_out}

xdut VDD VSS OUTP OUTN VBF VBG SETTLE IFP IFN if_buffer

cloadp     IFP         VSS          1p
rloadp     IFP         VSS          10k
cloadn     IFN         VSS          1p
rloadn     IFN         VSS          10k

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let ifp_v = v(ifp)
echo ifp_v = $&ifp_v
ac lin 1 2e6 2e6
let gain = abs(v(ifp) - v(ifn)) / abs(v(outp) - v(outn))
let gain_db = 20 * log10(gain)
echo follower_gain_db = $&gain_db
.endc

.end
