* ---------------------------------------------------------------------------
* steady_state.ctl   Secant search of the coupled-gate steady state
* ---------------------------------------------------------------------------

* Runs after loop_start.ctl, with the holds of steady_state_holds.sp closed
* at the bias points. Each held node is moved until the static current of
* its pseudo-resistor and settle switch (channel and junctions, as the
* models give them) averages to zero over whole LO periods. Charge currents
* are left out on purpose: the section nodes and the load loop still settle
* at several mV/us, and the coupling capacitors carry that drift as nA,
* where the bias network carries fA. search_devices.ctl names the devices
* (leg_a_dev, leg_a_model, leg_a_junction and the same for leg b).

* held nodes, gate side or not, and the two legs of the bias network at
* each: the far node and the sign of its junction current
set held_tag    = ( sn1 xn1 sn2 xn2 sn3 xn3 sn4 xn4 sp1 xp1 sp2 xp2 sp3 xp3 sp4 xp4 gfp xfp gfn xfn )
set held_node   = ( xdut.xgm.sn1 xdut.xgm.xn1 xdut.xgm.sn2 xdut.xgm.xn2 xdut.xgm.sn3 xdut.xgm.xn3 xdut.xgm.sn4 xdut.xgm.xn4 xdut.xgm.sp1 xdut.xgm.xp1 xdut.xgm.sp2 xdut.xgm.xp2 xdut.xgm.sp3 xdut.xgm.xp3 xdut.xgm.sp4 xdut.xgm.xp4 xdut.xif.gfp xdut.xif.xfp xdut.xif.gfn xdut.xif.xfn )
set held_gate   = ( xdut.xgm.gn1 xdut.xgm.xn1 xdut.xgm.gn2 xdut.xgm.xn2 xdut.xgm.gn3 xdut.xgm.xn3 xdut.xgm.gn4 xdut.xgm.xn4 xdut.xgm.gp1 xdut.xgm.xp1 xdut.xgm.gp2 xdut.xgm.xp2 xdut.xgm.gp3 xdut.xgm.xp3 xdut.xgm.gp4 xdut.xgm.xp4 xdut.xif.gfp xdut.xif.xfp xdut.xif.gfn xdut.xif.xfn )
set held_bias   = ( xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vbg xdut.vbg xdut.vbg xdut.vbg )
set leg_a_far   = ( xdut.xgm.xn1 xdut.xgm.sn1 xdut.xgm.xn2 xdut.xgm.sn2 xdut.xgm.xn3 xdut.xgm.sn3 xdut.xgm.xn4 xdut.xgm.sn4 xdut.xgm.xp1 xdut.xgm.sp1 xdut.xgm.xp2 xdut.xgm.sp2 xdut.xgm.xp3 xdut.xgm.sp3 xdut.xgm.xp4 xdut.xgm.sp4 xdut.xif.xfp xdut.xif.gfp xdut.xif.xfn xdut.xif.gfn )
set leg_a_sign  = ( -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 )
set leg_b_far   = ( xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgn xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vgp xdut.vbg xdut.vbg xdut.vbg xdut.vbg )
set leg_b_sign  = ( 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 )
set held_side   = ( 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 )
set held_count = 20

* step limits, in LO periods and volts, and the lowest leg conductance,
* one junction gmin
set search_settle = 40
set search_step = 40
set search_window = 20
set floor_conductance = 1e-12
set probe_step = 1e-3
set max_step = 10e-3
set done_step = 10e-6

* only the vectors the search reads
let j = 1
while j le $held_count
  set dev_a = $leg_a_dev[$&j]
  set model_a = $leg_a_model[$&j]
  set junction_a = $leg_a_junction[$&j]
  set dev_b = $leg_b_dev[$&j]
  set model_b = $leg_b_model[$&j]
  set junction_b = $leg_b_junction[$&j]
  save v($held_node[$&j]) v($held_gate[$&j])
  save @m.{$dev_a}.{$model_a}[id] @m.{$dev_a}.{$model_a}[{$junction_a}] @m.{$dev_b}.{$model_b}[id] @m.{$dev_b}.{$model_b}[{$junction_b}]
  let j = j + 1
end
save v(xdut.vgn) v(xdut.vgp) v(xdut.vbg)

* search transient, stopped at the end of every step
let period = 1/1.45g
let search_end = ($search_settle + $search_count*$search_step)*period
let wend = $search_settle*period
stop when time > $&wend
tran 20p $&search_end 0 20p

* a new plot, so the vectors are made again in it
let period = 1/1.45g
let x = 0*vector($held_count)
let f = x
let leg_a = x
let leg_b = x
let across_a = x
let across_b = x
let leg_a_last = x
let leg_b_last = x
let across_a_last = x
let across_b_last = x
let conductance_a = x + $floor_conductance
let conductance_b = x + $floor_conductance
let dv = x
let f_last = x
let reference = x
let gate = x
let held = x
let side = x
let j = 1
while j le $held_count
  set tag = $held_tag[$&j]
  let side[j-1] = $held_side[$&j]
  let held[j-1] = @vhold_{$tag}[dc]
  let j = j + 1
end

