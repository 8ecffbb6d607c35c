* ---------------------------------------------------------------------------
* gate_start.ctl   Gate starts that hold the searched means
* ---------------------------------------------------------------------------

* Runs after a 100 ns pass started from steady_state.ctl. The LO ripple on
* each gate's nonlinear capacitance moves its mean from its .ic within the
* first nanoseconds, and the pseudo-resistors never bring it back, so the
* next pass starts each pair gate that much the other way. The follower
* gates keep their searched starts: in this pass they also carry the step
* of OUTP and OUTN from their default .ic through 2 pF, 0.14 V at ff 85 C
* and 1.26 V, which the next pass does not have.

meas tran mean_gn1 avg v(xdut.xgm.gn1) from=50n to=100n
meas tran mean_gn2 avg v(xdut.xgm.gn2) from=50n to=100n
meas tran mean_gn3 avg v(xdut.xgm.gn3) from=50n to=100n
meas tran mean_gn4 avg v(xdut.xgm.gn4) from=50n to=100n
meas tran mean_gp1 avg v(xdut.xgm.gp1) from=50n to=100n
meas tran mean_gp2 avg v(xdut.xgm.gp2) from=50n to=100n
meas tran mean_gp3 avg v(xdut.xgm.gp3) from=50n to=100n
meas tran mean_gp4 avg v(xdut.xgm.gp4) from=50n to=100n

let value = 2*$target_gn1 - mean_gn1
alterparam ic_gn1 = $&value
let value = 2*$target_gn2 - mean_gn2
alterparam ic_gn2 = $&value
let value = 2*$target_gn3 - mean_gn3
alterparam ic_gn3 = $&value
let value = 2*$target_gn4 - mean_gn4
alterparam ic_gn4 = $&value
let value = 2*$target_gp1 - mean_gp1
alterparam ic_gp1 = $&value
let value = 2*$target_gp2 - mean_gp2
alterparam ic_gp2 = $&value
let value = 2*$target_gp3 - mean_gp3
alterparam ic_gp3 = $&value
let value = 2*$target_gp4 - mean_gp4
alterparam ic_gp4 = $&value
