v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
if_buffer.sch   AC-coupled source followers driving the IF pins
---------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {ports} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -630 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -600 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -560 -570 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -560 -540 0 0 {name=p5 lab=VBF}
C {iopin.sym} -560 -510 0 0 {name=p6 lab=VBG}
C {iopin.sym} -560 -480 0 0 {name=p7 lab=SETTLE}
C {iopin.sym} -560 -450 0 0 {name=p8 lab=IFP}
C {iopin.sym} -560 -420 0 0 {name=p9 lab=IFN}
T {output coupling} -200 -760 0 0 0.3 0.3 {}
T {2 pF: the follower gate is bootstrapped, so the divider stays near 0.98;
two 22 um plates each, since the MIM generator stops at 30 um} -200 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -620 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -160 -650 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -160 -590 0 0 {name=l2 lab=GFP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -620 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -60 -650 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} -60 -590 0 0 {name=l4 lab=GFN}
T {gate bias elements} 200 -760 0 0 0.3 0.3 {}
T {anti-series pfet_01v8 pseudo-resistors from VBG} 200 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -660 0 0 {name=M1 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 260 -690 0 1 {name=l5 lab=GFP}
C {lab_pin.sym} 220 -660 0 0 {name=l6 lab=XFP}
C {lab_pin.sym} 260 -630 0 1 {name=l7 lab=XFP}
C {lab_pin.sym} 260 -660 0 1 {name=l8 lab=GFP}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=M2 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 260 -590 0 1 {name=l9 lab=VBG}
C {lab_pin.sym} 220 -560 0 0 {name=l10 lab=XFP}
C {lab_pin.sym} 260 -530 0 1 {name=l11 lab=XFP}
C {lab_pin.sym} 260 -560 0 1 {name=l12 lab=VBG}
C {sky130_fd_pr/pfet_01v8.sym} 400 -660 0 0 {name=M3 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 420 -690 0 1 {name=l13 lab=GFN}
C {lab_pin.sym} 380 -660 0 0 {name=l14 lab=XFN}
C {lab_pin.sym} 420 -630 0 1 {name=l15 lab=XFN}
C {lab_pin.sym} 420 -660 0 1 {name=l16 lab=GFN}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M4 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 420 -590 0 1 {name=l17 lab=VBG}
C {lab_pin.sym} 380 -560 0 0 {name=l18 lab=XFN}
C {lab_pin.sym} 420 -530 0 1 {name=l19 lab=XFN}
C {lab_pin.sym} 420 -560 0 1 {name=l20 lab=VBG}
T {fast-settle switches} 600 -760 0 0 0.3 0.3 {}
T {1/0.35 pfet_01v8_lvt: charges 2 pF within SETTLE at ss -20 C, where a
standard-threshold switch did not; wells on VBG} 600 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -660 0 0 {name=M5 L=0.35 W=1 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 660 -690 0 1 {name=l21 lab=VBG}
C {lab_pin.sym} 620 -660 0 0 {name=l22 lab=SETTLEB}
C {lab_pin.sym} 660 -630 0 1 {name=l23 lab=GFP}
C {lab_pin.sym} 660 -660 0 1 {name=l24 lab=VBG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -660 0 0 {name=M6 L=0.35 W=1 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 820 -690 0 1 {name=l25 lab=VBG}
C {lab_pin.sym} 780 -660 0 0 {name=l26 lab=SETTLEB}
C {lab_pin.sym} 820 -630 0 1 {name=l27 lab=GFN}
C {lab_pin.sym} 820 -660 0 1 {name=l28 lab=VBG}
T {settle inverter} 600 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -480 0 0 {name=M7 L=0.15 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 660 -510 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 -480 0 0 {name=l30 lab=SETTLE}
C {lab_pin.sym} 660 -450 0 1 {name=l31 lab=SETTLEB}
C {lab_pin.sym} 660 -480 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 -380 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} 660 -410 0 1 {name=l33 lab=SETTLEB}
C {lab_pin.sym} 620 -380 0 0 {name=l34 lab=SETTLE}
C {lab_pin.sym} 660 -350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 660 -380 0 1 {name=l36 lab=VSS}
T {enable from VBG} 900 -560 0 0 0.3 0.3 {}
T {VBG sits near 1 V when enabled and at VSS when not;
the long pull-up loses to the NMOS at every corner} 900 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -440 0 0 {name=M9 L=2 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 960 -470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 -440 0 0 {name=l38 lab=VBG}
C {lab_pin.sym} 960 -410 0 1 {name=l39 lab=ENB}
C {lab_pin.sym} 960 -440 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 -340 0 0 {name=M10 L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} 960 -370 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 920 -340 0 0 {name=l42 lab=VBG}
C {lab_pin.sym} 960 -310 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 960 -340 0 1 {name=l44 lab=VSS}
T {drain switches} -200 -300 0 0 0.3 0.3 {}
T {pfet_01v8, off with EN low so no follower conducts into the IF load} -200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -180 0 0 {name=M11 L=0.15 W=10 nf=2 model=pfet_01v8}
C {lab_pin.sym} -120 -210 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -160 -180 0 0 {name=l46 lab=ENB}
C {lab_pin.sym} -120 -150 0 1 {name=l47 lab=DP}
C {lab_pin.sym} -120 -180 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 -180 0 0 {name=M12 L=0.15 W=10 nf=2 model=pfet_01v8}
C {lab_pin.sym} 180 -210 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 140 -180 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 180 -150 0 1 {name=l51 lab=DN}
C {lab_pin.sym} 180 -180 0 1 {name=l52 lab=VDD}
T {followers} -200 -80 0 0 0.3 0.3 {}
T {40/0.5: 20 um2 for low offset, and gm near 3 mS into 10 kohm and 1 pF} -200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 40 0 0 {name=M13 L=0.5 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} -120 10 0 1 {name=l53 lab=DP}
C {lab_pin.sym} -160 40 0 0 {name=l54 lab=GFP}
C {lab_pin.sym} -120 70 0 1 {name=l55 lab=IFP}
C {lab_pin.sym} -120 40 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 40 0 0 {name=M14 L=0.5 W=40 nf=8 model=nfet_01v8_lvt}
C {lab_pin.sym} 180 10 0 1 {name=l57 lab=DN}
C {lab_pin.sym} 140 40 0 0 {name=l58 lab=GFN}
C {lab_pin.sym} 180 70 0 1 {name=l59 lab=IFN}
C {lab_pin.sym} 180 40 0 1 {name=l60 lab=VSS}
T {sinks} -200 140 0 0 0.3 0.3 {}
T {10/2: 20 um2 for low offset, about 100 uA from VBF} -200 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 260 0 0 {name=M15 L=2 W=10 nf=2 model=nfet_01v8_lvt}
C {lab_pin.sym} -120 230 0 1 {name=l61 lab=IFP}
C {lab_pin.sym} -160 260 0 0 {name=l62 lab=VBF}
C {lab_pin.sym} -120 290 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -120 260 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 260 0 0 {name=M16 L=2 W=10 nf=2 model=nfet_01v8_lvt}
C {lab_pin.sym} 180 230 0 1 {name=l65 lab=IFN}
C {lab_pin.sym} 140 260 0 0 {name=l66 lab=VBF}
C {lab_pin.sym} 180 290 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 180 260 0 1 {name=l68 lab=VSS}
