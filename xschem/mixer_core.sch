v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
mixer_core.sch   Four triode-load mixing sections
---------------------------------------------------------------------------} -600 -820 0 0 0.3 0.3 {}
T {ports} -600 -600 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -500 0 0 {name=p3 lab=RFP}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=RFN}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=LOA}
C {iopin.sym} -560 -410 0 0 {name=p6 lab=LOB}
C {iopin.sym} -560 -380 0 0 {name=p7 lab=VBN}
C {iopin.sym} -560 -350 0 0 {name=p8 lab=VBP}
C {iopin.sym} -560 -320 0 0 {name=p9 lab=C1}
C {iopin.sym} -560 -290 0 0 {name=p10 lab=C2}
C {iopin.sym} -560 -260 0 0 {name=p11 lab=C3}
C {iopin.sym} -560 -230 0 0 {name=p12 lab=C4}
C {iopin.sym} -560 -200 0 0 {name=p13 lab=SECM}
T {RF coupling and gate bias} -300 -600 0 0 0.3 0.3 {}
T {2 pF, one per RF pin, so each pin drives two RF gates;
two 22 um plates, as the generator stops at 30 um} -300 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -480 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -260 -510 0 0 {name=l1 sig_type=std_logic lab=RFP}
C {lab_pin.sym} -260 -450 0 0 {name=l2 sig_type=std_logic lab=GRP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -480 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -160 -510 0 0 {name=l3 sig_type=std_logic lab=RFN}
C {lab_pin.sym} -160 -450 0 0 {name=l4 sig_type=std_logic lab=GRN}
T {21 kohm: a shared gate node per pin, so the
resistor noise reaches both outputs alike} -300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -260 -320 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 -350 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -260 -290 0 0 {name=l6 sig_type=std_logic lab=GRP}
C {lab_pin.sym} -280 -320 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -160 -320 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -160 -350 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -160 -290 0 0 {name=l9 sig_type=std_logic lab=GRN}
C {lab_pin.sym} -180 -320 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {LO coupling and gate bias} 100 -600 0 0 0.3 0.3 {}
T {1 pF into two 60 um load gates: about
0.45 V of LO on each gate from a rail-to-rail LOA} 100 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -480 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 140 -510 0 0 {name=l11 sig_type=std_logic lab=LOA}
C {lab_pin.sym} 140 -450 0 0 {name=l12 sig_type=std_logic lab=GLA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -480 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -510 0 0 {name=l13 sig_type=std_logic lab=LOB}
C {lab_pin.sym} 240 -450 0 0 {name=l14 sig_type=std_logic lab=GLB}
T {21 kohm, far above the gate reactance at 1450 MHz} 100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 140 -320 0 0 {name=R3 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 -350 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 140 -290 0 0 {name=l16 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 120 -320 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 -320 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -350 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 -290 0 0 {name=l19 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 220 -320 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {PMOS triode loads} -300 -180 0 0 0.3 0.3 {}
T {60/0.35: about 300 ohm at 0.95 mA, and the LO swing
moves it from near cut-off to deep triode} -300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -60 0 0 {name=M5 L=0.35 W=60 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -90 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -60 0 0 {name=l22 sig_type=std_logic lab=GLA}
C {lab_pin.sym} -220 -30 0 1 {name=l23 sig_type=std_logic lab=C1}
C {lab_pin.sym} -220 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -60 -60 0 0 {name=M6 L=0.35 W=60 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -90 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -60 0 0 {name=l26 sig_type=std_logic lab=GLB}
C {lab_pin.sym} -40 -30 0 1 {name=l27 sig_type=std_logic lab=C2}
C {lab_pin.sym} -40 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -60 0 0 {name=M7 L=0.35 W=60 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 -90 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 0 {name=l30 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 140 -30 0 1 {name=l31 sig_type=std_logic lab=C3}
C {lab_pin.sym} 140 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M8 L=0.35 W=60 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -90 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -60 0 0 {name=l34 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 320 -30 0 1 {name=l35 sig_type=std_logic lab=C4}
C {lab_pin.sym} 320 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {RF devices} -300 60 0 0 0.3 0.3 {}
T {80/0.18 in 16 fingers: 13.8 mS at 0.96 mA, gm/I 14 at tt.
Wide for gm/I, so the node can stay above vdsat + 0.1 V.
L 0.18 cuts the output conductance that loads the node
at L 0.15 and gains 1 dB or more at every corner} -300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 200 0 0 {name=M1 L=0.18 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 170 0 1 {name=l37 sig_type=std_logic lab=C1}
C {lab_pin.sym} -260 200 0 0 {name=l38 sig_type=std_logic lab=GRP}
C {lab_pin.sym} -220 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 200 0 0 {name=M2 L=0.18 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 170 0 1 {name=l41 sig_type=std_logic lab=C2}
C {lab_pin.sym} -80 200 0 0 {name=l42 sig_type=std_logic lab=GRN}
C {lab_pin.sym} -40 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 200 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=M3 L=0.18 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 140 170 0 1 {name=l45 sig_type=std_logic lab=C3}
C {lab_pin.sym} 100 200 0 0 {name=l46 sig_type=std_logic lab=GRP}
C {lab_pin.sym} 140 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M4 L=0.18 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l49 sig_type=std_logic lab=C4}
C {lab_pin.sym} 280 200 0 0 {name=l50 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 320 230 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {section mean for the load loop} 500 -600 0 0 0.3 0.3 {}
T {50 kohm each: 0.6 % of the node conductance, and its
4kT/R is 1/40 of the RF device noise at the node} 500 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 -480 0 0 {name=R5 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -510 0 0 {name=l69 sig_type=std_logic lab=C1}
C {lab_pin.sym} 540 -450 0 0 {name=l70 sig_type=std_logic lab=SECM}
C {lab_pin.sym} 520 -480 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 -480 0 0 {name=R6 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -510 0 0 {name=l72 sig_type=std_logic lab=C2}
C {lab_pin.sym} 640 -450 0 0 {name=l73 sig_type=std_logic lab=SECM}
C {lab_pin.sym} 620 -480 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 -480 0 0 {name=R7 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 -510 0 0 {name=l75 sig_type=std_logic lab=C3}
C {lab_pin.sym} 740 -450 0 0 {name=l76 sig_type=std_logic lab=SECM}
C {lab_pin.sym} 720 -480 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -480 0 0 {name=R8 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -510 0 0 {name=l78 sig_type=std_logic lab=C4}
C {lab_pin.sym} 840 -450 0 0 {name=l79 sig_type=std_logic lab=SECM}
C {lab_pin.sym} 820 -480 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {1 pF: 12.7 MHz with the four resistors, above the loop's
unity gain, and the LO second harmonic 230 times down} 500 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -320 0 0 {name=C13 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -350 0 0 {name=l81 sig_type=std_logic lab=SECM}
C {lab_pin.sym} 540 -290 0 0 {name=l82 sig_type=std_logic lab=VSS}
