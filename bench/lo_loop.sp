LO buffer loop gain and output swing
* ---------------------------------------------------------------------------
* lo_loop.sp   LO buffer loop gain and output swing
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, enable and device under test
* ---------------------------------------------------------------------------
vdd        VDD         0            {vdd}
vss        VSS         0            0
ven        EN          0            {vdd}
xdut VDD VSS EN LOP LON LOA LOB lo_buffer

* LO source, 0 dBm available from 100 ohm differential
vlop       lop_source  0            dc 0 sin(0  0.4472 1.45e9)
rlop       lop_source  LOP          50
vlon       lon_source  0            dc 0 sin(0 -0.4472 1.45e9)
rlon       lon_source  LON          50

* ---------------------------------------------------------------------------
* Mixer core LO load, two PMOS gates on each output
* ---------------------------------------------------------------------------
* The load PMOS run from their own supply so that vdd carries the buffer alone.
vload      vdd_load    0            {vdd}
vdrain     load_drain  0            {vdd-0.3}
vbp        vbp         0            {vdd-1.0}

* As in mixer_core: one 22x22 coupling per phase into a gate node that carries
* two 60/0.35 load PMOS, one VBP bias resistor and 20 fF of wire, and 30 fF of
* wire on each buffer output as at the top level.
xcap_a     LOA  gate_a  sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcap_b     LOB  gate_b  sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xbias_a    gate_a  vbp  0  sky130_fd_pr__res_high_po W=0.35 L=20 mult=1
xbias_b    gate_b  vbp  0  sky130_fd_pr__res_high_po W=0.35 L=20 mult=1
cwire_ga   gate_a  0  20f
cwire_gb   gate_b  0  20f
cwire_la   LOA     0  30f
cwire_lb   LOB     0  30f

.param area_d = 'int((12+1)/2) * 60/12 * 0.29'
.param area_s = 'int((12+2)/2) * 60/12 * 0.29'
.param perim_d = '2*int((12+1)/2) * (60/12 + 0.29)'
.param perim_s = '2*int((12+2)/2) * (60/12 + 0.29)'
xload_a1   load_drain  gate_a  vdd_load  vdd_load  sky130_fd_pr__pfet_01v8_lvt
+          L=0.35 W=60 nf=12 ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
+          nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0 mult=1
xload_a2   load_drain  gate_a  vdd_load  vdd_load  sky130_fd_pr__pfet_01v8_lvt
+          L=0.35 W=60 nf=12 ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
+          nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0 mult=1
xload_b1   load_drain  gate_b  vdd_load  vdd_load  sky130_fd_pr__pfet_01v8_lvt
+          L=0.35 W=60 nf=12 ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
+          nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0 mult=1
xload_b2   load_drain  gate_b  vdd_load  vdd_load  sky130_fd_pr__pfet_01v8_lvt
+          L=0.35 W=60 nf=12 ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
+          nrd='0.29/60' nrs='0.29/60' sa=0 sb=0 sd=0 mult=1

* ---------------------------------------------------------------------------
* Loop probes
* ---------------------------------------------------------------------------
* The loop cannot be cut inside the cell, so each side is driven in turn by a
* current into the inverter input or output. With A = v(out)/v(in) from the
* first and B = v(in)/v(out) from the second, T = -A*B and 1 + T has exactly
* the closed-loop poles as zeros.
iprobe_in_a    0  xdut.in_a  dc 0 ac 0
iprobe_out_a   0  LOA        dc 0 ac 0
iprobe_in_b    0  xdut.in_b  dc 0 ac 0
iprobe_out_b   0  LOB        dc 0 ac 0

.control
set num_threads=1
let period = 1/1.45e9

* forward and return gains, phase A
save LOA LOB xdut.in_a xdut.in_b
alter iprobe_in_a acmag=1
ac dec 40 1k 100g
let forward = v(LOA)/v(xdut.in_a)
set forward_a_plot = $curplot
alter iprobe_in_a acmag=0
alter iprobe_out_a acmag=1
ac dec 40 1k 100g
let loop_a = -{$forward_a_plot}.forward * v(xdut.in_a)/v(LOA)
set loop_a_plot = $curplot
alter iprobe_out_a acmag=0

* forward and return gains, phase B
alter iprobe_in_b acmag=1
ac dec 40 1k 100g
let forward = v(LOB)/v(xdut.in_b)
set forward_b_plot = $curplot
alter iprobe_in_b acmag=0
alter iprobe_out_b acmag=1
ac dec 40 1k 100g
let loop_b = -{$forward_b_plot}.forward * v(xdut.in_b)/v(LOB)
alter iprobe_out_b acmag=0

* phase margin at every 0 dB crossing
let margin = 0
let unity = 0
let crossings = 0
let dc_sign_ok = 1
let side = 0
while side lt 2
  if side eq 0
    let loop = {$loop_a_plot}.loop_a
  else
    let loop = loop_b
  end
  let gain_db = db(loop)
  let phase = cph(loop)*180/pi
  let f = real(frequency)
  if real(loop[0]) le 0
    echo "lo_loop: loop $&side (0 for LOA, 1 for LOB) has no negative feedback at low frequency"
    let dc_sign_ok = 0
  end
  let n = length(gain_db)
  let k = 1
  while k lt n
    if (gain_db[k-1] ge 0 and gain_db[k] lt 0) or (gain_db[k-1] lt 0 and gain_db[k] ge 0)
      let w = gain_db[k-1]/(gain_db[k-1]-gain_db[k])
      let f_cross = exp(ln(f[k-1]) + w*(ln(f[k])-ln(f[k-1])))
      let pm_cross = 180 + phase[k-1] + w*(phase[k]-phase[k-1])
      if crossings eq 0 or pm_cross lt margin
        let margin = pm_cross
        let unity = f_cross
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let side = side + 1
end

* a missing crossing or a wrong sign must not pass as a margin
if crossings eq 0 or dc_sign_ok eq 0
  echo "lo_loop: loop gain has no usable 0 dB crossing"
  let margin = 0
  let unity = 0
end
echo "phase_margin_deg = $&margin"
echo "unity_gain_hz = $&unity"

* ---------------------------------------------------------------------------
* LO transient, 40 periods to settle and 20 to measure
* ---------------------------------------------------------------------------
save LOA LOB VDD vdd#branch
let t_stop = 60*period
let t_start = 40*period
tran 2p $&t_stop $&t_start 2p
linearize LOA LOB VDD vdd#branch
let swing_a = vecmax(v(LOA)) - vecmin(v(LOA))
let swing_b = vecmax(v(LOB)) - vecmin(v(LOB))
let swing = swing_a
if swing_b lt swing_a
  let swing = swing_b
end
let middle_a = (vecmax(v(LOA)) + vecmin(v(LOA)))/2
let middle_b = (vecmax(v(LOB)) + vecmin(v(LOB)))/2
let duty_a = 100*mean(v(LOA) gt middle_a)
let duty_b = 100*mean(v(LOB) gt middle_b)
let power_mw = -1000*mean(v(VDD)*vdd#branch)
echo "lo_swing_v = $&swing"
echo "LOA, LOB duty cycle (%) $&duty_a $&duty_b"
let duty_error_pct = abs(duty_a - 50)
if abs(duty_b - 50) gt duty_error_pct
  let duty_error_pct = abs(duty_b - 50)
end
echo "duty_error_pct = $&duty_error_pct"
echo "buffer power (mW) $&power_mw"
let sim_time_ns = time[length(time)-1]*1e9
echo "sim_time_ns = $&sim_time_ns"
.endc

.end
