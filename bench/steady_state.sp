* steady_state: Pictrio steady state of the coupled gates with the LO running
* ---------------------------------------------------------------------------
* steady_state.sp   Coupled-gate steady state, LO running, RF idle
* ---------------------------------------------------------------------------

.include spice/pictrio.spice

* defaults for a run by hand; sign-off sets its own
.param vdd=1.35

* supply and enable
vdd  vdd 0 {vdd}
ven  ens 0 pwl(0 {vdd} 1 {vdd})
ren  ens en 1k

* RF source idle
vrfp srcp 0 0
vrfn srcn 0 0
rrfp srcp rfp 50
rrfn srcn rfn 50

* LO, 0 dBm available from 100 ohm differential
vlop lsp 0 dc 0 sin(0 0.4472 1.45g)
vlon lsn 0 dc 0 sin(0 -0.4472 1.45g)
rlop lsp lop 50
rlon lsn lon 50

* device under test and IF load
xdut vdd 0 en rfp rfn lop lon ifp ifn pictrio
rlp  ifp 0 10k
rln  ifn 0 10k
clp  ifp 0 1p
cln  ifn 0 1p

.include bench/loop_start.sp
.include bench/steady_state_holds.sp

.control
set num_threads=1
set search_count = 10

.include bench/search_devices.ctl
.include bench/steady_state_bias.ctl
.include bench/loop_start.ctl
.include bench/steady_state.ctl

echo "gate_shift_mv = $steady_gate_shift_mv"
echo "gate_lag_mv = $steady_gate_lag_mv"
echo "residual_fa = $steady_residual_fa"
echo "iterations = $steady_iterations"
echo "sim_time_ns = $steady_sim_time_ns"
.endc

.end
