v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bias.sch   Beta-multiplier reference and replicas
---------------------------------------------------------------------------
typed out by gen_bias.py, which is the source to edit} -800 -1300 0 0 0.3 0.3 {}
T {ports} -800 -1150 0 0 0.3 0.3 {}
C {iopin.sym} -760 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -760 -1070 0 0 {name=p2 lab=VSS}
C {iopin.sym} -760 -1040 0 0 {name=p3 lab=EN}
C {iopin.sym} -760 -1010 0 0 {name=p4 lab=SECM}
C {iopin.sym} -760 -980 0 0 {name=p5 lab=VBN}
C {iopin.sym} -760 -950 0 0 {name=p6 lab=VBP}
C {iopin.sym} -760 -920 0 0 {name=p7 lab=VGN}
C {iopin.sym} -760 -890 0 0 {name=p8 lab=VGP}
C {iopin.sym} -760 -860 0 0 {name=p9 lab=VBF}
C {iopin.sym} -760 -830 0 0 {name=p10 lab=VBG}
C {iopin.sym} -760 -800 0 0 {name=p11 lab=SETTLE}
T {enable logic} -260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -1020 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -1050 0 1 {name=l_MEN1_d lab=enb}
C {lab_pin.sym} -220 -1020 0 0 {name=l_MEN1_g lab=EN}
C {lab_pin.sym} -180 -990 0 1 {name=l_MEN1_s lab=VSS}
C {lab_pin.sym} -180 -1020 0 1 {name=l_MEN1_b lab=VSS}
T {EN input inverter, one small gate on the pin} -110 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -900 0 0 {name=MEP1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -870 0 1 {name=l_MEP1_d lab=enb}
C {lab_pin.sym} -220 -900 0 0 {name=l_MEP1_g lab=EN}
C {lab_pin.sym} -180 -930 0 1 {name=l_MEP1_s lab=VDD}
C {lab_pin.sym} -180 -900 0 1 {name=l_MEP1_b lab=VDD}
T {EN input inverter} -110 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -780 0 0 {name=MEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -810 0 1 {name=l_MEN2_d lab=en_i}
C {lab_pin.sym} -220 -780 0 0 {name=l_MEN2_g lab=enb}
C {lab_pin.sym} -180 -750 0 1 {name=l_MEN2_s lab=VSS}
C {lab_pin.sym} -180 -780 0 1 {name=l_MEN2_b lab=VSS}
T {internal enable drives every switch} -110 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -660 0 0 {name=MEP2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -630 0 1 {name=l_MEP2_d lab=en_i}
C {lab_pin.sym} -220 -660 0 0 {name=l_MEP2_g lab=enb}
C {lab_pin.sym} -180 -690 0 1 {name=l_MEP2_s lab=VDD}
C {lab_pin.sym} -180 -660 0 1 {name=l_MEP2_b lab=VDD}
T {internal enable} -110 -670 0 0 0.2 0.2 {}
T {beta multiplier} -260 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=MP3 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -370 0 1 {name=l_MP3_d lab=ref_d}
C {lab_pin.sym} -220 -400 0 0 {name=l_MP3_g lab=pref}
C {lab_pin.sym} -180 -430 0 1 {name=l_MP3_s lab=VDD}
C {lab_pin.sym} -180 -400 0 1 {name=l_MP3_b lab=VDD}
T {0.06 uA/um: weak inversion, 0.2 V spare at ss -20 C} -110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -280 0 0 {name=MP3S L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -310 0 1 {name=l_MP3S_d lab=ref_d}
C {lab_pin.sym} -220 -280 0 0 {name=l_MP3S_g lab=en_i}
C {lab_pin.sym} -180 -250 0 1 {name=l_MP3S_s lab=nref}
C {lab_pin.sym} -180 -280 0 1 {name=l_MP3S_b lab=VSS}
T {series switch, works as a cascode} -110 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -160 0 0 {name=MP4 L=1 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -130 0 1 {name=l_MP4_d lab=pref}
C {lab_pin.sym} -220 -160 0 0 {name=l_MP4_g lab=pref}
C {lab_pin.sym} -180 -190 0 1 {name=l_MP4_s lab=VDD}
C {lab_pin.sym} -180 -160 0 1 {name=l_MP4_b lab=VDD}
T {PMOS diode, equal to MP3} -110 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=MN1 L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -70 0 1 {name=l_MN1_d lab=nref}
C {lab_pin.sym} -220 -40 0 0 {name=l_MN1_g lab=nref}
C {lab_pin.sym} -180 -10 0 1 {name=l_MN1_s lab=foot1}
C {lab_pin.sym} -180 -40 0 1 {name=l_MN1_b lab=VSS}
T {NMOS diode, 0.06 uA/um} -110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 80 0 0 {name=MN2 L=1 W=160 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 50 0 1 {name=l_MN2_d lab=pref}
C {lab_pin.sym} -220 80 0 0 {name=l_MN2_g lab=nref}
C {lab_pin.sym} -180 110 0 1 {name=l_MN2_s lab=rsrc}
C {lab_pin.sym} -180 80 0 1 {name=l_MN2_b lab=VSS}
T {K = 8, so RREF carries n UT ln 8} -110 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MF1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 170 0 1 {name=l_MF1_d lab=foot1}
C {lab_pin.sym} -220 200 0 0 {name=l_MF1_g lab=en_i}
C {lab_pin.sym} -180 230 0 1 {name=l_MF1_s lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=l_MF1_b lab=VSS}
T {footer, 0.6 mV at 1.2 uA} -110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 320 0 0 {name=MF2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 290 0 1 {name=l_MF2_d lab=foot2}
C {lab_pin.sym} -220 320 0 0 {name=l_MF2_g lab=en_i}
C {lab_pin.sym} -180 350 0 1 {name=l_MF2_s lab=VSS}
C {lab_pin.sym} -180 320 0 1 {name=l_MF2_b lab=VSS}
T {footer, equal to MF1} -110 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 440 0 0 {name=MEP3 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 470 0 1 {name=l_MEP3_d lab=pref}
C {lab_pin.sym} -220 440 0 0 {name=l_MEP3_g lab=en_i}
C {lab_pin.sym} -180 410 0 1 {name=l_MEP3_s lab=VDD}
C {lab_pin.sym} -180 440 0 1 {name=l_MEP3_b lab=VDD}
T {holds PMOS gates off with EN low} -110 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 560 0 0 {name=MEN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 530 0 1 {name=l_MEN3_d lab=nref}
C {lab_pin.sym} -220 560 0 0 {name=l_MEN3_g lab=enb}
C {lab_pin.sym} -180 590 0 1 {name=l_MEN3_s lab=VSS}
C {lab_pin.sym} -180 560 0 1 {name=l_MEN3_b lab=VSS}
T {holds NMOS gates off with EN low} -110 550 0 0 0.2 0.2 {}
T {start-up} 440 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -1020 0 0 {name=MS1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -1050 0 1 {name=l_MS1_d lab=pref}
C {lab_pin.sym} 480 -1020 0 0 {name=l_MS1_g lab=kick}
C {lab_pin.sym} 520 -990 0 1 {name=l_MS1_s lab=sfoot}
C {lab_pin.sym} 520 -1020 0 1 {name=l_MS1_b lab=VSS}
T {start-up device, 6 to 9 uA when kicked} 590 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -900 0 0 {name=MS2 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -870 0 1 {name=l_MS2_d lab=kick}
C {lab_pin.sym} 480 -900 0 0 {name=l_MS2_g lab=VSS}
C {lab_pin.sym} 520 -930 0 1 {name=l_MS2_s lab=VDD}
C {lab_pin.sym} 520 -900 0 1 {name=l_MS2_b lab=VDD}
T {weak pull-up, conducts from 0.6 V} 590 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -780 0 0 {name=MS3 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -810 0 1 {name=l_MS3_d lab=kick}
C {lab_pin.sym} 480 -780 0 0 {name=l_MS3_g lab=nref}
C {lab_pin.sym} 520 -750 0 1 {name=l_MS3_s lab=sfoot}
C {lab_pin.sym} 520 -780 0 1 {name=l_MS3_b lab=VSS}
T {sinks 2 uA when running, so kick falls} 590 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -660 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -690 0 1 {name=l_MS4_d lab=sfoot}
C {lab_pin.sym} 480 -660 0 0 {name=l_MS4_g lab=en_i}
C {lab_pin.sym} 520 -630 0 1 {name=l_MS4_s lab=VSS}
C {lab_pin.sym} 520 -660 0 1 {name=l_MS4_b lab=VSS}
T {footer, opens the start-up with EN low} 590 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -540 0 0 {name=MS5 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -570 0 1 {name=l_MS5_d lab=nref}
C {lab_pin.sym} 480 -540 0 0 {name=l_MS5_g lab=kick}
C {lab_pin.sym} 520 -510 0 1 {name=l_MS5_s lab=VSS}
C {lab_pin.sym} 520 -540 0 1 {name=l_MS5_b lab=VSS}
T {holds nref against leakage, 0.2 uA at 50 mV, far below MS1} 590 -550 0 0 0.2 0.2 {}
T {distribution lines} 440 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MHP L=0.25 W=100 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -250 0 1 {name=l_MHP_d lab=vdda}
C {lab_pin.sym} 480 -280 0 0 {name=l_MHP_g lab=enb}
C {lab_pin.sym} 520 -310 0 1 {name=l_MHP_s lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=l_MHP_b lab=VDD}
T {header, 10 mV at 100 uA, L 0.25 for low leakage} 590 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MHN L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -190 0 1 {name=l_MHN_d lab=vssa}
C {lab_pin.sym} 480 -160 0 0 {name=l_MHN_g lab=en_i}
C {lab_pin.sym} 520 -130 0 1 {name=l_MHN_s lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l_MHN_b lab=VSS}
T {footer, 4 mV at 40 uA} 590 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -40 0 0 {name=MP5 L=1 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -10 0 1 {name=l_MP5_d lab=nb_d}
C {lab_pin.sym} 480 -40 0 0 {name=l_MP5_g lab=pref}
C {lab_pin.sym} 520 -70 0 1 {name=l_MP5_s lab=VDD}
C {lab_pin.sym} 520 -40 0 1 {name=l_MP5_b lab=VDD}
T {4 x reference into the nbias diode} 590 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MP5S L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 110 0 1 {name=l_MP5S_d lab=nbias}
C {lab_pin.sym} 480 80 0 0 {name=l_MP5S_g lab=enb}
C {lab_pin.sym} 520 50 0 1 {name=l_MP5S_s lab=nb_d}
C {lab_pin.sym} 520 80 0 1 {name=l_MP5S_b lab=VDD}
T {series switch} 590 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN5 L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 1 {name=l_MN5_d lab=nbias}
C {lab_pin.sym} 480 200 0 0 {name=l_MN5_g lab=nbias}
C {lab_pin.sym} 520 230 0 1 {name=l_MN5_s lab=vssa}
C {lab_pin.sym} 520 200 0 1 {name=l_MN5_b lab=VSS}
T {nbias diode, 0.5 uA/um so the sinks saturate near 0.07 V} 590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 320 0 0 {name=MN5D L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 290 0 1 {name=l_MN5D_d lab=nbias}
C {lab_pin.sym} 480 320 0 0 {name=l_MN5D_g lab=enb}
C {lab_pin.sym} 520 350 0 1 {name=l_MN5D_s lab=VSS}
C {lab_pin.sym} 520 320 0 1 {name=l_MN5D_b lab=VSS}
T {pull-down with EN low} 590 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 440 0 0 {name=MN6 L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 410 0 1 {name=l_MN6_d lab=pbias}
C {lab_pin.sym} 480 440 0 0 {name=l_MN6_g lab=nref}
C {lab_pin.sym} 520 470 0 1 {name=l_MN6_s lab=foot6}
C {lab_pin.sym} 520 440 0 1 {name=l_MN6_b lab=VSS}
T {4 x reference from the pbias diode} 590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MF6 L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 530 0 1 {name=l_MF6_d lab=foot6}
C {lab_pin.sym} 480 560 0 0 {name=l_MF6_g lab=en_i}
C {lab_pin.sym} 520 590 0 1 {name=l_MF6_s lab=VSS}
C {lab_pin.sym} 520 560 0 1 {name=l_MF6_b lab=VSS}
T {footer, same 0.6 mV as MF1} 590 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 680 0 0 {name=MP6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 710 0 1 {name=l_MP6_d lab=pbias}
C {lab_pin.sym} 480 680 0 0 {name=l_MP6_g lab=pbias}
C {lab_pin.sym} 520 650 0 1 {name=l_MP6_s lab=vdda}
C {lab_pin.sym} 520 680 0 1 {name=l_MP6_b lab=VDD}
T {pbias diode, L 0.5 so the sources saturate near 0.15 V} 590 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP6U L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 830 0 1 {name=l_MP6U_d lab=pbias}
C {lab_pin.sym} 480 800 0 0 {name=l_MP6U_g lab=en_i}
C {lab_pin.sym} 520 770 0 1 {name=l_MP6U_s lab=VDD}
C {lab_pin.sym} 520 800 0 1 {name=l_MP6U_b lab=VDD}
T {pull-up with EN low} 590 790 0 0 0.2 0.2 {}
T {VBN replica} 1140 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1020 0 0 {name=MPBN L=0.5 W=19.6 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -990 0 1 {name=l_MPBN_d lab=VBN}
C {lab_pin.sym} 1180 -1020 0 0 {name=l_MPBN_g lab=pbias}
C {lab_pin.sym} 1220 -1050 0 1 {name=l_MPBN_s lab=vdda}
C {lab_pin.sym} 1220 -1020 0 1 {name=l_MPBN_b lab=VDD}
T {15 uA: VBN 0.72 V, RF device at 0.95 mA with VDS near 1 V} 1290 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -900 0 0 {name=MNBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -930 0 1 {name=l_MNBN_d lab=VBN}
C {lab_pin.sym} 1180 -900 0 0 {name=l_MNBN_g lab=VBN}
C {lab_pin.sym} 1220 -870 0 1 {name=l_MNBN_s lab=VSS}
C {lab_pin.sym} 1220 -900 0 1 {name=l_MNBN_b lab=VSS}
T {1 um slice of the RF device} 1290 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -780 0 0 {name=MNBND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -810 0 1 {name=l_MNBND_d lab=VBN}
C {lab_pin.sym} 1180 -780 0 0 {name=l_MNBND_g lab=enb}
C {lab_pin.sym} 1220 -750 0 1 {name=l_MNBND_s lab=VSS}
C {lab_pin.sym} 1220 -780 0 1 {name=l_MNBND_b lab=VSS}
T {pull-down with EN low} 1290 -790 0 0 0.2 0.2 {}
T {VGN replica} 1140 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -520 0 0 {name=MPGN L=0.5 W=31 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -490 0 1 {name=l_MPGN_d lab=VGN}
C {lab_pin.sym} 1180 -520 0 0 {name=l_MPGN_g lab=pbias}
C {lab_pin.sym} 1220 -550 0 1 {name=l_MPGN_s lab=vdda}
C {lab_pin.sym} 1220 -520 0 1 {name=l_MPGN_b lab=VDD}
T {20 uA, 1:4 of a pair NMOS} 1290 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=MNGN L=0.25 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -430 0 1 {name=l_MNGN_d lab=VGN}
C {lab_pin.sym} 1180 -400 0 0 {name=l_MNGN_g lab=VGN}
C {lab_pin.sym} 1220 -370 0 1 {name=l_MNGN_s lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l_MNGN_b lab=VSS}
T {quarter of a 5/0.25 pair NMOS} 1290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MNGND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -310 0 1 {name=l_MNGND_d lab=VGN}
C {lab_pin.sym} 1180 -280 0 0 {name=l_MNGND_g lab=enb}
C {lab_pin.sym} 1220 -250 0 1 {name=l_MNGND_s lab=VSS}
C {lab_pin.sym} 1220 -280 0 1 {name=l_MNGND_b lab=VSS}
T {pull-down with EN low} 1290 -290 0 0 0.2 0.2 {}
T {VBF replica} 1140 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -20 0 0 {name=MPBF L=0.5 W=36 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 10 0 1 {name=l_MPBF_d lab=VBF}
C {lab_pin.sym} 1180 -20 0 0 {name=l_MPBF_g lab=pbias}
C {lab_pin.sym} 1220 -50 0 1 {name=l_MPBF_s lab=vdda}
C {lab_pin.sym} 1220 -20 0 1 {name=l_MPBF_b lab=VDD}
T {25 uA, 1:4 of a sink} 1290 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MNBF L=2 W=2.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 70 0 1 {name=l_MNBF_d lab=VBF}
C {lab_pin.sym} 1180 100 0 0 {name=l_MNBF_g lab=VBF}
C {lab_pin.sym} 1220 130 0 1 {name=l_MNBF_s lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l_MNBF_b lab=VSS}
T {quarter of a 10/2 sink} 1290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MNBFD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 190 0 1 {name=l_MNBFD_d lab=VBF}
C {lab_pin.sym} 1180 220 0 0 {name=l_MNBFD_g lab=enb}
C {lab_pin.sym} 1220 250 0 1 {name=l_MNBFD_s lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l_MNBFD_b lab=VSS}
T {pull-down with EN low} 1290 210 0 0 0.2 0.2 {}
T {VBG replica} 1140 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 480 0 0 {name=MPBG L=0.5 W=58.8 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 510 0 1 {name=l_MPBG_d lab=VBG}
C {lab_pin.sym} 1180 480 0 0 {name=l_MPBG_g lab=pbias}
C {lab_pin.sym} 1220 450 0 1 {name=l_MPBG_s lab=vdda}
C {lab_pin.sym} 1220 480 0 1 {name=l_MPBG_b lab=VDD}
T {35 uA, 1:4 of a follower} 1290 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MNBG L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 1 {name=l_MNBG_d lab=VBG}
C {lab_pin.sym} 1180 600 0 0 {name=l_MNBG_g lab=VBG}
C {lab_pin.sym} 1220 630 0 1 {name=l_MNBG_s lab=vgsrc}
C {lab_pin.sym} 1220 600 0 1 {name=l_MNBG_b lab=VSS}
T {quarter of a 40/0.5 follower} 1290 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNBGD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 690 0 1 {name=l_MNBGD_d lab=VBG}
C {lab_pin.sym} 1180 720 0 0 {name=l_MNBGD_g lab=enb}
C {lab_pin.sym} 1220 750 0 1 {name=l_MNBGD_s lab=VSS}
C {lab_pin.sym} 1220 720 0 1 {name=l_MNBGD_b lab=VSS}
T {pull-down with EN low} 1290 710 0 0 0.2 0.2 {}
T {VBP replica} 1840 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -1020 0 0 {name=MPBP L=0.35 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -990 0 1 {name=l_MPBP_d lab=vbpa}
C {lab_pin.sym} 1880 -1020 0 0 {name=l_MPBP_g lab=vbpa}
C {lab_pin.sym} 1920 -1050 0 1 {name=l_MPBP_s lab=VDD}
C {lab_pin.sym} 1920 -1020 0 1 {name=l_MPBP_b lab=VDD}
T {0.5 uA/um, near the load threshold} 1990 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -900 0 0 {name=MNBPS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -930 0 1 {name=l_MNBPS_d lab=vbpa}
C {lab_pin.sym} 1880 -900 0 0 {name=l_MNBPS_g lab=vbpa}
C {lab_pin.sym} 1920 -870 0 1 {name=l_MNBPS_s lab=VBP}
C {lab_pin.sym} 1920 -900 0 1 {name=l_MNBPS_b lab=VSS}
T {10 uA/um shift, 0.71 V at tt and 0.65 V at ff 85 C} 1990 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -780 0 0 {name=MNBP L=1 W=44 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -810 0 1 {name=l_MNBP_d lab=VBP}
C {lab_pin.sym} 1880 -780 0 0 {name=l_MNBP_g lab=nbias}
C {lab_pin.sym} 1920 -750 0 1 {name=l_MNBP_s lab=vssa}
C {lab_pin.sym} 1920 -780 0 1 {name=l_MNBP_b lab=VSS}
T {21 uA sink} 1990 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -660 0 0 {name=MPBPU L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -630 0 1 {name=l_MPBPU_d lab=VBP}
C {lab_pin.sym} 1880 -660 0 0 {name=l_MPBPU_g lab=en_i}
C {lab_pin.sym} 1920 -690 0 1 {name=l_MPBPU_s lab=VDD}
C {lab_pin.sym} 1920 -660 0 1 {name=l_MPBPU_b lab=VDD}
T {pull-up with EN low} 1990 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -540 0 0 {name=MPBPA L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -510 0 1 {name=l_MPBPA_d lab=vbpa}
C {lab_pin.sym} 1880 -540 0 0 {name=l_MPBPA_g lab=en_i}
C {lab_pin.sym} 1920 -570 0 1 {name=l_MPBPA_s lab=VDD}
C {lab_pin.sym} 1920 -540 0 1 {name=l_MPBPA_b lab=VDD}
T {pull-up with EN low} 1990 -550 0 0 0.2 0.2 {}
T {VGP replica} 1840 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -280 0 0 {name=MPGP L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -250 0 1 {name=l_MPGP_d lab=VGP}
C {lab_pin.sym} 1880 -280 0 0 {name=l_MPGP_g lab=VGP}
C {lab_pin.sym} 1920 -310 0 1 {name=l_MPGP_s lab=VDD}
C {lab_pin.sym} 1920 -280 0 1 {name=l_MPGP_b lab=VDD}
T {quarter of an 18/0.35 pair PMOS} 1990 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -160 0 0 {name=MNGP L=1 W=43 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -190 0 1 {name=l_MNGP_d lab=VGP}
C {lab_pin.sym} 1880 -160 0 0 {name=l_MNGP_g lab=nbias}
C {lab_pin.sym} 1920 -130 0 1 {name=l_MNGP_s lab=vssa}
C {lab_pin.sym} 1920 -160 0 1 {name=l_MNGP_b lab=VSS}
T {20 uA, 1:4 of a pair PMOS} 1990 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -40 0 0 {name=MPGPU L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -10 0 1 {name=l_MPGPU_d lab=VGP}
C {lab_pin.sym} 1880 -40 0 0 {name=l_MPGPU_g lab=en_i}
C {lab_pin.sym} 1920 -70 0 1 {name=l_MPGPU_s lab=VDD}
C {lab_pin.sym} 1920 -40 0 1 {name=l_MPGPU_b lab=VDD}
T {pull-up with EN low} 1990 -50 0 0 0.2 0.2 {}
T {settle one-shot} 2540 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1020 0 0 {name=MY1 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -990 0 1 {name=l_MY1_d lab=slope}
C {lab_pin.sym} 2580 -1020 0 0 {name=l_MY1_g lab=en_i}
C {lab_pin.sym} 2620 -1050 0 1 {name=l_MY1_s lab=VDD}
C {lab_pin.sym} 2620 -1020 0 1 {name=l_MY1_b lab=VDD}
T {empties CSLOPE with EN low} 2690 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -900 0 0 {name=MY2 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -930 0 1 {name=l_MY2_d lab=slope}
C {lab_pin.sym} 2580 -900 0 0 {name=l_MY2_g lab=slope}
C {lab_pin.sym} 2620 -870 0 1 {name=l_MY2_s lab=ysrc}
C {lab_pin.sym} 2620 -900 0 1 {name=l_MY2_b lab=VSS}
T {weak-inversion diode, takes the CSLOPE current} 2690 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -780 0 0 {name=MY3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -810 0 1 {name=l_MY3_d lab=ysrc}
C {lab_pin.sym} 2580 -780 0 0 {name=l_MY3_g lab=en_i}
C {lab_pin.sym} 2620 -750 0 1 {name=l_MY3_s lab=VSS}
C {lab_pin.sym} 2620 -780 0 1 {name=l_MY3_b lab=VSS}
T {series switch} 2690 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -660 0 0 {name=MY4 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -690 0 1 {name=l_MY4_d lab=trip}
C {lab_pin.sym} 2580 -660 0 0 {name=l_MY4_g lab=slope}
C {lab_pin.sym} 2620 -630 0 1 {name=l_MY4_s lab=VSS}
C {lab_pin.sym} 2620 -660 0 1 {name=l_MY4_b lab=VSS}
T {copy of MY2} 2690 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -540 0 0 {name=MY5 L=2.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -510 0 1 {name=l_MY5_d lab=trip_s}
C {lab_pin.sym} 2580 -540 0 0 {name=l_MY5_g lab=pref}
C {lab_pin.sym} 2620 -570 0 1 {name=l_MY5_s lab=VDD}
C {lab_pin.sym} 2620 -540 0 1 {name=l_MY5_b lab=VDD}
T {trip current, 0.06 of the reference} 2690 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -420 0 0 {name=MY6 L=0.25 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -390 0 1 {name=l_MY6_d lab=trip}
C {lab_pin.sym} 2580 -420 0 0 {name=l_MY6_g lab=enb}
C {lab_pin.sym} 2620 -450 0 1 {name=l_MY6_s lab=trip_s}
C {lab_pin.sym} 2620 -420 0 1 {name=l_MY6_b lab=VDD}
T {series switch} 2690 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MY7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -330 0 1 {name=l_MY7_d lab=trip}
C {lab_pin.sym} 2580 -300 0 0 {name=l_MY7_g lab=kick}
C {lab_pin.sym} 2620 -270 0 1 {name=l_MY7_s lab=VSS}
C {lab_pin.sym} 2620 -300 0 1 {name=l_MY7_b lab=VSS}
T {keeps SETTLE high while the start-up acts} 2690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -180 0 0 {name=MG1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -150 0 1 {name=l_MG1_d lab=nor_m}
C {lab_pin.sym} 2580 -180 0 0 {name=l_MG1_g lab=enb}
C {lab_pin.sym} 2620 -210 0 1 {name=l_MG1_s lab=VDD}
C {lab_pin.sym} 2620 -180 0 1 {name=l_MG1_b lab=VDD}
T {NOR of trip and enb} 2690 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -60 0 0 {name=MG2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -30 0 1 {name=l_MG2_d lab=settle_n}
C {lab_pin.sym} 2580 -60 0 0 {name=l_MG2_g lab=trip}
C {lab_pin.sym} 2620 -90 0 1 {name=l_MG2_s lab=nor_m}
C {lab_pin.sym} 2620 -60 0 1 {name=l_MG2_b lab=VDD}
T {NOR} 2690 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=MG3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 30 0 1 {name=l_MG3_d lab=settle_n}
C {lab_pin.sym} 2580 60 0 0 {name=l_MG3_g lab=trip}
C {lab_pin.sym} 2620 90 0 1 {name=l_MG3_s lab=VSS}
C {lab_pin.sym} 2620 60 0 1 {name=l_MG3_b lab=VSS}
T {NOR} 2690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 180 0 0 {name=MG4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 150 0 1 {name=l_MG4_d lab=settle_n}
C {lab_pin.sym} 2580 180 0 0 {name=l_MG4_g lab=enb}
C {lab_pin.sym} 2620 210 0 1 {name=l_MG4_s lab=VSS}
C {lab_pin.sym} 2620 180 0 1 {name=l_MG4_b lab=VSS}
T {NOR} 2690 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=MG5 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 330 0 1 {name=l_MG5_d lab=settle_b}
C {lab_pin.sym} 2580 300 0 0 {name=l_MG5_g lab=settle_n}
C {lab_pin.sym} 2620 270 0 1 {name=l_MG5_s lab=VDD}
C {lab_pin.sym} 2620 300 0 1 {name=l_MG5_b lab=VDD}
T {buffer} 2690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 420 0 0 {name=MG6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 390 0 1 {name=l_MG6_d lab=settle_b}
C {lab_pin.sym} 2580 420 0 0 {name=l_MG6_g lab=settle_n}
C {lab_pin.sym} 2620 450 0 1 {name=l_MG6_s lab=VSS}
C {lab_pin.sym} 2620 420 0 1 {name=l_MG6_b lab=VSS}
T {buffer} 2690 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 540 0 0 {name=MG7 L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 570 0 1 {name=l_MG7_d lab=SETTLE}
C {lab_pin.sym} 2580 540 0 0 {name=l_MG7_g lab=settle_b}
C {lab_pin.sym} 2620 510 0 1 {name=l_MG7_s lab=VDD}
C {lab_pin.sym} 2620 540 0 1 {name=l_MG7_b lab=VDD}
T {drives the settle switch gates} 2690 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=MG8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 630 0 1 {name=l_MG8_d lab=SETTLE}
C {lab_pin.sym} 2580 660 0 0 {name=l_MG8_g lab=settle_b}
C {lab_pin.sym} 2620 690 0 1 {name=l_MG8_s lab=VSS}
C {lab_pin.sym} 2620 660 0 1 {name=l_MG8_b lab=VSS}
T {drives the settle switch gates} 2690 650 0 0 0.2 0.2 {}
T {SETTLE stays high while the CSLOPE current in MY2 exceeds the MY5 current.
It follows the supply slope during power-up, and the EN edge starts it from VDD.} 3240 -1100 0 0 0.2 0.2 {}
T {MS5 keeps the reference dead against leakage at hot corners.
MS1 overrides it, so only the start-up can wake the reference.} 3240 -1020 0 0 0.2 0.2 {}
T {Every path from VDD to VSS passes an off standard-threshold device with EN low.} 3240 -940 0 0 0.2 0.2 {}
T {passives} 3240 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -740 0 0 {name=RREF W=0.35 L=72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -740 0 0 {name=l_RREF_b lab=VSS}
C {lab_pin.sym} 3300 -770 0 1 {name=l_RREF_p lab=rsrc}
C {lab_pin.sym} 3300 -710 0 1 {name=l_RREF_m lab=foot2}
T {72 kohm: 1.1 uA at tt} 3390 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -620 0 0 {name=RBG W=0.35 L=10.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3280 -620 0 0 {name=l_RBG_b lab=VSS}
C {lab_pin.sym} 3300 -650 0 1 {name=l_RBG_p lab=vgsrc}
C {lab_pin.sym} 3300 -590 0 1 {name=l_RBG_m lab=VSS}
T {11 kohm: 0.4 V at 35 uA, like the IF pin} 3390 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -500 0 0 {name=CSLOPE model=cap_mim_m3_1 W=22.75 L=22.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 3300 -530 0 1 {name=l_CSLOPE_p lab=VDD}
C {lab_pin.sym} 3300 -470 0 1 {name=l_CSLOPE_m lab=slope}
T {1 pF: SETTLE 1.1 us after EN, 0.65 us after a ramp} 3390 -510 0 0 0.2 0.2 {}
