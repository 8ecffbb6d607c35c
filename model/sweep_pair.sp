* ---------------------------------------------------------------------------
* sweep_pair.sp   Pair devices, diode loads and resistor, IF nodes forced
* ---------------------------------------------------------------------------

* OUTP and OUTN are tied to one forced node, so the resistor between them
* carries nothing. Every pair gate is forced, and the device that a sweep
* does not measure is held off. The second copy has its pairs off and
* OUTP, OUTN apart, for the resistor.
vdd   vdd    0 %(vdd)s
vss   vss    0 0
vgn   vgn    0 %(vgn_pin)s
vgp   vgp    0 %(vgp_pin)s
vset  settle 0 0
vsec  sec    0 %(node)s
vout  out    0 %(outp)s
vgate gate   0 %(vgn)s
vnsel nsel   0 1
vpsel psel   0 0
xgm   vdd vss sec sec sec sec vgn vgp settle out out transconductor
bgn1 xgm.gn1 0 v = v(nsel) * v(gate)
bgn2 xgm.gn2 0 v = v(nsel) * v(gate)
bgn3 xgm.gn3 0 v = v(nsel) * v(gate)
bgn4 xgm.gn4 0 v = v(nsel) * v(gate)
bgp1 xgm.gp1 0 v = v(psel) * v(gate) + (1 - v(psel)) * %(vdd)s
bgp2 xgm.gp2 0 v = v(psel) * v(gate) + (1 - v(psel)) * %(vdd)s
bgp3 xgm.gp3 0 v = v(psel) * v(gate) + (1 - v(psel)) * %(vdd)s
bgp4 xgm.gp4 0 v = v(psel) * v(gate) + (1 - v(psel)) * %(vdd)s

voutp outp2 0 %(outp)s
voutn outn2 0 %(outp)s
xres  vdd vss sec sec sec sec vgn vgp settle outp2 outn2 transconductor
bhn1 xres.gn1 0 v = 0
bhn2 xres.gn2 0 v = 0
bhn3 xres.gn3 0 v = 0
bhn4 xres.gn4 0 v = 0
bhp1 xres.gp1 0 v = %(vdd)s
bhp2 xres.gp2 0 v = %(vdd)s
bhp3 xres.gp3 0 v = %(vdd)s
bhp4 xres.gp4 0 v = %(vdd)s

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pair NMOS, current out of the IF nodes, four devices
alter vnsel dc = 1
alter vpsel dc = 0
dc vout %(out_lo)s %(out_hi)s %(out_step)s vgate %(pn_lo)s %(pn_hi)s %(pair_step)s
let gate    = v(gate)
let drain   = v(out)
let current = -i(vout)
wrdata sweep_pair_n.txt gate drain current

* pair PMOS
alter vnsel dc = 0
alter vpsel dc = 1
dc vout %(out_lo)s %(out_hi)s %(out_step)s vgate %(pp_lo)s %(pp_hi)s %(pair_step)s
let gate    = v(gate)
let drain   = v(out)
let current = -i(vout)
wrdata sweep_pair_p.txt gate drain current

* diode loads alone, both IF nodes
alter vnsel dc = 0
alter vpsel dc = 0
dc vout %(out_lo)s %(out_hi)s %(out_step)s
let drain   = v(out)
let current = -i(vout)
wrdata sweep_diodes.txt drain current

* resistor: OUTN held, its source takes the diode load and the resistor
dc voutp %(out_lo)s %(out_hi)s %(out_step)s
let drain   = v(outp2)
let current = i(voutn)
wrdata sweep_resistor.txt drain current
.endc

.end
