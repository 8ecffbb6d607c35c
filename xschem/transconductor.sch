v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
transconductor.sch   Complementary output pairs and diode loads
---------------------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
T {ports} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -630 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -600 0 0 {name=p3 lab=C1}
C {iopin.sym} -560 -570 0 0 {name=p4 lab=C2}
C {iopin.sym} -560 -540 0 0 {name=p5 lab=C3}
C {iopin.sym} -560 -510 0 0 {name=p6 lab=C4}
C {iopin.sym} -560 -480 0 0 {name=p7 lab=VGN}
C {iopin.sym} -560 -450 0 0 {name=p8 lab=VGP}
C {iopin.sym} -560 -420 0 0 {name=p9 lab=SETTLE}
C {iopin.sym} -560 -390 0 0 {name=p10 lab=OUTP}
C {iopin.sym} -560 -360 0 0 {name=p11 lab=OUTN}
T {gate coupling} -200 -760 0 0 0.3 0.3 {}
T {0.4 pF, over 10 times the 5/0.25 NMOS gate and its filter resistor end} -200 -730 0 0 0.2 0.2 {}
T {0.8 pF, about 20 times the 18/0.35 PMOS gate, so the IF Miller load costs under 1 dB} -200 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} -160 -620 0 0 {name=C1 model=cap_mim_m3_2 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -160 -650 0 0 {name=l1 lab=C1}
C {lab_pin.sym} -160 -590 0 0 {name=l2 lab=GN1}
C {sky130_fd_pr/cap_mim_m3_2.sym} -80 -620 0 0 {name=C2 model=cap_mim_m3_2 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -80 -650 0 0 {name=l3 lab=C1}
C {lab_pin.sym} -80 -590 0 0 {name=l4 lab=GP1}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 -620 0 0 {name=C3 model=cap_mim_m3_2 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -650 0 0 {name=l5 lab=C2}
C {lab_pin.sym} 0 -590 0 0 {name=l6 lab=GN2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 80 -620 0 0 {name=C4 model=cap_mim_m3_2 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -650 0 0 {name=l7 lab=C2}
C {lab_pin.sym} 80 -590 0 0 {name=l8 lab=GP2}
C {sky130_fd_pr/cap_mim_m3_2.sym} 160 -620 0 0 {name=C5 model=cap_mim_m3_2 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -650 0 0 {name=l9 lab=C3}
C {lab_pin.sym} 160 -590 0 0 {name=l10 lab=GN3}
C {sky130_fd_pr/cap_mim_m3_2.sym} 240 -620 0 0 {name=C6 model=cap_mim_m3_2 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -650 0 0 {name=l11 lab=C3}
C {lab_pin.sym} 240 -590 0 0 {name=l12 lab=GP3}
C {sky130_fd_pr/cap_mim_m3_2.sym} 320 -620 0 0 {name=C7 model=cap_mim_m3_2 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -650 0 0 {name=l13 lab=C4}
C {lab_pin.sym} 320 -590 0 0 {name=l14 lab=GN4}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 -620 0 0 {name=C8 model=cap_mim_m3_2 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -650 0 0 {name=l15 lab=C4}
C {lab_pin.sym} 400 -590 0 0 {name=l16 lab=GP4}
T {complementary pairs} -200 -520 0 0 0.3 0.3 {}
T {5/0.25 NMOS against 18/0.35 PMOS, near 0.2 mA with the LO running and 42 fF at the
section node; the NMOS width makes the pair's rectified ripple current close to zero, and
L 0.25 halves it against L 0.15. Higher current put both devices in triode at the ripple peaks} -200 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -300 0 0 {name=M1 L=0.25 W=5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} -120 -330 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -160 -300 0 0 {name=l18 lab=GN1}
C {lab_pin.sym} -120 -270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -120 -300 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -400 0 0 {name=M2 L=0.35 W=18 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} -120 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -160 -400 0 0 {name=l22 lab=GP1}
C {lab_pin.sym} -120 -370 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} -120 -400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -300 0 0 {name=M3 L=0.25 W=5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 40 -330 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 0 -300 0 0 {name=l26 lab=GN2}
C {lab_pin.sym} 40 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 40 -300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -400 0 0 {name=M4 L=0.35 W=18 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} 40 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 0 -400 0 0 {name=l30 lab=GP2}
C {lab_pin.sym} 40 -370 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 40 -400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -300 0 0 {name=M5 L=0.25 W=5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 200 -330 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 160 -300 0 0 {name=l34 lab=GN3}
C {lab_pin.sym} 200 -270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 200 -300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -400 0 0 {name=M6 L=0.35 W=18 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} 200 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 160 -400 0 0 {name=l38 lab=GP3}
C {lab_pin.sym} 200 -370 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 200 -400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -300 0 0 {name=M7 L=0.25 W=5 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 360 -330 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 320 -300 0 0 {name=l42 lab=GN4}
C {lab_pin.sym} 360 -270 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 360 -300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -400 0 0 {name=M8 L=0.35 W=18 nf=2 model=pfet_01v8_lvt}
C {lab_pin.sym} 360 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 320 -400 0 0 {name=l46 lab=GP4}
C {lab_pin.sym} 360 -370 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 360 -400 0 1 {name=l48 lab=VDD}
T {gate bias elements} -200 -200 0 0 0.3 0.3 {}
T {anti-series pfet_01v8 pseudo-resistors, wells on their sources, far above 150 Mohm
near zero bias and odd in voltage, so gate ripple pumps no charge} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 -60 0 0 {name=M9 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} -120 -90 0 1 {name=l49 lab=SN1}
C {lab_pin.sym} -160 -60 0 0 {name=l50 lab=XN1}
C {lab_pin.sym} -120 -30 0 1 {name=l51 lab=XN1}
C {lab_pin.sym} -120 -60 0 1 {name=l52 lab=SN1}
C {sky130_fd_pr/pfet_01v8.sym} -140 40 0 0 {name=M10 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} -120 10 0 1 {name=l53 lab=VGN}
C {lab_pin.sym} -160 40 0 0 {name=l54 lab=XN1}
C {lab_pin.sym} -120 70 0 1 {name=l55 lab=XN1}
C {lab_pin.sym} -120 40 0 1 {name=l56 lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} 20 -60 0 0 {name=M11 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 40 -90 0 1 {name=l57 lab=SP1}
C {lab_pin.sym} 0 -60 0 0 {name=l58 lab=XP1}
C {lab_pin.sym} 40 -30 0 1 {name=l59 lab=XP1}
C {lab_pin.sym} 40 -60 0 1 {name=l60 lab=SP1}
C {sky130_fd_pr/pfet_01v8.sym} 20 40 0 0 {name=M12 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 40 10 0 1 {name=l61 lab=VGP}
C {lab_pin.sym} 0 40 0 0 {name=l62 lab=XP1}
C {lab_pin.sym} 40 70 0 1 {name=l63 lab=XP1}
C {lab_pin.sym} 40 40 0 1 {name=l64 lab=VGP}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=M13 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 200 -90 0 1 {name=l65 lab=SN2}
C {lab_pin.sym} 160 -60 0 0 {name=l66 lab=XN2}
C {lab_pin.sym} 200 -30 0 1 {name=l67 lab=XN2}
C {lab_pin.sym} 200 -60 0 1 {name=l68 lab=SN2}
C {sky130_fd_pr/pfet_01v8.sym} 180 40 0 0 {name=M14 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 200 10 0 1 {name=l69 lab=VGN}
C {lab_pin.sym} 160 40 0 0 {name=l70 lab=XN2}
C {lab_pin.sym} 200 70 0 1 {name=l71 lab=XN2}
C {lab_pin.sym} 200 40 0 1 {name=l72 lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} 340 -60 0 0 {name=M15 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 360 -90 0 1 {name=l73 lab=SP2}
C {lab_pin.sym} 320 -60 0 0 {name=l74 lab=XP2}
C {lab_pin.sym} 360 -30 0 1 {name=l75 lab=XP2}
C {lab_pin.sym} 360 -60 0 1 {name=l76 lab=SP2}
C {sky130_fd_pr/pfet_01v8.sym} 340 40 0 0 {name=M16 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 360 10 0 1 {name=l77 lab=VGP}
C {lab_pin.sym} 320 40 0 0 {name=l78 lab=XP2}
C {lab_pin.sym} 360 70 0 1 {name=l79 lab=XP2}
C {lab_pin.sym} 360 40 0 1 {name=l80 lab=VGP}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=M17 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 520 -90 0 1 {name=l81 lab=SN3}
C {lab_pin.sym} 480 -60 0 0 {name=l82 lab=XN3}
C {lab_pin.sym} 520 -30 0 1 {name=l83 lab=XN3}
C {lab_pin.sym} 520 -60 0 1 {name=l84 lab=SN3}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=M18 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 520 10 0 1 {name=l85 lab=VGN}
C {lab_pin.sym} 480 40 0 0 {name=l86 lab=XN3}
C {lab_pin.sym} 520 70 0 1 {name=l87 lab=XN3}
C {lab_pin.sym} 520 40 0 1 {name=l88 lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} 660 -60 0 0 {name=M19 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 680 -90 0 1 {name=l89 lab=SP3}
C {lab_pin.sym} 640 -60 0 0 {name=l90 lab=XP3}
C {lab_pin.sym} 680 -30 0 1 {name=l91 lab=XP3}
C {lab_pin.sym} 680 -60 0 1 {name=l92 lab=SP3}
C {sky130_fd_pr/pfet_01v8.sym} 660 40 0 0 {name=M20 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 680 10 0 1 {name=l93 lab=VGP}
C {lab_pin.sym} 640 40 0 0 {name=l94 lab=XP3}
C {lab_pin.sym} 680 70 0 1 {name=l95 lab=XP3}
C {lab_pin.sym} 680 40 0 1 {name=l96 lab=VGP}
C {sky130_fd_pr/pfet_01v8.sym} 820 -60 0 0 {name=M21 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 840 -90 0 1 {name=l97 lab=SN4}
C {lab_pin.sym} 800 -60 0 0 {name=l98 lab=XN4}
C {lab_pin.sym} 840 -30 0 1 {name=l99 lab=XN4}
C {lab_pin.sym} 840 -60 0 1 {name=l100 lab=SN4}
C {sky130_fd_pr/pfet_01v8.sym} 820 40 0 0 {name=M22 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 840 10 0 1 {name=l101 lab=VGN}
C {lab_pin.sym} 800 40 0 0 {name=l102 lab=XN4}
C {lab_pin.sym} 840 70 0 1 {name=l103 lab=XN4}
C {lab_pin.sym} 840 40 0 1 {name=l104 lab=VGN}
C {sky130_fd_pr/pfet_01v8.sym} 980 -60 0 0 {name=M23 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1000 -90 0 1 {name=l105 lab=SP4}
C {lab_pin.sym} 960 -60 0 0 {name=l106 lab=XP4}
C {lab_pin.sym} 1000 -30 0 1 {name=l107 lab=XP4}
C {lab_pin.sym} 1000 -60 0 1 {name=l108 lab=SP4}
C {sky130_fd_pr/pfet_01v8.sym} 980 40 0 0 {name=M24 L=1 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} 1000 10 0 1 {name=l109 lab=VGP}
C {lab_pin.sym} 960 40 0 0 {name=l110 lab=XP4}
C {lab_pin.sym} 1000 70 0 1 {name=l111 lab=XP4}
C {lab_pin.sym} 1000 40 0 1 {name=l112 lab=VGP}
T {fast-settle switches} -200 140 0 0 0.3 0.3 {}
T {0.42/0.35 pfet_01v8_lvt, on while SETTLE is high: a standard-threshold switch barely conducts at VGP at ss -20 C,
and a larger one injects charge enough to move a 0.1 pF gate by 2 %; wells on the bias side} -200 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 260 0 0 {name=M25 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} -120 230 0 1 {name=l113 lab=VGN}
C {lab_pin.sym} -160 260 0 0 {name=l114 lab=SETTLEB}
C {lab_pin.sym} -120 290 0 1 {name=l115 lab=SN1}
C {lab_pin.sym} -120 260 0 1 {name=l116 lab=VGN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 260 0 0 {name=M26 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 40 230 0 1 {name=l117 lab=VGP}
C {lab_pin.sym} 0 260 0 0 {name=l118 lab=SETTLEB}
C {lab_pin.sym} 40 290 0 1 {name=l119 lab=SP1}
C {lab_pin.sym} 40 260 0 1 {name=l120 lab=VGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 260 0 0 {name=M27 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 200 230 0 1 {name=l121 lab=VGN}
C {lab_pin.sym} 160 260 0 0 {name=l122 lab=SETTLEB}
C {lab_pin.sym} 200 290 0 1 {name=l123 lab=SN2}
C {lab_pin.sym} 200 260 0 1 {name=l124 lab=VGN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 260 0 0 {name=M28 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 360 230 0 1 {name=l125 lab=VGP}
C {lab_pin.sym} 320 260 0 0 {name=l126 lab=SETTLEB}
C {lab_pin.sym} 360 290 0 1 {name=l127 lab=SP2}
C {lab_pin.sym} 360 260 0 1 {name=l128 lab=VGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 260 0 0 {name=M29 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 520 230 0 1 {name=l129 lab=VGN}
C {lab_pin.sym} 480 260 0 0 {name=l130 lab=SETTLEB}
C {lab_pin.sym} 520 290 0 1 {name=l131 lab=SN3}
C {lab_pin.sym} 520 260 0 1 {name=l132 lab=VGN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 260 0 0 {name=M30 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 680 230 0 1 {name=l133 lab=VGP}
C {lab_pin.sym} 640 260 0 0 {name=l134 lab=SETTLEB}
C {lab_pin.sym} 680 290 0 1 {name=l135 lab=SP3}
C {lab_pin.sym} 680 260 0 1 {name=l136 lab=VGP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 260 0 0 {name=M31 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 840 230 0 1 {name=l137 lab=VGN}
C {lab_pin.sym} 800 260 0 0 {name=l138 lab=SETTLEB}
C {lab_pin.sym} 840 290 0 1 {name=l139 lab=SN4}
C {lab_pin.sym} 840 260 0 1 {name=l140 lab=VGN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 260 0 0 {name=M32 L=0.35 W=0.42 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 1000 230 0 1 {name=l141 lab=VGP}
C {lab_pin.sym} 960 260 0 0 {name=l142 lab=SETTLEB}
C {lab_pin.sym} 1000 290 0 1 {name=l143 lab=SP4}
C {lab_pin.sym} 1000 260 0 1 {name=l144 lab=VGP}
T {gate filter resistors} 1200 -200 0 0 0.3 0.3 {}
T {0.2 Mohm between each gate and its bias elements, so the settle switch and the
pseudo-resistors see a small part of the 0.4 V LO ripple and do not rectify it;
with 0.57 pF at a PMOS gate it still settles in 0.13 us} 1200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 -60 0 0 {name=RFN1 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 -90 0 0 {name=l200 lab=GN1}
C {lab_pin.sym} 1220 -30 0 0 {name=l201 lab=SN1}
C {lab_pin.sym} 1200 -60 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 -60 0 0 {name=RFP1 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -90 0 0 {name=l203 lab=GP1}
C {lab_pin.sym} 1340 -30 0 0 {name=l204 lab=SP1}
C {lab_pin.sym} 1320 -60 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1460 -60 0 0 {name=RFN2 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 -90 0 0 {name=l206 lab=GN2}
C {lab_pin.sym} 1460 -30 0 0 {name=l207 lab=SN2}
C {lab_pin.sym} 1440 -60 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1580 -60 0 0 {name=RFP2 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1580 -90 0 0 {name=l209 lab=GP2}
C {lab_pin.sym} 1580 -30 0 0 {name=l210 lab=SP2}
C {lab_pin.sym} 1560 -60 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 -60 0 0 {name=RFN3 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -90 0 0 {name=l212 lab=GN3}
C {lab_pin.sym} 1700 -30 0 0 {name=l213 lab=SN3}
C {lab_pin.sym} 1680 -60 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 -60 0 0 {name=RFP3 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -90 0 0 {name=l215 lab=GP3}
C {lab_pin.sym} 1820 -30 0 0 {name=l216 lab=SP3}
C {lab_pin.sym} 1800 -60 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1940 -60 0 0 {name=RFN4 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1940 -90 0 0 {name=l218 lab=GN4}
C {lab_pin.sym} 1940 -30 0 0 {name=l219 lab=SN4}
C {lab_pin.sym} 1920 -60 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2060 -60 0 0 {name=RFP4 W=0.35 L=213 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -90 0 0 {name=l221 lab=GP4}
C {lab_pin.sym} 2060 -30 0 0 {name=l222 lab=SP4}
C {lab_pin.sym} 2040 -60 0 0 {name=l223 lab=VSS}
T {filter node capacitors} 1200 40 0 0 0.3 0.3 {}
T {20 fF from each filter node to its bias: the settle switch and the pseudo-resistors rectified the
LO ripple that the filter resistor alone leaves there, and moved the PMOS gates by 28 mV at ff 85 C;
53 fF cost 0.7 dB of gain, because the capacitor loads the gate at the IF} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 160 0 0 {name=C13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l234 lab=SN1}
C {lab_pin.sym} 1220 190 0 0 {name=l235 lab=VGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 160 0 0 {name=C14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 130 0 0 {name=l236 lab=SP1}
C {lab_pin.sym} 1340 190 0 0 {name=l237 lab=VGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 160 0 0 {name=C15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l238 lab=SN2}
C {lab_pin.sym} 1460 190 0 0 {name=l239 lab=VGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 160 0 0 {name=C16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l240 lab=SP2}
C {lab_pin.sym} 1580 190 0 0 {name=l241 lab=VGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 160 0 0 {name=C17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 0 {name=l242 lab=SN3}
C {lab_pin.sym} 1700 190 0 0 {name=l243 lab=VGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 160 0 0 {name=C18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 0 {name=l244 lab=SP3}
C {lab_pin.sym} 1820 190 0 0 {name=l245 lab=VGP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 160 0 0 {name=C19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1940 130 0 0 {name=l246 lab=SN4}
C {lab_pin.sym} 1940 190 0 0 {name=l247 lab=VGN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 160 0 0 {name=C20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 130 0 0 {name=l248 lab=SP4}
C {lab_pin.sym} 2060 190 0 0 {name=l249 lab=VGP}
T {settle inverter} -200 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -140 420 0 0 {name=M33 L=0.15 W=0.42 nf=1 model=pfet_01v8}
C {lab_pin.sym} -120 390 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -160 420 0 0 {name=l146 lab=SETTLE}
C {lab_pin.sym} -120 450 0 1 {name=l147 lab=SETTLEB}
C {lab_pin.sym} -120 420 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -140 520 0 0 {name=M34 L=0.15 W=0.42 nf=1 model=nfet_01v8}
C {lab_pin.sym} -120 490 0 1 {name=l149 lab=SETTLEB}
C {lab_pin.sym} -160 520 0 0 {name=l150 lab=SETTLE}
C {lab_pin.sym} -120 550 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} -120 520 0 1 {name=l152 lab=VSS}
T {complementary diode loads} 300 360 0 0 0.3 0.3 {}
T {small, so they only set the common mode; their conductance stays under 1/RLOAD
at ff 85 C and 1.44 V, and they are nearly off at ss -20 C} 300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 500 0 0 {name=M35 L=0.35 W=1.5 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 360 470 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 320 500 0 0 {name=l154 lab=OUTP}
C {lab_pin.sym} 360 530 0 1 {name=l155 lab=OUTP}
C {lab_pin.sym} 360 500 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 600 0 0 {name=M36 L=0.25 W=0.42 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 360 570 0 1 {name=l157 lab=OUTP}
C {lab_pin.sym} 320 600 0 0 {name=l158 lab=OUTP}
C {lab_pin.sym} 360 630 0 1 {name=l159 lab=FP}
C {lab_pin.sym} 360 600 0 1 {name=l160 lab=VSS}
T {enable foot: VGN falls to VSS with EN low; wide, so its channel noise stays small} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=M37 L=0.15 W=20 nf=4 model=nfet_01v8}
C {lab_pin.sym} 360 670 0 1 {name=l161 lab=FP}
C {lab_pin.sym} 320 700 0 0 {name=l162 lab=VGN}
C {lab_pin.sym} 360 730 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 360 700 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 500 0 0 {name=M38 L=0.35 W=1.5 nf=1 model=pfet_01v8_lvt}
C {lab_pin.sym} 660 470 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l166 lab=OUTN}
C {lab_pin.sym} 660 530 0 1 {name=l167 lab=OUTN}
C {lab_pin.sym} 660 500 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 600 0 0 {name=M39 L=0.25 W=0.42 nf=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 660 570 0 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 620 600 0 0 {name=l170 lab=OUTN}
C {lab_pin.sym} 660 630 0 1 {name=l171 lab=FN}
C {lab_pin.sym} 660 600 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=M40 L=0.15 W=20 nf=4 model=nfet_01v8}
C {lab_pin.sym} 660 670 0 1 {name=l173 lab=FN}
C {lab_pin.sym} 620 700 0 0 {name=l174 lab=VGN}
C {lab_pin.sym} 660 730 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 660 700 0 1 {name=l176 lab=VSS}
T {load resistor} 1200 360 0 0 0.3 0.3 {}
T {two 17 kohm res_high_po in parallel, 8.7 kohm, of the width of RREF so that Gm R
tracks the reference; most of the differential load, because a diode alone limits IIP3} 1200 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 500 0 0 {name=RL1 W=0.35 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1220 470 0 0 {name=l224 lab=OUTP}
C {lab_pin.sym} 1220 530 0 0 {name=l225 lab=OUTN}
C {lab_pin.sym} 1200 500 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1340 500 0 0 {name=RL2 W=0.35 L=16.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 470 0 0 {name=l227 lab=OUTP}
C {lab_pin.sym} 1340 530 0 0 {name=l228 lab=OUTN}
C {lab_pin.sym} 1320 500 0 0 {name=l229 lab=VSS}
T {second-harmonic filter} 1500 360 0 0 0.3 0.3 {}
T {1 pF from each output to VSS: the pairs' second-order ripple current adds at OUTP
and OUTN in common, and without it swung them by 0.19 V at 2.9 GHz} 1500 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 500 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 470 0 0 {name=l230 lab=OUTP}
C {lab_pin.sym} 1540 530 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 500 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 470 0 0 {name=l232 lab=OUTN}
C {lab_pin.sym} 1640 530 0 0 {name=l233 lab=VSS}
