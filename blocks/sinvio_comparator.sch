v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VPK}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=VTH}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=CLKG}
C {opin.sym} -400 -480 0 0 {name=p4 lab=CMP}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VSS}
T {STRONGARM} -60 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=16 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail, off while CLKG is low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1 W=96 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=T}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {area for 1 mV offset sigma, width for a 2 ns decision at 0.7 V} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2 W=96 L=0.5 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=T}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=ON}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=OP}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 250 0 1 {name=l21 sig_type=std_logic lab=ON}
C {lab_pin.sym} 300 220 0 0 {name=l22 sig_type=std_logic lab=OP}
C {lab_pin.sym} 340 190 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 220 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l25 sig_type=std_logic lab=OP}
C {lab_pin.sym} 620 220 0 0 {name=l26 sig_type=std_logic lab=ON}
C {lab_pin.sym} 660 190 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 1 {name=l29 sig_type=std_logic lab=ON}
C {lab_pin.sym} 940 220 0 0 {name=l30 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 980 190 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 440 0 0 {name=l34 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 20 410 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 320 440 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l37 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 440 0 0 {name=l38 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 340 410 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 470 0 1 {name=l41 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 440 0 0 {name=l42 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 660 410 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 440 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {capa.sym} 960 440 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 410 0 0 {name=l45 sig_type=std_logic lab=ON}
C {lab_pin.sym} 960 470 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {estimated wire load} 1000 480 0 0 0.2 0.2 {}
C {capa.sym} 0 660 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 630 0 0 {name=l47 sig_type=std_logic lab=OP}
C {lab_pin.sym} 0 690 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {estimated wire load} 40 700 0 0 0.2 0.2 {}
C {capa.sym} 320 660 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 630 0 0 {name=l49 sig_type=std_logic lab=X1}
C {lab_pin.sym} 320 690 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {estimated wire load} 360 700 0 0 0.2 0.2 {}
C {capa.sym} 640 660 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 630 0 0 {name=l51 sig_type=std_logic lab=X2}
C {lab_pin.sym} 640 690 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {estimated wire load} 680 700 0 0 0.2 0.2 {}
T {SR LATCH} -60 1060 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} 0 1180 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 1180 0 0 {name=l53 sig_type=std_logic lab=ON}
C {lab_pin.sym} 40 1180 0 1 {name=l54 sig_type=std_logic lab=S}
T {equal loads on ON, OP whatever the latch holds} 40 1220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 320 1180 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 280 1180 0 0 {name=l55 sig_type=std_logic lab=OP}
C {lab_pin.sym} 360 1180 0 1 {name=l56 sig_type=std_logic lab=R}
C {sky130_stdcells/nor2_1.sym} 640 1180 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 580 1160 0 0 {name=l57 sig_type=std_logic lab=R}
C {lab_pin.sym} 580 1200 0 0 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 1180 0 1 {name=l59 sig_type=std_logic lab=CMP}
C {sky130_stdcells/nor2_1.sym} 960 1180 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 900 1160 0 0 {name=l60 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 1200 0 0 {name=l61 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1020 1180 0 1 {name=l62 sig_type=std_logic lab=QB}
C {capa.sym} 0 1400 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l63 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 0 1430 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {estimated wire load} 40 1440 0 0 0.2 0.2 {}
