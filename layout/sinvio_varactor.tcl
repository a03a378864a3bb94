# SIZES
set width 80.0       ;# each varactor, um
set length 1.0
set fingers 8
set mim_side 26.0    ;# CCP and CCN, square
set res_length 8.0   ;# RBP and RBN
set gap 2.0          ;# between the two diffusions, the VTUNE bar runs in it
set straps 3         ;# metal2 straps across the fingers
set strap_pitch 3.3

# FLOOR PLAN
set spine_gap 0.1    ;# from the outer diffusion edge to the VARP and VARN spines
set res_gap 0.7      ;# from a spine to its resistor's centre
set ring_gap 1.0     ;# from a resistor's centre to the tie ring
set mim_gap 0.5      ;# from the tie ring to a bottom plate

# DERIVED
set finger [expr {$width / $fingers}]
set pitch [expr {max($length, 0.19) + 0.29}]   ;# finger pitch of the kit's nfet generator
set diffw [expr {$fingers * $pitch + 0.29}]
set half [expr {$finger / 2.0}]
set inner [expr {$gap / 2.0}]
set outer [expr {$inner + $diffw}]
set cx [expr {$inner + $diffw / 2.0}]
set spinex0 [expr {$outer + $spine_gap}]
set spinex1 [expr {$spinex0 + 0.8}]
set resx [expr {$spinex1 + $res_gap}]
set ringx [expr {$resx + $ring_gap}]
set plate_x [expr {$mim_side / 2.0 + 0.93}]    ;# half extents of the generator's bottom plate
set plate_y [expr {$mim_side / 2.0 + 0.2}]
set mimx [expr {$ringx + 1.0 + $mim_gap + $plate_x}]
set edgex [expr {$mimx + $plate_x}]
set head [expr {$res_length / 2.0 + 1.0}]      ;# resistor centre to the middle of a head
set top_strap [expr {($straps - 1) / 2.0 * $strap_pitch}]
set resy [expr {$top_strap - $head}]
set vvary [expr {$resy - $head - 1.75}]        ;# lower edge of the VVAR bar
set mimy [expr {($half + 0.69 + $vvary) / 2.0}]
set edgey0 [expr {$mimy - $plate_y}]
set edgey1 [expr {$mimy + $plate_y}]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A rectangle and its mirror image, a0 and a1 measured out from the centre line
proc pair {layer a0 y0 a1 y1} {
    rect $layer $a0 $y0 $a1 $y1
    rect $layer -$a1 $y0 -$a0 $y1
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc annulus {layer x0 y0 x1 y1 from to} {
    rect $layer [expr {$x0 - $to}] [expr {$y0 - $to}] [expr {$x1 + $to}] [expr {$y0 - $from}]
    rect $layer [expr {$x0 - $to}] [expr {$y1 + $from}] [expr {$x1 + $to}] [expr {$y1 + $to}]
    rect $layer [expr {$x0 - $to}] [expr {$y0 - $to}] [expr {$x0 - $from}] [expr {$y1 + $to}]
    rect $layer [expr {$x1 + $from}] [expr {$y0 - $to}] [expr {$x1 + $to}] [expr {$y1 + $to}]
}

# Tap ring 1 um wide around the given inner edge. The licon row sits inside and the mcon row
# outside, because the kit's Magic rules do not let the two contacts share a spot.
proc tie_ring {diff contact x0 y0 x1 y1} {
    annulus $diff $x0 $y0 $x1 $y1 0.0 0.41
    annulus li $x0 $y0 $x1 $y1 0.0 1.0
    annulus $contact $x0 $y0 $x1 $y1 0.12 0.29
    annulus m1 $x0 $y0 $x1 $y1 0.5 1.0
    annulus mcon $x0 $y0 $x1 $y1 0.65 0.82
}

# One via1 a side landing on a 0.23 um generator strip, widened to the via's 0.26 um
proc strip_via {a y0 y1} {
    pair m1 [expr {$a - 0.13}] $y0 [expr {$a + 0.13}] $y1
    pair via1 [expr {$a - 0.13}] $y0 [expr {$a + 0.13}] $y1
}

proc place {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
    identify $name
}

load sinvio_varactor -silent
units internal
box 0 0 0 0

# DEVICES
magic::gencell sky130::sky130_fd_pr__nfet_01v8 MVP \
    w $finger l $length nf $fingers guard 0 topc 1 botc 1
set device [instance list celldef MVP]

# The kit's MIM generator quietly clamps a plate to 30 um unless its limits are raised with it.
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CCP \
    w $mim_side l $mim_side wmax $mim_side lmax $mim_side
set mim [instance list celldef CCP]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RBP l $res_length guard 0
set resistor [instance list celldef RBP]

foreach name {MVP CCP RBP} {
    select cell $name
    delete
}

# The generator puts a MIM's bottom plate contact on its right, so CCN is flipped to keep both
# contacts toward the varactors.
place $device MVP -$cx 0
place $device MVN $cx 0
place $mim CCP -$mimx $mimy
place $mim CCN $mimx $mimy h
place $resistor RBP -$resx $resy
place $resistor RBN $resx $resy
select clear

# GATE STRAPS AND VTUNE
pair m1 0.0 [expr {-$half - 0.69}] [expr {$outer - 0.145}] [expr {-$half - 0.16}]
pair m1 0.0 [expr {$half + 0.16}] [expr {$outer - 0.145}] [expr {$half + 0.69}]
rect m1 -0.35 [expr {-$half - 0.69}] 0.35 [expr {$half + 0.69}]
rect via1 -0.3 [expr {$half + 0.2}] 0.3 [expr {$half + 0.65}]
rect m2 -0.35 [expr {$half + 0.15}] 0.35 $edgey1

# VARP AND VARN
# Every strip drops to the metal2 straps, which meet a spine at the outer edge. The spine rises to
# metal3 at each strap and runs straight over the resistor and the tie ring to the bottom plate.
for {set i 0} {$i < $straps} {incr i} {
    set yc [expr {$top_strap - $i * $strap_pitch}]
    set y0 [expr {$yc - 0.5}]
    set y1 [expr {$yc + 0.5}]
    for {set k 0} {$k <= $fingers} {incr k} {
        strip_via [expr {$inner + 0.145 + $k * $pitch}] $y0 $y1
    }
    pair m2 [expr {$inner + 0.015}] $y0 $spinex1 $y1
    pair via2 [expr {$spinex0 + 0.1}] [expr {$y0 + 0.1}] [expr {$spinex1 - 0.1}] [expr {$y1 - 0.1}]
    pair m3 $spinex0 $y0 [expr {$mimx - $plate_x + 0.3}] $y1
}
pair m2 $spinex0 [expr {-$top_strap - 0.5}] $spinex1 [expr {$top_strap + 0.5}]
box values -${spinex1}um 0 -${spinex0}um 0
label VARP c metal2
box values ${spinex0}um 0 ${spinex1}um 0
label VARN c metal2

# RESISTOR HEADS AND VVAR
pair m2 $spinex1 [expr {$top_strap - 0.5}] [expr {$resx + 0.2}] [expr {$top_strap + 0.5}]
pair m1 [expr {$resx - 0.13}] [expr {$top_strap - 0.4}] [expr {$resx + 0.13}] [expr {$top_strap + 0.4}]
pair via1 [expr {$resx - 0.13}] [expr {$top_strap - 0.4}] [expr {$resx + 0.13}] [expr {$top_strap + 0.4}]
pair m1 [expr {$resx - 0.14}] $vvary [expr {$resx + 0.14}] [expr {$resy - $head + 0.7}]
rect m1 [expr {-$resx - 0.14}] $vvary [expr {$resx + 0.14}] [expr {$vvary + 0.5}]
rect via1 -0.3 [expr {$vvary + 0.05}] 0.3 [expr {$vvary + 0.45}]
rect m2 -0.35 $edgey0 0.35 [expr {$vvary + 0.5}]

# TIE RING
tie_ring psd psc -$ringx [expr {$edgey0 + 1.0}] $ringx [expr {$edgey1 - 1.0}]

# SP AND SN TABS TO THE CELL EDGE
set tabx [expr {$mimx + $mim_side / 2.0}]
pair m4 $tabx [expr {$mimy - 0.5}] $edgex [expr {$mimy + 0.5}]

# PORTS
pin SP m4 -$edgex [expr {$mimy - 0.5}] [expr {-$edgex + 0.6}] [expr {$mimy + 0.5}]
pin SN m4 [expr {$edgex - 0.6}] [expr {$mimy - 0.5}] $edgex [expr {$mimy + 0.5}]
pin VTUNE m2 -0.35 [expr {$edgey1 - 0.6}] 0.35 $edgey1
pin VVAR m2 -0.35 $edgey0 0.35 [expr {$edgey0 + 0.6}]
pin VSS m1 [expr {-$ringx - 1.0}] $edgey0 [expr {-$ringx - 0.5}] [expr {$edgey0 + 0.5}]

box values 0 0 0 0
save sinvio_varactor
gds write sinvio_varactor
quit -noprompt
