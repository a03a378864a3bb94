v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each bit is a MIM pair in series with one NMOS switch. An off bit's plates are biased at SCM, the DC level of the sources, so they follow the sources' rise at enable and swing around mid-supply. An on bit's plates sit at VLOW, so the switch gate stays below 1.98 V when the plates dip with the sources' common mode at ff_hot} -400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=SN}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=B2}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=B1}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=B0}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ENA}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CF model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {fixed C2, sets the band centre} -180 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -330 0 0 {name=lf1 lab=SP}
C {lab_pin.sym} -200 -270 0 0 {name=lf2 lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0a lab=SP}
C {lab_pin.sym} 0 30 0 0 {name=l0b lab=AP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CN0 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l0c lab=SN}
C {lab_pin.sym} 300 30 0 0 {name=l0d lab=AN0}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=MS0 W=10.8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 0 {name=l0e lab=AP0}
C {lab_pin.sym} 130 150 0 0 {name=l0f lab=B0}
C {lab_pin.sym} 170 180 0 0 {name=l0g lab=AN0}
C {lab_pin.sym} 170 150 0 0 {name=l0h lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 100 0 0 {name=RP0 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 70 0 0 {name=l0i lab=AP0}
C {lab_pin.sym} 500 130 0 0 {name=l0j lab=BIAS0}
C {lab_pin.sym} 480 100 0 0 {name=l0k lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 100 0 0 {name=RN0 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 70 0 0 {name=l0l lab=AN0}
C {lab_pin.sym} 650 130 0 0 {name=l0m lab=BIAS0}
C {lab_pin.sym} 630 100 0 0 {name=l0n lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MPA0 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l0o lab=SCM}
C {lab_pin.sym} 830 0 0 0 {name=l0p lab=BF0}
C {lab_pin.sym} 870 30 0 0 {name=l0q lab=BIAS0}
C {lab_pin.sym} 870 0 0 0 {name=l0r lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MPB0 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l0s lab=VDD}
C {lab_pin.sym} 1030 0 0 0 {name=l0t lab=BF0}
C {lab_pin.sym} 1070 30 0 0 {name=l0u lab=BB0}
C {lab_pin.sym} 1070 0 0 0 {name=l0v lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 150 0 0 {name=MNA0 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 120 0 0 {name=l0w lab=BIAS0}
C {lab_pin.sym} 830 150 0 0 {name=l0x lab=BF0}
C {lab_pin.sym} 870 180 0 0 {name=l0y lab=VLOW}
C {lab_pin.sym} 870 150 0 0 {name=l0z lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MNB0 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 270 0 0 {name=l0A lab=BB0}
C {lab_pin.sym} 830 300 0 0 {name=l0B lab=BF0}
C {lab_pin.sym} 870 330 0 0 {name=l0C lab=VSS}
C {lab_pin.sym} 870 300 0 0 {name=l0D lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CP1 model=cap_mim_m3_1 W=6 L=6 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l1a lab=SP}
C {lab_pin.sym} 0 530 0 0 {name=l1b lab=AP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CN1 model=cap_mim_m3_1 W=6 L=6 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l1c lab=SN}
C {lab_pin.sym} 300 530 0 0 {name=l1d lab=AN1}
C {sky130_fd_pr/nfet_01v8.sym} 150 650 0 0 {name=MS1 W=21.6 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 620 0 0 {name=l1e lab=AP1}
C {lab_pin.sym} 130 650 0 0 {name=l1f lab=B1}
C {lab_pin.sym} 170 680 0 0 {name=l1g lab=AN1}
C {lab_pin.sym} 170 650 0 0 {name=l1h lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 600 0 0 {name=RP1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l1i lab=AP1}
C {lab_pin.sym} 500 630 0 0 {name=l1j lab=BIAS1}
C {lab_pin.sym} 480 600 0 0 {name=l1k lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 600 0 0 {name=RN1 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 570 0 0 {name=l1l lab=AN1}
C {lab_pin.sym} 650 630 0 0 {name=l1m lab=BIAS1}
C {lab_pin.sym} 630 600 0 0 {name=l1n lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 500 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 470 0 0 {name=l1o lab=SCM}
C {lab_pin.sym} 830 500 0 0 {name=l1p lab=BF1}
C {lab_pin.sym} 870 530 0 0 {name=l1q lab=BIAS1}
C {lab_pin.sym} 870 500 0 0 {name=l1r lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 500 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 470 0 0 {name=l1s lab=VDD}
C {lab_pin.sym} 1030 500 0 0 {name=l1t lab=BF1}
C {lab_pin.sym} 1070 530 0 0 {name=l1u lab=BB1}
C {lab_pin.sym} 1070 500 0 0 {name=l1v lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 650 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 620 0 0 {name=l1w lab=BIAS1}
C {lab_pin.sym} 830 650 0 0 {name=l1x lab=BF1}
C {lab_pin.sym} 870 680 0 0 {name=l1y lab=VLOW}
C {lab_pin.sym} 870 650 0 0 {name=l1z lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 800 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 770 0 0 {name=l1A lab=BB1}
C {lab_pin.sym} 830 800 0 0 {name=l1B lab=BF1}
C {lab_pin.sym} 870 830 0 0 {name=l1C lab=VSS}
C {lab_pin.sym} 870 800 0 0 {name=l1D lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CP2 model=cap_mim_m3_1 W=6 L=6 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l2a lab=SP}
C {lab_pin.sym} 0 1030 0 0 {name=l2b lab=AP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CN2 model=cap_mim_m3_1 W=6 L=6 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l2c lab=SN}
C {lab_pin.sym} 300 1030 0 0 {name=l2d lab=AN2}
C {sky130_fd_pr/nfet_01v8.sym} 150 1150 0 0 {name=MS2 W=43.2 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 1120 0 0 {name=l2e lab=AP2}
C {lab_pin.sym} 130 1150 0 0 {name=l2f lab=B2}
C {lab_pin.sym} 170 1180 0 0 {name=l2g lab=AN2}
C {lab_pin.sym} 170 1150 0 0 {name=l2h lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 1100 0 0 {name=RP2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 1070 0 0 {name=l2i lab=AP2}
C {lab_pin.sym} 500 1130 0 0 {name=l2j lab=BIAS2}
C {lab_pin.sym} 480 1100 0 0 {name=l2k lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 650 1100 0 0 {name=RN2 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 650 1070 0 0 {name=l2l lab=AN2}
C {lab_pin.sym} 650 1130 0 0 {name=l2m lab=BIAS2}
C {lab_pin.sym} 630 1100 0 0 {name=l2n lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 850 1000 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 970 0 0 {name=l2o lab=SCM}
C {lab_pin.sym} 830 1000 0 0 {name=l2p lab=BF2}
C {lab_pin.sym} 870 1030 0 0 {name=l2q lab=BIAS2}
C {lab_pin.sym} 870 1000 0 0 {name=l2r lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1000 0 0 {name=MPB2 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 970 0 0 {name=l2s lab=VDD}
C {lab_pin.sym} 1030 1000 0 0 {name=l2t lab=BF2}
C {lab_pin.sym} 1070 1030 0 0 {name=l2u lab=BB2}
C {lab_pin.sym} 1070 1000 0 0 {name=l2v lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 1150 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1120 0 0 {name=l2w lab=BIAS2}
C {lab_pin.sym} 830 1150 0 0 {name=l2x lab=BF2}
C {lab_pin.sym} 870 1180 0 0 {name=l2y lab=VLOW}
C {lab_pin.sym} 870 1150 0 0 {name=l2z lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 1300 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1270 0 0 {name=l2A lab=BB2}
C {lab_pin.sym} 830 1300 0 0 {name=l2B lab=BF2}
C {lab_pin.sym} 870 1330 0 0 {name=l2C lab=VSS}
C {lab_pin.sym} 870 1300 0 0 {name=l2D lab=VSS}
T {unit 75 fF a side, six um square: the series C1, C2 dilutes the step towards the lowest codes} 20 -60 0 0 0.2 0.2 {}
T {switch 10.8 um a unit, wide enough to make up for the gate drive lost with the plates at VLOW} 190 140 0 0 0.2 0.2 {}
T {67 kOhm, far above the unit's 1.6 kOhm reactance} 520 40 0 0 0.2 0.2 {}
T {BFn selects the plate bias: SCM through a transmission gate when low, VLOW when high} 890 -60 0 0 0.2 0.2 {}
C {capa.sym} -200 -100 0 0 {name=CwSP value=8f}
C {lab_pin.sym} -200 -130 0 0 {name=lw1 lab=SP}
C {lab_pin.sym} -200 -70 0 0 {name=lw2 lab=VSS}
C {capa.sym} -100 -100 0 0 {name=CwSN value=8f}
C {lab_pin.sym} -100 -130 0 0 {name=lw3 lab=SN}
C {lab_pin.sym} -100 -70 0 0 {name=lw4 lab=VSS}
T {estimated wire load} -200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 150 0 0 {name=MNT0 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 120 0 0 {name=l0E lab=BIAS0}
C {lab_pin.sym} 1030 150 0 0 {name=l0F lab=BB0}
C {lab_pin.sym} 1070 180 0 0 {name=l0G lab=SCM}
C {lab_pin.sym} 1070 150 0 0 {name=l0H lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 650 0 0 {name=MNT1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 620 0 0 {name=l1E lab=BIAS1}
C {lab_pin.sym} 1030 650 0 0 {name=l1F lab=BB1}
C {lab_pin.sym} 1070 680 0 0 {name=l1G lab=SCM}
C {lab_pin.sym} 1070 650 0 0 {name=l1H lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1150 0 0 {name=MNT2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 1120 0 0 {name=l2E lab=BIAS2}
C {lab_pin.sym} 1030 1150 0 0 {name=l2F lab=BB2}
C {lab_pin.sym} 1070 1180 0 0 {name=l2G lab=SCM}
C {lab_pin.sym} 1070 1150 0 0 {name=l2H lab=VSS}
T {SOURCE COMMON MODE} 1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 0 0 0 {name=RCP L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lc1 lab=SP}
C {lab_pin.sym} 1400 30 0 0 {name=lc2 lab=SCM}
C {lab_pin.sym} 1380 0 0 0 {name=lc3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1550 0 0 0 {name=RCN L=136 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1550 -30 0 0 {name=lc4 lab=SN}
C {lab_pin.sym} 1550 30 0 0 {name=lc5 lab=SCM}
C {lab_pin.sym} 1530 0 0 0 {name=lc6 lab=VSS}
T {1 MOhm each. SCM is a virtual ground for the differential swing, and the off bits' bias nodes draw no current from it} 1400 -120 0 0 0.2 0.2 {}
T {LOW PLATE LEVEL} 1400 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 450 0 0 {name=RA L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 420 0 0 {name=ll1 lab=NH}
C {lab_pin.sym} 1400 480 0 0 {name=ll2 lab=VLOW}
C {lab_pin.sym} 1380 450 0 0 {name=ll3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 600 0 0 {name=RB L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=ll4 lab=VLOW}
C {lab_pin.sym} 1400 630 0 0 {name=ll5 lab=NL}
C {lab_pin.sym} 1380 600 0 0 {name=ll6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 750 0 0 {name=MEN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 720 0 0 {name=ll7 lab=NL}
C {lab_pin.sym} 1360 750 0 0 {name=ll8 lab=ENA}
C {lab_pin.sym} 1400 780 0 0 {name=ll9 lab=VSS}
C {lab_pin.sym} 1400 750 0 0 {name=ll10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CL model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=ll11 lab=VLOW}
C {lab_pin.sym} 1600 630 0 0 {name=ll12 lab=VSS}
T {VLOW is 0.11 of VDD (0.17 V at ss_cold, 0.21 V at ff_hot). The 70 kOhm divider holds it against the on plates' charge at enable and runs only while ENA is high (33 uA at ff_hot). The 1.6 MOhm divider keeps the same level in power-down, so that the on plates never sit at VSS under a gate at VDD and do not pull the sources down when ENA rises} 1420 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1250 150 0 0 {name=RF0 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 120 0 0 {name=l0I lab=B0}
C {lab_pin.sym} 1250 180 0 0 {name=l0J lab=BF0}
C {lab_pin.sym} 1230 150 0 0 {name=l0K lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1250 650 0 0 {name=RF1 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 620 0 0 {name=l1I lab=B1}
C {lab_pin.sym} 1250 680 0 0 {name=l1J lab=BF1}
C {lab_pin.sym} 1230 650 0 0 {name=l1K lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1250 1150 0 0 {name=RF2 L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 1120 0 0 {name=l2I lab=B2}
C {lab_pin.sym} 1250 1180 0 0 {name=l2J lab=BF2}
C {lab_pin.sym} 1230 1150 0 0 {name=l2K lab=VSS}
T {The pin carries the bounce of the switch gate, so the selector's gates are fed through 300 kOhm} 1270 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 900 0 0 {name=MPEN W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=ll13 lab=VDD}
C {lab_pin.sym} 1360 900 0 0 {name=ll14 lab=ENAB}
C {lab_pin.sym} 1400 930 0 0 {name=ll15 lab=NH}
C {lab_pin.sym} 1400 900 0 0 {name=ll16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1580 900 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=ll17 lab=VDD}
C {lab_pin.sym} 1560 900 0 0 {name=ll18 lab=ENA}
C {lab_pin.sym} 1600 930 0 0 {name=ll19 lab=ENAB}
C {lab_pin.sym} 1600 900 0 0 {name=ll20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1050 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 1020 0 0 {name=ll21 lab=ENAB}
C {lab_pin.sym} 1560 1050 0 0 {name=ll22 lab=ENA}
C {lab_pin.sym} 1600 1080 0 0 {name=ll23 lab=VSS}
C {lab_pin.sym} 1600 1050 0 0 {name=ll24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 450 0 0 {name=RW1 L=193 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 420 0 0 {name=ll25 lab=VDD}
C {lab_pin.sym} 1800 480 0 0 {name=ll26 lab=VLOW}
C {lab_pin.sym} 1780 450 0 0 {name=ll27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 600 0 0 {name=RW2 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 0 {name=ll28 lab=VLOW}
C {lab_pin.sym} 1800 630 0 0 {name=ll29 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=ll30 lab=VSS}