let iteration = 0
let searching = 1
while searching
  let wend = ($search_settle + iteration*$search_step)*period
  let wstart = wend - $search_window*period

  * mean node voltage and static network current over whole LO periods
  let j = 1
  while j le $held_count
    set node = $held_node[$&j]
    set dev_a = $leg_a_dev[$&j]
    set model_a = $leg_a_model[$&j]
    set junction_a = $leg_a_junction[$&j]
    set dev_b = $leg_b_dev[$&j]
    set model_b = $leg_b_model[$&j]
    set junction_b = $leg_b_junction[$&j]
    let across = v($node) - v($leg_a_far[$&j])
    let current = $leg_a_sign[$&j]*@m.{$dev_a}.{$model_a}[{$junction_a}] + abs(@m.{$dev_a}.{$model_a}[id])*((across gt 0) - (across lt 0))
    meas tran mean_current avg current from=$&wstart to=$&wend
    meas tran mean_across avg across from=$&wstart to=$&wend
    let leg_a[j-1] = mean_current
    let across_a[j-1] = mean_across
    let across = v($node) - v($leg_b_far[$&j])
    let current = $leg_b_sign[$&j]*@m.{$dev_b}.{$model_b}[{$junction_b}] + abs(@m.{$dev_b}.{$model_b}[id])*((across gt 0) - (across lt 0))
    meas tran mean_current avg current from=$&wstart to=$&wend
    meas tran mean_across avg across from=$&wstart to=$&wend
    let leg_b[j-1] = mean_current
    let across_b[j-1] = mean_across
    meas tran mean_node avg v($node) from=$&wstart to=$&wend
    meas tran mean_bias avg v($held_bias[$&j]) from=$&wstart to=$&wend
    meas tran mean_gate avg v($held_gate[$&j]) from=$&wstart to=$&wend
    let x[j-1] = mean_node
    let reference[j-1] = mean_bias
    let gate[j-1] = mean_gate
    let j = j + 1
  end
  let f = leg_a + leg_b
  let shown_fa = f*1e15
  let shown_mv = (x - reference)*1000
  echo "search $&iteration current_fa $&shown_fa"
  echo "search $&iteration shift_mv $&shown_mv"
  let shown_fa = leg_b*1e15
  echo "search $&iteration leg_b_fa $&shown_fa"

  * Newton step on each network, the gate-side node and the inner node
  * together, because the inner device couples them more tightly than
  * either is tied to the bias at the hot corners. Each leg's conductance is
  * its own secant, no lower than the junction gmin, and is kept from the
  * last step when the leg moved too little to give one. The first step is a
  * probe of at most probe_step, every step stays within max_step, and a
  * node whose current changed sign takes half a step.
  let change_a = across_a - across_a_last
  let change_b = across_b - across_b_last
  let use_a = (iteration gt 0)*(abs(change_a) gt 20e-6)
  let use_b = (iteration gt 0)*(abs(change_b) gt 20e-6)
  let conductance_a = use_a*(leg_a - leg_a_last)/(change_a + (1 - use_a)) + (1 - use_a)*conductance_a
  let conductance_b = use_b*(leg_b - leg_b_last)/(change_b + (1 - use_b)) + (1 - use_b)*conductance_b
  let conductance_a = (conductance_a gt $floor_conductance)*conductance_a + (conductance_a le $floor_conductance)*$floor_conductance
  let conductance_b = (conductance_b gt $floor_conductance)*conductance_b + (conductance_b le $floor_conductance)*$floor_conductance
  let k = 0
  while k lt $held_count
    let outer = k
    let inner = k + 1
    let shared = 0.5*(conductance_a[outer] + conductance_a[inner])
    let to_bias_outer = conductance_b[outer]
    let to_bias_inner = conductance_b[inner]
    let det = shared*(to_bias_outer + to_bias_inner) + to_bias_outer*to_bias_inner
    let f_outer = f[outer]
    let f_inner = f[inner]
    let dv[outer] = -((shared + to_bias_inner)*f_outer + shared*f_inner)/det
    let dv[inner] = -(shared*f_outer + (shared + to_bias_outer)*f_inner)/det
    let k = k + 2
  end
  let overshoot = (iteration gt 0)*((f*f_last) lt 0)
  let dv = dv*(1 - 0.5*overshoot)
  let limit = (iteration eq 0)*$probe_step + (iteration gt 0)*$max_step
  let dv = (dv gt limit)*limit + (dv lt -limit)*(-limit) + (abs(dv) le limit)*dv
  let searching = (iteration lt $search_count)*(vecmax(abs(dv)) gt $done_step)
  if searching
    let f_last = f
    let leg_a_last = leg_a
    let leg_b_last = leg_b
    let across_a_last = across_a
    let across_b_last = across_b
    let held = held + dv
    let j = 1
    while j le $held_count
      set tag = $held_tag[$&j]
      let value = held[j-1]
      alter vhold_{$tag} dc = $&value
      let j = j + 1
    end
    let iteration = iteration + 1
    let next = ($search_settle + iteration*$search_step)*period
    delete all
    stop when time > $&next
    resume
  end
end

* results, kept as variables for the decks that start from this state
let gate_shift_mv = 1000*vecmax(side*abs(x - reference))
let gate_lag_mv = 1000*vecmax(abs(gate - x))
let residual_fa = 1e15*vecmax(abs(f))
let iterations = iteration
let sim_time_ns = 600 + wend*1e9

set steady_gate_shift_mv = "$&gate_shift_mv"
set steady_gate_lag_mv = "$&gate_lag_mv"
set steady_residual_fa = "$&residual_fa"
set steady_iterations = "$&iterations"
set steady_sim_time_ns = "$&sim_time_ns"

* The measured passes start every gate at its searched value, with the
* holds open. Each gate's mean equals its filter node's in steady state.
set gate_tag = ( gn1 gn2 gn3 gn4 gp1 gp2 gp3 gp4 gfp gfn )
set gate_index = ( 1 3 5 7 9 11 13 15 17 19 )
let j = 1
while j le 10
  set tag = $gate_tag[$&j]
  let value = x[$gate_index[$&j] - 1]
  alterparam ic_{$tag} = $&value
  set target_{$tag} = "$&value"
  let j = j + 1
end
alterparam hold_scale = 1e12
reset
