v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IREF}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=ENA}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=FC}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=TAIL}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VBG}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VCMD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VSS}
T {REFERENCE} -200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPI W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=lMPId lab=ENAB}
C {lab_pin.sym} -420 0 0 0 {name=lMPIg lab=ENA}
C {lab_pin.sym} -380 -30 0 0 {name=lMPIs lab=VDD}
C {lab_pin.sym} -380 0 0 0 {name=lMPIb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 150 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=lMNId lab=ENAB}
C {lab_pin.sym} -420 150 0 0 {name=lMNIg lab=ENA}
C {lab_pin.sym} -380 180 0 0 {name=lMNIs lab=VSS}
C {lab_pin.sym} -380 150 0 0 {name=lMNIb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMSWd lab=FOOT1}
C {lab_pin.sym} -20 0 0 0 {name=lMSWg lab=ENA}
C {lab_pin.sym} 20 30 0 0 {name=lMSWs lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMSWb lab=VSS}
T {IREF switch at the diode foot: full gate drive at ss_cold, where a series switch on the pin was nearly off} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR1 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMR1d lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=lMR1g lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=lMR1s lab=FOOT1}
C {lab_pin.sym} 20 200 0 0 {name=lMR1b lab=VSS}
T {10 uA reference diode} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MR2 W=10 L=1 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMR2d lab=PB}
C {lab_pin.sym} 280 200 0 0 {name=lMR2g lab=IREF}
C {lab_pin.sym} 320 230 0 0 {name=lMR2s lab=FOOT2}
C {lab_pin.sym} 320 200 0 0 {name=lMR2b lab=VSS}
T {x5 into the PMOS diode} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP0 W=40 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=lMP0d lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=lMP0g lab=PB}
C {lab_pin.sym} 320 -30 0 0 {name=lMP0s lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=lMP0b lab=VDD}
T {50 uA PMOS diode, wide for low overdrive} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MPU W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 30 0 0 {name=lMPUd lab=PB}
C {lab_pin.sym} 530 0 0 0 {name=lMPUg lab=ENA}
C {lab_pin.sym} 570 -30 0 0 {name=lMPUs lab=VDD}
C {lab_pin.sym} 570 0 0 0 {name=lMPUb lab=VDD}
T {off rail} 590 -60 0 0 0.2 0.2 {}
T {TAIL} 800 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 W=40 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=lMP1d lab=NT}
C {lab_pin.sym} 880 0 0 0 {name=lMP1g lab=PB}
C {lab_pin.sym} 920 -30 0 0 {name=lMP1s lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=lMP1b lab=VDD}
T {50 uA} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNT W=2.2 L=0.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=lMNTd lab=NT}
C {lab_pin.sym} 880 200 0 0 {name=lMNTg lab=NT}
C {lab_pin.sym} 920 230 0 0 {name=lMNTs lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=lMNTb lab=VSS}
T {near 1/57 of MT for 2.5 mA} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MT W=125 L=0.25 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=lMTd lab=TM}
C {lab_pin.sym} 1180 400 0 0 {name=lMTg lab=NT}
C {lab_pin.sym} 1220 430 0 0 {name=lMTs lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=lMTb lab=VSS}
T {2.5 mA core tail, L=0.25 for output resistance} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MK W=250 L=0.15 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMKd lab=TAIL}
C {lab_pin.sym} 1180 200 0 0 {name=lMKg lab=VCASC}
C {lab_pin.sym} 1220 230 0 0 {name=lMKs lab=TM}
C {lab_pin.sym} 1220 200 0 0 {name=lMKb lab=VSS}
T {wide cascode, low Vgs leaves MT 0.2 V} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP4 W=12 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=lMP4d lab=VCASC}
C {lab_pin.sym} 1480 0 0 0 {name=lMP4g lab=PB}
C {lab_pin.sym} 1520 -30 0 0 {name=lMP4s lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=lMP4b lab=VDD}
T {15 uA} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNK W=0.7 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMNKd lab=VCASC}
C {lab_pin.sym} 1480 200 0 0 {name=lMNKg lab=VCASC}
C {lab_pin.sym} 1520 230 0 0 {name=lMNKs lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=lMNKb lab=VSS}
T {long device sets VCASC near 1.05 V} 1540 140 0 0 0.2 0.2 {}
T {CORE GATE BIAS} 1800 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MP2 W=32 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=lMP2d lab=VBG}
C {lab_pin.sym} 1880 0 0 0 {name=lMP2g lab=PB}
C {lab_pin.sym} 1920 -30 0 0 {name=lMP2s lab=VDD}
C {lab_pin.sym} 1920 0 0 0 {name=lMP2b lab=VDD}
T {40 uA, low overdrive for 0.2 V headroom at ss_cold} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MV1 W=3.2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=lMV1d lab=VBG}
C {lab_pin.sym} 1880 200 0 0 {name=lMV1g lab=VBG}
C {lab_pin.sym} 1920 230 0 0 {name=lMV1s lab=VS}
C {lab_pin.sym} 1920 200 0 0 {name=lMV1b lab=VS}
T {core device at its current density, body on source} 1940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MFC W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=lMFCd lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=lMFCg lab=FC}
C {lab_pin.sym} 2220 30 0 0 {name=lMFCs lab=VBG}
C {lab_pin.sym} 2220 0 0 0 {name=lMFCb lab=VSS}
T {fast charge, stops short of VBG} 2240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 400 0 0 {name=RV L=10.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1920 370 0 0 {name=lrv1 lab=VS}
C {lab_pin.sym} 1920 430 0 0 {name=lrv2 lab=VSS}
C {lab_pin.sym} 1900 400 0 0 {name=lrv3 lab=VSS}
T {sets the tank node near 0.5 V} 1960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=lcd1 lab=VBG}
C {lab_pin.sym} 2400 230 0 0 {name=lcd2 lab=VSS}
T {1 pF, AC ground for the common-mode damping resistor} 2420 220 0 0 0.2 0.2 {}
T {DIVIDER INPUT BIAS} 2700 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP3 W=44 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=lMP3d lab=VCMD}
C {lab_pin.sym} 2780 0 0 0 {name=lMP3g lab=PB}
C {lab_pin.sym} 2820 -30 0 0 {name=lMP3s lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=lMP3b lab=VDD}
T {50 uA} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MNC W=5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=lMNCd lab=VCMD}
C {lab_pin.sym} 2780 200 0 0 {name=lMNCg lab=VCMD}
C {lab_pin.sym} 2820 230 0 0 {name=lMNCs lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=lMNCb lab=VSS}
T {buffer tail reference} 2840 140 0 0 0.2 0.2 {}
T {POWER-DOWN} -200 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSW2 W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=lMSW2d lab=FOOT2}
C {lab_pin.sym} -20 800 0 0 {name=lMSW2g lab=ENA}
C {lab_pin.sym} 20 830 0 0 {name=lMSW2s lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=lMSW2b lab=VSS}
T {foot of MR2, same drop as MSW} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MDNT W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=lMDNTd lab=NT}
C {lab_pin.sym} 280 800 0 0 {name=lMDNTg lab=ENAB}
C {lab_pin.sym} 320 830 0 0 {name=lMDNTs lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=lMDNTb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MDVCASC W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=lMDVCASCd lab=VCASC}
C {lab_pin.sym} 580 800 0 0 {name=lMDVCASCg lab=ENAB}
C {lab_pin.sym} 620 830 0 0 {name=lMDVCASCs lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=lMDVCASCb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MDVBG W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=lMDVBGd lab=VBG}
C {lab_pin.sym} 880 800 0 0 {name=lMDVBGg lab=ENAB}
C {lab_pin.sym} 920 830 0 0 {name=lMDVBGs lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=lMDVBGb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MDVCMD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=lMDVCMDd lab=VCMD}
C {lab_pin.sym} 1180 800 0 0 {name=lMDVCMDg lab=ENAB}
C {lab_pin.sym} 1220 830 0 0 {name=lMDVCMDs lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=lMDVCMDb lab=VSS}
C {capa.sym} 0 1100 0 0 {name=CwTAIL value=20f}
C {lab_pin.sym} 0 1070 0 0 {name=lw1 lab=TAIL}
C {lab_pin.sym} 0 1130 0 0 {name=lw2 lab=VSS}
C {capa.sym} 200 1100 0 0 {name=CwVBG value=10f}
C {lab_pin.sym} 200 1070 0 0 {name=lw3 lab=VBG}
C {lab_pin.sym} 200 1130 0 0 {name=lw4 lab=VSS}
T {estimated wire load} 0 1160 0 0 0.2 0.2 {}
