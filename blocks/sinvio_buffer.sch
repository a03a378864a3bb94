v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -420 0 0 {name=p_GP lab=GP}
C {ipin.sym} -500 -380 0 0 {name=p_GN lab=GN}
C {opin.sym} -500 -340 0 0 {name=p_DP lab=DP}
C {opin.sym} -500 -300 0 0 {name=p_DN lab=DN}
C {ipin.sym} -500 -260 0 0 {name=p_ENA lab=ENA}
C {ipin.sym} -500 -220 0 0 {name=p_VCMD lab=VCMD}
C {iopin.sym} -500 -180 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -500 -140 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -420 0 0 {name=R1 L=4.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -450 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -390 0 1 {name=l2 lab=DN}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=VSS}
T {about 620 Ohm, holds DP, DN 0.4 V below VDD} -60 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -420 0 0 {name=R2 L=4.4 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -450 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -390 0 1 {name=l5 lab=DP}
C {lab_pin.sym} 380 -420 0 0 {name=l6 lab=VSS}
T {matches R1} 340 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -250 0 0 {name=M1 W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l7 lab=DN}
C {lab_pin.sym} -40 -250 0 0 {name=l8 lab=GP}
C {lab_pin.sym} 0 -220 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 0 -250 0 1 {name=l10 lab=VSS}
T {12 um keeps GP, GN under 25 fF with 3x gain} -80 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -250 0 0 {name=M2 W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 360 -250 0 0 {name=l12 lab=GN}
C {lab_pin.sym} 400 -220 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 400 -250 0 1 {name=l14 lab=VSS}
T {matches M1} 320 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -60 0 0 {name=M3 W=150 L=0.5 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 160 -60 0 0 {name=l16 lab=VCMD}
C {lab_pin.sym} 200 -30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 200 -60 0 1 {name=l18 lab=VSS}
T {30 x the VCMD diode, 1.3 mA at tt} 120 -15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 120 0 0 {name=MI2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -320 120 0 0 {name=l20 lab=ENA}
C {lab_pin.sym} -280 150 0 1 {name=l21 lab=ENB}
C {lab_pin.sym} -280 120 0 1 {name=l22 lab=VDD}
T {minimum inverter} -360 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 270 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 240 0 1 {name=l23 lab=ENB}
C {lab_pin.sym} -320 270 0 0 {name=l24 lab=ENA}
C {lab_pin.sym} -280 300 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -280 270 0 1 {name=l26 lab=VSS}
T {minimum inverter} -360 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l27 lab=VCMD}
C {lab_pin.sym} 160 200 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 200 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 200 200 0 1 {name=l30 lab=VSS}
T {holds VCMD low with ENA low} 120 245 0 0 0.2 0.2 {}
C {capa.sym} 700 -420 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 700 -450 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 700 -390 0 1 {name=l32 lab=VSS}
T {estimated wire load} 640 -375 0 0 0.2 0.2 {}
C {capa.sym} 860 -420 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 860 -450 0 1 {name=l33 lab=DN}
C {lab_pin.sym} 860 -390 0 1 {name=l34 lab=VSS}
T {estimated wire load} 800 -375 0 0 0.2 0.2 {}
C {capa.sym} 700 -220 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 700 -250 0 1 {name=l35 lab=GP}
C {lab_pin.sym} 700 -190 0 1 {name=l36 lab=VSS}
T {estimated wire load} 640 -175 0 0 0.2 0.2 {}
C {capa.sym} 860 -220 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 860 -250 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 860 -190 0 1 {name=l38 lab=VSS}
T {estimated wire load} 800 -175 0 0 0.2 0.2 {}
T {DP is in phase with GP (M1 drains DN)} -20 -540 0 0 0.3 0.3 {}
