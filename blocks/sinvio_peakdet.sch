v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=DP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=DN}
C {opin.sym} -400 -520 0 0 {name=p3 lab=VPK}
C {opin.sym} -400 -480 0 0 {name=p4 lab=VTH}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=ENA}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
T {ENABLE} -60 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {enable inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MNE W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPSW W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l9 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 660 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {follower supply, 1 um long to slow the rise of VDF at enable to 0.4 ns, since MD1 and MD2 couple that step onto DP and DN} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNPK W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {holds start from VSS at each enable} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MNDF W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l200 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 940 220 0 0 {name=l201 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 980 250 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {follower supply to VSS when off, so it never floats} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNTH W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {GATE BIAS} -60 620 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MPB W=3 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=GR}
C {lab_pin.sym} -20 740 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 710 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 740 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {about 40 uA at tt, sets how fast the gate bias comes up} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 740 0 0 {name=MX W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 710 0 1 {name=l25 sig_type=std_logic lab=GR}
C {lab_pin.sym} 300 740 0 0 {name=l26 sig_type=std_logic lab=GR}
C {lab_pin.sym} 340 770 0 1 {name=l27 sig_type=std_logic lab=QX}
C {lab_pin.sym} 340 740 0 1 {name=l28 sig_type=std_logic lab=QX}
T {VTH sits a share of its Vgs above VPK} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 740 0 0 {name=MY W=20 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 710 0 1 {name=l29 sig_type=std_logic lab=QX}
C {lab_pin.sym} 620 740 0 0 {name=l30 sig_type=std_logic lab=QX}
C {lab_pin.sym} 660 770 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 740 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {keeps VPK, VTH between 0.75 and 0.9 V at every corner} 680 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 740 0 0 {name=RD1A L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 710 0 0 {name=l33 sig_type=std_logic lab=GR}
C {lab_pin.sym} 960 770 0 0 {name=l34 sig_type=std_logic lab=GB}
C {lab_pin.sym} 940 740 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {four in parallel, GR - GB is about 9% of Vgs(MX)} 1000 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 960 0 0 {name=RD1B L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l36 sig_type=std_logic lab=GR}
C {lab_pin.sym} 0 990 0 0 {name=l37 sig_type=std_logic lab=GB}
C {lab_pin.sym} -20 960 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 960 0 0 {name=RD1C L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 930 0 0 {name=l39 sig_type=std_logic lab=GR}
C {lab_pin.sym} 320 990 0 0 {name=l40 sig_type=std_logic lab=GB}
C {lab_pin.sym} 300 960 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 960 0 0 {name=RD1D L=45 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 930 0 0 {name=l42 sig_type=std_logic lab=GR}
C {lab_pin.sym} 640 990 0 0 {name=l43 sig_type=std_logic lab=GB}
C {lab_pin.sym} 620 960 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 960 0 0 {name=RD2 L=119.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 930 0 0 {name=l45 sig_type=std_logic lab=GB}
C {lab_pin.sym} 960 990 0 0 {name=l46 sig_type=std_logic lab=QX}
C {lab_pin.sym} 940 960 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1180 0 0 {name=CGR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l48 sig_type=std_logic lab=GR}
C {lab_pin.sym} 0 1210 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1180 0 0 {name=CGB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 1150 0 0 {name=l50 sig_type=std_logic lab=GB}
C {lab_pin.sym} 320 1210 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {START-UP} -60 1580 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1700 0 0 {name=CHP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l52 sig_type=std_logic lab=ENA}
C {lab_pin.sym} 0 1730 0 0 {name=l53 sig_type=std_logic lab=GH}
T {about 50 ns with RHP} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1700 0 0 {name=RHP L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1670 0 0 {name=l54 sig_type=std_logic lab=GH}
C {lab_pin.sym} 320 1730 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1700 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1700 0 0 {name=MNH1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1670 0 1 {name=l57 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 620 1700 0 0 {name=l58 sig_type=std_logic lab=GH}
C {lab_pin.sym} 660 1730 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 1700 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {extra bleed while the buffer bias settles, stronger on VPK so that VPK stays below VTH} 680 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1700 0 0 {name=MNH2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=l61 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 940 1700 0 0 {name=l62 sig_type=std_logic lab=GH}
C {lab_pin.sym} 980 1730 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1700 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {DETECTOR} -60 2320 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2440 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2410 0 0 {name=l65 sig_type=std_logic lab=DP}
C {lab_pin.sym} 0 2470 0 0 {name=l66 sig_type=std_logic lab=GD1}
T {top plate on DP, 95% of the carrier reaches the gate} 40 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2440 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 2410 0 0 {name=l67 sig_type=std_logic lab=DN}
C {lab_pin.sym} 320 2470 0 0 {name=l68 sig_type=std_logic lab=GD2}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 2440 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 2410 0 0 {name=l69 sig_type=std_logic lab=GB}
C {lab_pin.sym} 640 2470 0 0 {name=l70 sig_type=std_logic lab=GD1}
C {lab_pin.sym} 620 2440 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {light load on DP, follows common-mode steps in 6 ns} 680 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 2440 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 2410 0 0 {name=l72 sig_type=std_logic lab=GB}
C {lab_pin.sym} 960 2470 0 0 {name=l73 sig_type=std_logic lab=GD2}
C {lab_pin.sym} 940 2440 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {capa.sym} 0 2660 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2630 0 0 {name=l75 sig_type=std_logic lab=GD1}
C {lab_pin.sym} 0 2690 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wire load} 40 2700 0 0 0.2 0.2 {}
C {capa.sym} 320 2660 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 2630 0 0 {name=l77 sig_type=std_logic lab=GD2}
C {lab_pin.sym} 320 2690 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wire load} 360 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2660 0 0 {name=MD1 W=6 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 2630 0 1 {name=l79 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 620 2660 0 0 {name=l80 sig_type=std_logic lab=GD1}
C {lab_pin.sym} 660 2690 0 1 {name=l81 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 660 2660 0 1 {name=l82 sig_type=std_logic lab=VPK}
T {isolated p-well with the body at the source, 12 fF on DP} 680 2700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2660 0 0 {name=MD2 W=6 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2630 0 1 {name=l83 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 940 2660 0 0 {name=l84 sig_type=std_logic lab=GD2}
C {lab_pin.sym} 980 2690 0 1 {name=l85 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 980 2660 0 1 {name=l86 sig_type=std_logic lab=VPK}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2880 0 0 {name=CPK model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l87 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 0 2910 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {equal holds so that kickback cancels} 40 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 2880 0 0 {name=RPK L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 2850 0 0 {name=l89 sig_type=std_logic lab=VPK}
C {lab_pin.sym} 320 2910 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 2880 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {bleed, about 1.3 uA} 360 2920 0 0 0.2 0.2 {}
T {REPLICA} -60 3280 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3400 0 0 {name=RR1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 0 {name=l92 sig_type=std_logic lab=GR}
C {lab_pin.sym} 0 3430 0 0 {name=l93 sig_type=std_logic lab=GE1}
C {lab_pin.sym} -20 3400 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {same gate network as MD1, MD2 so that kickback cancels} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 3400 0 0 {name=RR2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 3370 0 0 {name=l95 sig_type=std_logic lab=GR}
C {lab_pin.sym} 320 3430 0 0 {name=l96 sig_type=std_logic lab=GE2}
C {lab_pin.sym} 300 3400 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 3400 0 0 {name=CR1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 3370 0 0 {name=l98 sig_type=std_logic lab=GE1}
C {lab_pin.sym} 640 3430 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 3400 0 0 {name=CR2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 3370 0 0 {name=l100 sig_type=std_logic lab=GE2}
C {lab_pin.sym} 960 3430 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 0 3620 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3590 0 0 {name=l102 sig_type=std_logic lab=GE1}
C {lab_pin.sym} 0 3650 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wire load} 40 3660 0 0 0.2 0.2 {}
C {capa.sym} 320 3620 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 3590 0 0 {name=l104 sig_type=std_logic lab=GE2}
C {lab_pin.sym} 320 3650 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wire load} 360 3660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 3620 0 0 {name=MR1 W=4.3 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 3590 0 1 {name=l106 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 620 3620 0 0 {name=l107 sig_type=std_logic lab=GE1}
C {lab_pin.sym} 660 3650 0 1 {name=l108 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 660 3620 0 1 {name=l109 sig_type=std_logic lab=VTH}
T {narrower than MD1 for a PTAT share of the offset} 680 3660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3620 0 0 {name=MR2 W=4.3 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3590 0 1 {name=l110 sig_type=std_logic lab=VDF}
C {lab_pin.sym} 940 3620 0 0 {name=l111 sig_type=std_logic lab=GE2}
C {lab_pin.sym} 980 3650 0 1 {name=l112 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 980 3620 0 1 {name=l113 sig_type=std_logic lab=VTH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3840 0 0 {name=CTH model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=l114 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 0 3870 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 3840 0 0 {name=RTH L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 3810 0 0 {name=l116 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 320 3870 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 3840 0 0 {name=l118 sig_type=std_logic lab=VSS}
