* ---------------------------------------------------------------------------
* sweep_core.sp   RF device and load currents, section nodes forced
* ---------------------------------------------------------------------------

* All four nodes are forced to one voltage, so the sense resistors carry
* nothing, VSS takes the four RF devices alone and VDD the four loads.
vdd   vdd  0 %(vdd)s
vss   vss  0 0
vbn   vbn  0 %(vbn)s
vbp   vbp  0 %(vbp)s
vnode node 0 %(node)s
xcore vdd vss vss vss vss vss vbn vbp node node node node secm mixer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RF device
dc vnode %(node_lo)s %(node_hi)s %(node_step)s vbn %(rf_lo)s %(rf_hi)s %(rf_step)s
let gate    = v(vbn)
let drain   = v(node)
let current = i(vss) / 4
wrdata sweep_rf.txt gate drain current

* load
dc vnode %(node_lo)s %(node_hi)s %(node_step)s vbp %(lo_lo)s %(lo_hi)s %(lo_step)s
let gate    = v(vbp)
let drain   = v(node)
let current = -i(vdd) / 4
wrdata sweep_load.txt gate drain current
.endc

.end
