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
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VVAR}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VSS}
T {INVERTERS} -200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPI W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=lMPId lab=ENAB}
C {lab_pin.sym} -420 0 0 0 {name=lMPIg lab=ENA}
C {lab_pin.sym} -380 -30 0 0 {name=lMPIs lab=VDD}
C {lab_pin.sym} -380 0 0 0 {name=lMPIb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 150 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 120 0 0 {name=lMNId lab=ENAB}
C {lab_pin.sym} -420 150 0 0 {name=lMNIg lab=ENA}
C {lab_pin.sym} -380 180 0 0 {name=lMNIs lab=VSS}
C {lab_pin.sym} -380 150 0 0 {name=lMNIb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 350 0 0 {name=MPFI W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 380 0 0 {name=lMPFId lab=FCB}
C {lab_pin.sym} -420 350 0 0 {name=lMPFIg lab=FC}
C {lab_pin.sym} -380 320 0 0 {name=lMPFIs lab=VDD}
C {lab_pin.sym} -380 350 0 0 {name=lMPFIb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 500 0 0 {name=MNFI W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 470 0 0 {name=lMNFId lab=FCB}
C {lab_pin.sym} -420 500 0 0 {name=lMNFIg lab=FC}
C {lab_pin.sym} -380 530 0 0 {name=lMNFIs lab=VSS}
C {lab_pin.sym} -380 500 0 0 {name=lMNFIb lab=VSS}
T {REFERENCE} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMSWd lab=FOOT1}
C {lab_pin.sym} -20 0 0 0 {name=lMSWg lab=ENA}
C {lab_pin.sym} 20 30 0 0 {name=lMSWs lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMSWb lab=VSS}
T {IREF switch at the diode foot: full gate drive at ss_cold, where a series switch on the pin was nearly off} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR1 W=20 L=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMR1d lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=lMR1g lab=IREF}
C {lab_pin.sym} 20 230 0 0 {name=lMR1s lab=FOOT1}
C {lab_pin.sym} 20 200 0 0 {name=lMR1b lab=VSS}
T {wide, so the pin empties quickly at enable} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MR2 W=100 L=1.2 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMR2d lab=PB}
C {lab_pin.sym} 280 200 0 0 {name=lMR2g lab=NG}
C {lab_pin.sym} 320 230 0 0 {name=lMR2s lab=FOOT2}
C {lab_pin.sym} 320 200 0 0 {name=lMR2b lab=VSS}
T {x5 into the PMOS diode, in 20 um fingers like MR1} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MSW2 W=10 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=lMSW2d lab=FOOT2}
C {lab_pin.sym} 280 400 0 0 {name=lMSW2g lab=ENA}
C {lab_pin.sym} 320 430 0 0 {name=lMSW2s lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=lMSW2b lab=VSS}
T {foot of MR2, same drop as MSW} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNS W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lMNSd lab=NGA}
C {lab_pin.sym} -20 400 0 0 {name=lMNSg lab=ENA}
C {lab_pin.sym} 20 430 0 0 {name=lMNSs lab=IREF}
C {lab_pin.sym} 20 400 0 0 {name=lMNSb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=RNG L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=lRNGa lab=NGA}
C {lab_pin.sym} 0 630 0 0 {name=lRNGb lab=NG}
C {lab_pin.sym} -20 600 0 0 {name=lRNGc lab=VSS}
T {Filters the MR2 gate with about 10 ns, because the pin sits near 1.77 V in power-down and its charge must not reach the PMOS mirrors at enable.} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MDNG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=lMDNGd lab=NG}
C {lab_pin.sym} 280 600 0 0 {name=lMDNGg lab=ENAB}
C {lab_pin.sym} 320 630 0 0 {name=lMDNGs lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=lMDNGb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0 W=32 L=0.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=lMP0d lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=lMP0g lab=PB}
C {lab_pin.sym} 620 -30 0 0 {name=lMP0s lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=lMP0b lab=VDD}
T {45 uA PMOS diode, one 32 um by 0.4 um finger, the finger of every PMOS mirror} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 30 0 0 {name=lMPUd lab=PB}
C {lab_pin.sym} 830 0 0 0 {name=lMPUg lab=ENA}
C {lab_pin.sym} 870 -30 0 0 {name=lMPUs lab=VDD}
C {lab_pin.sym} 870 0 0 0 {name=lMPUb lab=VDD}
T {off rail} 890 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 250 0 0 {name=CK model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 220 0 0 {name=lCKt lab=PB}
C {lab_pin.sym} 850 280 0 0 {name=lCKb lab=ENAB}
T {ENAB falling kicks PB most of the way from VDD to its final value} 870 270 0 0 0.2 0.2 {}
T {TAIL} 1200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 W=128 L=0.4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=lMP1d lab=NT}
C {lab_pin.sym} 1180 0 0 0 {name=lMP1g lab=PB}
C {lab_pin.sym} 1220 -30 0 0 {name=lMP1s lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=lMP1b lab=VDD}
T {180 uA into MNT, which is one MT finger} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MKR W=32 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMKRd lab=NT}
C {lab_pin.sym} 1180 200 0 0 {name=lMKRg lab=VCASC}
C {lab_pin.sym} 1220 230 0 0 {name=lMKRs lab=TMR}
C {lab_pin.sym} 1220 200 0 0 {name=lMKRb lab=VSS}
T {one MK finger, sets the MNT drain equal to TM} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNT W=32 L=0.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=lMNTd lab=TMR}
C {lab_pin.sym} 1180 400 0 0 {name=lMNTg lab=NT}
C {lab_pin.sym} 1220 430 0 0 {name=lMNTs lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=lMNTb lab=VSS}
T {one MT finger} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MT W=224 L=0.3 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=lMTd lab=TM}
C {lab_pin.sym} 1480 400 0 0 {name=lMTg lab=NT}
C {lab_pin.sym} 1520 430 0 0 {name=lMTs lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=lMTb lab=VSS}
T {Seven 32 um fingers, seven times MNT, give 1.4 mA at tt for the ratio at ss_cold. The core current is changed by the finger count, here and in the layout script. L is kept off the 0.25 um model bin edge, where MT and MNT fell into different bins.} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MK W=224 L=0.15 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMKd lab=TAIL}
C {lab_pin.sym} 1480 200 0 0 {name=lMKg lab=VCASC}
C {lab_pin.sym} 1520 230 0 0 {name=lMKs lab=TM}
C {lab_pin.sym} 1520 200 0 0 {name=lMKb lab=VSS}
T {same finger count as MT} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4 W=64 L=0.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=lMP4d lab=VCASC}
C {lab_pin.sym} 1780 0 0 0 {name=lMP4g lab=PB}
C {lab_pin.sym} 1820 -30 0 0 {name=lMP4s lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=lMP4b lab=VDD}
T {90 uA, so that VCASC rises as fast as NT at enable and MKR conducts before NT can overshoot} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNK W=4.9 L=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=lMNKd lab=VCASC}
C {lab_pin.sym} 1780 200 0 0 {name=lMNKg lab=VCASC}
C {lab_pin.sym} 1820 230 0 0 {name=lMNKs lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=lMNKb lab=VSS}
T {long device sets VCASC near 1.04 V, so MT keeps twice its Vdsat at ss_cold} 1840 140 0 0 0.2 0.2 {}
T {CORE GATE BIAS} 2100 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP2 W=64 L=0.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=lMP2d lab=VBG}
C {lab_pin.sym} 2080 0 0 0 {name=lMP2g lab=PB}
C {lab_pin.sym} 2120 -30 0 0 {name=lMP2s lab=VDD}
C {lab_pin.sym} 2120 0 0 0 {name=lMP2b lab=VDD}
T {90 uA} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MV1 W=20 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=lMV1d lab=VBG}
C {lab_pin.sym} 2080 200 0 0 {name=lMV1g lab=VBG}
C {lab_pin.sym} 2120 230 0 0 {name=lMV1s lab=VS}
C {lab_pin.sym} 2120 200 0 0 {name=lMV1b lab=VS}
T {core device at its current density, 10 um fingers, body on source} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 400 0 0 {name=RV1 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=lRV1a lab=VS}
C {lab_pin.sym} 2100 430 0 0 {name=lRV1b lab=VSS}
C {lab_pin.sym} 2080 400 0 0 {name=lRV1c lab=VSS}
T {two units, VBG near 1.25 V at tt, which rests the sources near 0.57 V} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 400 0 0 {name=RV2 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 370 0 0 {name=lRV2a lab=VS}
C {lab_pin.sym} 2300 430 0 0 {name=lRV2b lab=VSS}
C {lab_pin.sym} 2280 400 0 0 {name=lRV2c lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=lCDt lab=VBG}
C {lab_pin.sym} 2500 230 0 0 {name=lCDb lab=VSS}
T {1 pF, AC ground for the common-mode damping resistor} 2520 220 0 0 0.2 0.2 {}
T {FAST CHARGE} 2800 -160 0 0 0.3 0.3 {}
T {While FC is high the whole replica is scaled by three, so VBG heads for its final value with a third of the impedance and cannot overshoot, also with FC stuck high.} 2800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPFC W=128 L=0.4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=lMPFCd lab=FCD}
C {lab_pin.sym} 2780 0 0 0 {name=lMPFCg lab=PB}
C {lab_pin.sym} 2820 -30 0 0 {name=lMPFCs lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=lMPFCb lab=VDD}
T {twice MP2} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPFS W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 0 {name=lMPFSd lab=VBG}
C {lab_pin.sym} 2780 200 0 0 {name=lMPFSg lab=FCB}
C {lab_pin.sym} 2820 170 0 0 {name=lMPFSs lab=FCD}
C {lab_pin.sym} 2820 200 0 0 {name=lMPFSb lab=VDD}
T {drain-side switch keeps PB clear of FC edges} 2840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=MVF W=40 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=lMVFd lab=VBG}
C {lab_pin.sym} 3080 200 0 0 {name=lMVFg lab=VBG}
C {lab_pin.sym} 3120 230 0 0 {name=lMVFs lab=VSF}
C {lab_pin.sym} 3120 200 0 0 {name=lMVFb lab=VS}
T {twice MV1 in two 20 um fingers, in its p-well. It only sets the charge rate while FC is high, so it need not match the core fingers.} 3140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 400 0 0 {name=RVF1 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3100 370 0 0 {name=lRVF1a lab=VSF}
C {lab_pin.sym} 3100 430 0 0 {name=lRVF1b lab=RFB}
C {lab_pin.sym} 3080 400 0 0 {name=lRVF1c lab=VSS}
T {twice RV} 3140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 400 0 0 {name=RVF2 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3300 370 0 0 {name=lRVF2a lab=VSF}
C {lab_pin.sym} 3300 430 0 0 {name=lRVF2b lab=RFB}
C {lab_pin.sym} 3280 400 0 0 {name=lRVF2c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 400 0 0 {name=RVF3 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 370 0 0 {name=lRVF3a lab=VSF}
C {lab_pin.sym} 3500 430 0 0 {name=lRVF3b lab=RFB}
C {lab_pin.sym} 3480 400 0 0 {name=lRVF3c lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 400 0 0 {name=RVF4 L=11 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 370 0 0 {name=lRVF4a lab=VSF}
C {lab_pin.sym} 3700 430 0 0 {name=lRVF4b lab=RFB}
C {lab_pin.sym} 3680 400 0 0 {name=lRVF4c lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 600 0 0 {name=MNFS W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=lMNFSd lab=RFB}
C {lab_pin.sym} 3080 600 0 0 {name=lMNFSg lab=FC}
C {lab_pin.sym} 3120 630 0 0 {name=lMNFSs lab=VSS}
C {lab_pin.sym} 3120 600 0 0 {name=lMNFSb lab=VSS}
T {DIVIDER INPUT BIAS} 3900 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MP3 W=36 L=0.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=lMP3d lab=VCMD}
C {lab_pin.sym} 3880 0 0 0 {name=lMP3g lab=PB}
C {lab_pin.sym} 3920 -30 0 0 {name=lMP3s lab=VDD}
C {lab_pin.sym} 3920 0 0 0 {name=lMP3b lab=VDD}
T {50 uA from one 36 um finger, so that MNC stays one 5 um unit of the buffer tail} 3940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MNC W=5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=lMNCd lab=VCMD}
C {lab_pin.sym} 3880 200 0 0 {name=lMNCg lab=VCMD}
C {lab_pin.sym} 3920 230 0 0 {name=lMNCs lab=VSS}
C {lab_pin.sym} 3920 200 0 0 {name=lMNCb lab=VSS}
T {buffer tail reference} 3940 140 0 0 0.2 0.2 {}
T {VARACTOR BIAS} 4200 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MP5 W=32 L=0.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=lMP5d lab=VVAR}
C {lab_pin.sym} 4180 0 0 0 {name=lMP5g lab=PB}
C {lab_pin.sym} 4220 -30 0 0 {name=lMP5s lab=VDD}
C {lab_pin.sym} 4220 0 0 0 {name=lMP5b lab=VDD}
T {45 uA from one mirror finger} 4240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 250 0 0 {name=MVV W=80 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 220 0 0 {name=lMVVd lab=VVAR}
C {lab_pin.sym} 4180 250 0 0 {name=lMVVg lab=VVAR}
C {lab_pin.sym} 4220 280 0 0 {name=lMVVs lab=VSS}
C {lab_pin.sym} 4220 250 0 0 {name=lMVVb lab=VSS}
T {Wide low-threshold diode, VVAR near 0.5 V. A resistor here followed the mirror's channel-length modulation with the supply and pushed the carrier. The diode's low resistance also lets the varactor diffusions settle quickly after the start.} 4240 330 0 0 0.2 0.2 {}
T {POWER-DOWN} -200 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MDNT W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=lMDNTd lab=NT}
C {lab_pin.sym} -20 1000 0 0 {name=lMDNTg lab=ENAB}
C {lab_pin.sym} 20 1030 0 0 {name=lMDNTs lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=lMDNTb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MDVCASC W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=lMDVCASCd lab=VCASC}
C {lab_pin.sym} 280 1000 0 0 {name=lMDVCASCg lab=ENAB}
C {lab_pin.sym} 320 1030 0 0 {name=lMDVCASCs lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=lMDVCASCb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MDVBG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=lMDVBGd lab=VBG}
C {lab_pin.sym} 580 1000 0 0 {name=lMDVBGg lab=ENAB}
C {lab_pin.sym} 620 1030 0 0 {name=lMDVBGs lab=VOFF}
C {lab_pin.sym} 620 1000 0 0 {name=lMDVBGb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MDVCMD W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=lMDVCMDd lab=VCMD}
C {lab_pin.sym} 880 1000 0 0 {name=lMDVCMDg lab=ENAB}
C {lab_pin.sym} 920 1030 0 0 {name=lMDVCMDs lab=VSS}
C {lab_pin.sym} 920 1000 0 0 {name=lMDVCMDb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MDTAIL W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=lMDTAILd lab=TAIL}
C {lab_pin.sym} 1180 1000 0 0 {name=lMDTAILg lab=ENAB}
C {lab_pin.sym} 1220 1030 0 0 {name=lMDTAILs lab=VOFF}
C {lab_pin.sym} 1220 1000 0 0 {name=lMDTAILb lab=VSS}
T {TAIL, and through Le the core sources} 1240 940 0 0 0.2 0.2 {}
T {OFF LEVEL} -200 1150 0 0 0.3 0.3 {}
T {While ENA is low a weak pull-up into VBG and a long pull-down hold VBG and TAIL, and through Lb and Le the core and buffer terminals, 20 to 60 mV above ground. The drains sit at VDD, which at ff_hot is the rating itself, so this is all the room those pairs have in power-down.} -200 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPVBG1 W=0.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=lMPVBG1d lab=VBGU1}
C {lab_pin.sym} -20 1400 0 0 {name=lMPVBG1g lab=VSS}
C {lab_pin.sym} 20 1370 0 0 {name=lMPVBG1s lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=lMPVBG1b lab=VDD}
T {with MPVBG2, limits the pull-up to 0.17 uA at ss_cold and 0.48 uA at ff_hot. W=0.42 at this length fails the model check at ss.} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MPVBG2 W=0.5 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=lMPVBG2d lab=VBGU2}
C {lab_pin.sym} 280 1400 0 0 {name=lMPVBG2g lab=VSS}
C {lab_pin.sym} 320 1370 0 0 {name=lMPVBG2s lab=VBGU1}
C {lab_pin.sym} 320 1400 0 0 {name=lMPVBG2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPVBG W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=lMPVBGd lab=VBG}
C {lab_pin.sym} 580 1400 0 0 {name=lMPVBGg lab=ENA}
C {lab_pin.sym} 620 1370 0 0 {name=lMPVBGs lab=VBGU2}
C {lab_pin.sym} 620 1400 0 0 {name=lMPVBGb lab=VDD}
T {short switch, so that ENA rising puts little charge on VBG} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MNOFF W=0.42 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=lMNOFFd lab=VOFF}
C {lab_pin.sym} 880 1400 0 0 {name=lMNOFFg lab=VDD}
C {lab_pin.sym} 920 1430 0 0 {name=lMNOFFs lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=lMNOFFb lab=VSS}
T {about 120 kOhm at each corner. Gate on VDD, because a long MDVBG would put its channel charge on VBG when ENAB falls.} 940 1340 0 0 0.2 0.2 {}
T {START-UP CLAMP} 1500 800 0 0 0.3 0.3 {}
T {While FC is high a follower from VDD holds TAIL, and through Le the core sources, near ground. Until MT is biased nothing else holds TAIL, and the plates of the enabled bank bits, falling from VDD, drag the sources down.} 1500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNCLAMP W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=lMNCLAMPd lab=VDD}
C {lab_pin.sym} 1480 1000 0 0 {name=lMNCLAMPg lab=FC}
C {lab_pin.sym} 1520 1030 0 0 {name=lMNCLAMPs lab=VCLAMP}
C {lab_pin.sym} 1520 1000 0 0 {name=lMNCLAMPb lab=VSS}
T {follower from FC feeds MCLAMPD, off with FC low} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MCLAMPD W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=lMCLAMPDd lab=VCLAMP}
C {lab_pin.sym} 1780 1000 0 0 {name=lMCLAMPDg lab=VCLAMP}
C {lab_pin.sym} 1820 1030 0 0 {name=lMCLAMPDs lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=lMCLAMPDb lab=VSS}
T {one Vgs above ground} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MCLAMP W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=lMCLAMPd lab=VDD}
C {lab_pin.sym} 2080 1000 0 0 {name=lMCLAMPg lab=VCLAMP}
C {lab_pin.sym} 2120 1030 0 0 {name=lMCLAMPs lab=TAIL}
C {lab_pin.sym} 2120 1000 0 0 {name=lMCLAMPb lab=VSS}
T {four times MCLAMPD, off once the core lifts TAIL} 2140 940 0 0 0.2 0.2 {}
