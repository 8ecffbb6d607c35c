v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* lo_buffer.sch   Self-biased inverter LO buffer
* ---------------------------------------------------------------------------
* typed out by gen_lo_buffer.py, which is the source to edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -740 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -720 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 -700 0 0 {name=p4 lab=LOP}
C {iopin.sym} -300 -680 0 0 {name=p5 lab=LON}
C {iopin.sym} -300 -660 0 0 {name=p6 lab=LOA}
C {iopin.sym} -300 -640 0 0 {name=p7 lab=LOB}
T {Enable inverter} 2900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -420 0 0 {name=MENP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 3020 -390 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 3020 -420 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 2980 -420 0 0 {name=l4 lab=EN}
T {static level, minimum size} 2940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -270 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 3020 -210 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 3020 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 2980 -240 0 0 {name=l8 lab=EN}
T {static level, minimum size} 2940 -195 0 0 0.2 0.2 {}
T {Phase A, LOP to LOA} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -420 0 0 {name=CINA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -450 0 1 {name=l9 lab=in_a}
C {lab_pin.sym} 60 -390 0 1 {name=l10 lab=LOP}
T {about 1 pF, 3x the inverter gate} 0 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -420 0 0 {name=MCA L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -450 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 380 -390 0 1 {name=l12 lab=in_a}
C {lab_pin.sym} 380 -420 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 340 -420 0 0 {name=l14 lab=EN}
T {clamp, input under 1.8 V at EN low} 300 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -420 0 0 {name=MPA L=0.35 W=88 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -450 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 740 -390 0 1 {name=l16 lab=LOA}
C {lab_pin.sym} 740 -420 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 700 -420 0 0 {name=l18 lab=in_a}
T {pull-up, 4.4x MN centres duty cycle} 660 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -240 0 0 {name=MNA L=0.15 W=20 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -270 0 1 {name=l19 lab=LOA}
C {lab_pin.sym} 740 -210 0 1 {name=l20 lab=foot_a}
C {lab_pin.sym} 740 -240 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 700 -240 0 0 {name=l22 lab=in_a}
T {pull-down, full swing into 0.35 pF} 660 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -60 0 0 {name=MFA L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -90 0 1 {name=l23 lab=foot_a}
C {lab_pin.sym} 740 -30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 740 -60 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 700 -60 0 0 {name=l26 lab=EN}
T {footer, 2x MN for a small drop} 660 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 60 160 0 0 {name=R1A W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 60 130 0 1 {name=l27 lab=LOA}
C {lab_pin.sym} 60 190 0 1 {name=l28 lab=fb1_a}
C {lab_pin.sym} 40 160 0 0 {name=l29 lab=VSS}
T {25 kohm, 50 kohm feedback in all} 0 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 160 0 0 {name=MSNA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 130 0 1 {name=l30 lab=fb1_a}
C {lab_pin.sym} 380 190 0 1 {name=l31 lab=fb2_a}
C {lab_pin.sym} 380 160 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 340 160 0 0 {name=l33 lab=EN}
T {switch, mid-rail so low threshold} 300 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 160 0 0 {name=MSPA L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 130 0 1 {name=l34 lab=fb1_a}
C {lab_pin.sym} 740 190 0 1 {name=l35 lab=fb2_a}
C {lab_pin.sym} 740 160 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 700 160 0 0 {name=l37 lab=enb}
T {switch, mid-rail so low threshold} 660 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 160 0 0 {name=R2A W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 130 0 1 {name=l38 lab=fb2_a}
C {lab_pin.sym} 1080 190 0 1 {name=l39 lab=in_a}
C {lab_pin.sym} 1060 160 0 0 {name=l40 lab=VSS}
T {25 kohm, splits ripple from switch} 1020 205 0 0 0.2 0.2 {}
T {Phase B, LON to LOB} 1500 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -420 0 0 {name=CINB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -450 0 1 {name=l41 lab=in_b}
C {lab_pin.sym} 1560 -390 0 1 {name=l42 lab=LON}
T {about 1 pF, 3x the inverter gate} 1500 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -420 0 0 {name=MCB L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 -450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1880 -390 0 1 {name=l44 lab=in_b}
C {lab_pin.sym} 1880 -420 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1840 -420 0 0 {name=l46 lab=EN}
T {clamp, input under 1.8 V at EN low} 1800 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -420 0 0 {name=MPB L=0.35 W=88 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 -450 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2240 -390 0 1 {name=l48 lab=LOB}
C {lab_pin.sym} 2240 -420 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2200 -420 0 0 {name=l50 lab=in_b}
T {pull-up, 4.4x MN centres duty cycle} 2160 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 -240 0 0 {name=MNB L=0.15 W=20 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 -270 0 1 {name=l51 lab=LOB}
C {lab_pin.sym} 2240 -210 0 1 {name=l52 lab=foot_b}
C {lab_pin.sym} 2240 -240 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2200 -240 0 0 {name=l54 lab=in_b}
T {pull-down, full swing into 0.35 pF} 2160 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -60 0 0 {name=MFB L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 -90 0 1 {name=l55 lab=foot_b}
C {lab_pin.sym} 2240 -30 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2240 -60 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2200 -60 0 0 {name=l58 lab=EN}
T {footer, 2x MN for a small drop} 2160 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 160 0 0 {name=R1B W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 130 0 1 {name=l59 lab=LOB}
C {lab_pin.sym} 1560 190 0 1 {name=l60 lab=fb1_b}
C {lab_pin.sym} 1540 160 0 0 {name=l61 lab=VSS}
T {25 kohm, 50 kohm feedback in all} 1500 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 160 0 0 {name=MSNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 130 0 1 {name=l62 lab=fb1_b}
C {lab_pin.sym} 1880 190 0 1 {name=l63 lab=fb2_b}
C {lab_pin.sym} 1880 160 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1840 160 0 0 {name=l65 lab=EN}
T {switch, mid-rail so low threshold} 1800 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 160 0 0 {name=MSPB L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 130 0 1 {name=l66 lab=fb1_b}
C {lab_pin.sym} 2240 190 0 1 {name=l67 lab=fb2_b}
C {lab_pin.sym} 2240 160 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 2200 160 0 0 {name=l69 lab=enb}
T {switch, mid-rail so low threshold} 2160 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2580 160 0 0 {name=R2B W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2580 130 0 1 {name=l70 lab=fb2_b}
C {lab_pin.sym} 2580 190 0 1 {name=l71 lab=in_b}
C {lab_pin.sym} 2560 160 0 0 {name=l72 lab=VSS}
T {25 kohm, splits ripple from switch} 2520 205 0 0 0.2 0.2 {}
T {The feedback switch uses low-threshold devices because it sits at mid-rail,
where standard-threshold devices barely conduct at ss -20 C. With EN low the clamp
holds the input at VDD and the output floats to within 40 mV of VDD, so the switch
has almost no voltage across it, and the footer is in series with every path
from VDD to VSS.} -300 320 0 0 0.25 0.25 {}
