v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inversion-mode varactors, gates joined at VTUNE, each coupled to its tank node by a MIM. The diffusions sit at VVAR, about 0.5 V from the tail, not at the sources' level, which rises with the swing. The C-V step then falls near VTUNE = 1 V at every supply and swing.} -400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=SP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=SN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VVAR}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
T {COUPLING} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CCP model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=SP}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=VARP}
T {1.4 pF, about three times the varactor at its largest. Bottom plate on the diffusion side.} 20 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CCN model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l11 lab=SN}
C {lab_pin.sym} 400 -170 0 0 {name=l12 lab=VARN}
T {VARACTORS} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MVP W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L of 1 um for a larger step over the fixed overlap and junctions. The channel loss still leaves the ratio above 3.} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VARP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VTUNE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VARP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MVN W=80 L=1 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VARN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VTUNE}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VARN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {DIFFUSION BIAS} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RBP L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l13 lab=VARP}
C {lab_pin.sym} 0 280 0 0 {name=l14 lab=VVAR}
C {lab_pin.sym} -20 250 0 0 {name=l15 lab=VSS}
T {About 9 kOhm. The sources' mean level rises by about 0.4 V as the swing builds, and the diffusions must follow it back to VVAR within tens of ns. The loss costs about 1% of the ratio.} 20 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=RBN L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l16 lab=VARN}
C {lab_pin.sym} 400 280 0 0 {name=l17 lab=VVAR}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=VSS}
