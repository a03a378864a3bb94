set units 7                  ;# MT and MK fingers, 1.4 mA at tt
set nfinger 32               ;# MT, MK, MNT, MKR and dummy finger width
set pfinger 32               ;# PMOS mirror finger width, 45 uA each
set mp3_width 36             ;# MP3, 50 uA for the 5 um VCMD diode
set rfinger 20               ;# MR1 and MR2 finger width
set mr2_fingers 5
set vfinger 10               ;# MV1, the core's finger width
set mvf_finger 20
set mnk_width 4.9
set cell sinvio_tail

drc off
units internal
snap internal
cellname rename (UNNAMED) $cell

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# TERMINALS AND CHANNELS
# Every terminal is {net layer x y}: a metal1 or metal3 riser climbs from (x, y) to its
# net's metal2 track in the channel above the row, and the tracks of all channels meet
# one metal3 trunk for each net at the left edge.
set terminals {}
proc terminal {net layer x y} { lappend ::terminals [list $net $layer $x $y] }

proc instance_box {name} {
    select cell $name
    set b [box values]
    return [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]] \
                 [magic::i2u [lindex $b 2]] [magic::i2u [lindex $b 3]]]
}

# Place a transistor with its left edge at x and its centre on y, and hook its gate,
# source and drain to terminals. Returns the right edge.
proc mos {name type w l nf x y drain gate source} {
    box values [um $x] [um $y] [um $x] [um $y]
    set device [expr {$type eq "lvt" ? "nfet_01v8_lvt" : "${type}_01v8"}]
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf \
        guard 0 topc 1 botc 1 full_metal 1
    lassign [instance_box $name] x1 y1 x2 y2
    move s [um [expr {($y2 - $y1) / 2.0}]]
    move e [um 0.8]
    lassign [instance_box $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]

    # generator geometry: contact pitch, gate pad offset and half width
    if {$nf > 1 && $l < 0.19} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
    set offset [expr {$type eq "pfet" ? 0.205 : 0.16}]
    set half [expr {$l / 2.0 - 0.02 > 0.145 ? $l / 2.0 - 0.02 : 0.145}]
    set top [expr {$cy + $w / 2.0 + $offset}]
    set bottom [expr {$cy - $w / 2.0 - $offset}]
    set first [expr {$cx - $nf * $pitch / 2.0}]

    # gate bars joined on the left
    set left [expr {$first - 0.115 - 0.22 - 0.3}]
    set right [expr {$cx + ($nf - 1) * $pitch / 2.0 + $half}]
    rect m1 $left [expr {$top}] $right [expr {$top + 0.23}]
    rect m1 $left [expr {$bottom - 0.23}] $right $bottom
    rect m1 $left [expr {$bottom - 0.23}] [expr {$left + 0.3}] [expr {$top + 0.23}]
    terminal $gate m1 [expr {$left + 0.15}] [expr {$top + 0.23}]

    # source on even strips low, drain on odd strips high
    # A narrow finger moves both contacts toward its centre, so that they stay 0.14 um clear of the gate bars.
    set shift [expr {min($w / 4.0, $w / 2.0 + $offset - 0.3)}]
    set ys [expr {$cy - $shift}]
    set yd [expr {$cy + $shift}]
    set xs [expr {$first - 0.15}]
    set xd [expr {$first + $pitch + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} { via1 $xk $ys } else { via1 $xk $yd }
    }
    set xse [expr {$first + 2 * ($nf / 2) * $pitch}]
    set xde [expr {$first + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    rect m2 [expr {$xs - 0.2}] [expr {$ys - 0.16}] [expr {$xse + 0.16}] [expr {$ys + 0.16}]
    rect m2 [expr {$first + $pitch - 0.16}] [expr {$yd - 0.16}] [expr {max($xd, $xde) + 0.2}] [expr {$yd + 0.16}]
    via2 $xs $ys
    via2 $xd $yd
    terminal $source m3 $xs $ys
    terminal $drain m3 $xd $yd
    return [expr {max($x2, $xd + 0.2, $xse + 0.16)}]
}

# Tap strip under a row, tied to its net through a metal1 riser at the left.
proc tap {type net x1 x2 y} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
    terminal $net m1 [expr {$x1 + 0.15}] $y
}

# Draw the channel above a row: one metal2 track per net, risers ending on them.
set trunk_order {VSS VDD TAIL VBG VCMD VVAR IREF ENA FC ENAB FCB PB NT VCASC TM TMR NG NGA VS VSF RFB FCD FOOT1 FOOT2 VCLAMP VBGU1 VBGU2 VOFF}
set trunk_x0 -2.0
proc trunk_x {net} { return [expr {$::trunk_x0 - 0.8 * [lsearch $::trunk_order $net]}] }
set spans [dict create]
proc channel {base xmax} {
    set nets {}
    foreach t $::terminals { set n [lindex $t 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set index 0
    foreach n $nets {
        set yt [expr {$base + 0.6 + 0.8 * $index}]
        dict set track $n $yt
        rect m2 [expr {[trunk_x $n] - 0.2}] [expr {$yt - 0.15}] $xmax [expr {$yt + 0.15}]
        dict lappend ::spans $n $yt
        incr index
    }
    foreach t $::terminals {
        lassign $t n layer x y
        set yt [dict get $track $n]
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            via1 $x $yt
        } else {
            rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            via2 $x $yt
        }
    }
    set ::terminals {}
    return [expr {$base + 0.6 + 0.8 * [llength $nets]}]
}

# Tap column from the strip under a row up to the top of its devices, contacted on li.
proc column {type x y1 y2} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
    rect li [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] $y2
}

# Place a row of {name type w l nf drain gate source} entries; returns the channel top.
# Devices taller than the latch-up reach of the strip below get a tap column at each end
# of the row and after every 12 um or so.
proc row {entries base type} {
    set height 0
    foreach e $entries { set height [expr {max($height, [lindex $e 2])}] }
    set y [expr {$base + 1.2 + $height / 2.0 + 0.6}]
    set ytap [expr {$base + 0.6}]
    set ytop [expr {$y + $height / 2.0}]
    set columns [expr {$height > 12.0}]
    set tap [expr {$type eq "n" ? "p" : "n"}]
    set x 0.0
    set last -100.0
    foreach e $entries {
        if {$columns && $x - $last > 12.0} {
            set last [expr {$x + 0.4}]
            column $tap $last $ytap $ytop
            set x [expr {$last + 0.6}]
        }
        lassign $e name dtype w l nf drain gate source
        set x [expr {[mos $name $dtype $w $l $nf $x $y $drain $gate $source] + 0.5}]
    }
    if {$columns} {
        column $tap [expr {$x + 0.4}] $ytap $ytop
        set x [expr {$x + 1.0}]
    }
    if {$type eq "n"} {
        tap p VSS -0.6 $x $ytap
    } else {
        rect nwell -1.0 [expr {$ytap - 0.6}] [expr {$x + 0.4}] [expr {$columns ? $ytop + 0.5 : $y}]
        tap n VDD -0.6 $x $ytap
    }
    return [channel [expr {$ytop + 0.7}] [expr {$x + 0.5}]]
}

# MIRROR
# One row of single fingers: MT and MK alternate, the reference pair MNT, MKR sits in
# the middle and a dummy closes each end.
set dummy [list nfet $nfinger 0.3 1 VSS VSS VSS]
set mt [list nfet $nfinger 0.3 1 TM NT VSS]
set mk [list nfet $nfinger 0.15 1 TAIL VCASC TM]
set mirror [list [concat dl $dummy]]
for {set i 0} {$i < $units} {incr i} {
    if {$i == $units / 2} {
        lappend mirror [list mnt nfet $nfinger 0.3 1 TMR NT VSS] \
                       [list mkr nfet $nfinger 0.15 1 NT VCASC TMR]
    }
    lappend mirror [concat mt$i $mt] [concat mk$i $mk]
}
lappend mirror [concat dr $dummy]
set top [row $mirror 0.0 n]

# REFERENCE AND SWITCHES
set top [row [list \
    {msw nfet 2 0.15 1 FOOT1 ENA VSS} \
    [list mr1 nfet $rfinger 1.2 1 IREF IREF FOOT1] \
    [list mr2 nfet $rfinger 1.2 $mr2_fingers PB NG FOOT2] \
    {msw2 nfet 10 0.15 1 FOOT2 ENA VSS} \
    {mns nfet 4 0.15 1 NGA ENA IREF} \
    {mdng nfet 1 0.15 1 NG ENAB VSS} \
] $top n]
set top [row [list \
    {mni nfet 1 0.15 1 ENAB ENA VSS} \
    {mnfi nfet 1 0.15 1 FCB FC VSS} \
    [list mnk nfet $mnk_width 1.5 1 VCASC VCASC VSS] \
    {mnc nfet 5 0.5 1 VCMD VCMD VSS} \
    {mnfs nfet 5 0.15 1 RFB FC VSS} \
    {mdnt nfet 1 0.15 1 NT ENAB VSS} \
    {mdvcasc nfet 1 0.15 1 VCASC ENAB VSS} \
    {mdvbg nfet 1 0.15 1 VBG ENAB VOFF} \
    {mnoff nfet 0.42 12 1 VOFF VDD VSS} \
    {mdvcmd nfet 1 0.15 1 VCMD ENAB VSS} \
    {mdtail nfet 1 0.15 1 TAIL ENAB VOFF} \
    {mnclamp nfet 1 0.5 1 VDD FC VCLAMP} \
    {mclampd nfet 1 0.15 1 VCLAMP VCLAMP VSS} \
    {mclamp nfet 4 0.15 1 VDD VCLAMP TAIL} \
    {mvv lvt 20 0.5 4 VVAR VVAR VSS} \
] $top n]

# PMOS
set top [row [list \
    [list mp0 pfet $pfinger 0.4 1 PB PB VDD] \
    [list mp1 pfet $pfinger 0.4 4 NT PB VDD] \
    [list mp4 pfet $pfinger 0.4 2 VCASC PB VDD] \
    [list mp2 pfet $pfinger 0.4 2 VBG PB VDD] \
    [list mp3 pfet $mp3_width 0.4 1 VCMD PB VDD] \
    [list mp5 pfet $pfinger 0.4 1 VVAR PB VDD] \
    [list mpfc pfet $pfinger 0.4 4 FCD PB VDD] \
    {mpfs pfet 8 0.15 1 VBG FCB FCD} \
    {mpu pfet 1 0.15 1 PB ENA VDD} \
    {mpi pfet 2 0.15 1 ENAB ENA VDD} \
    {mpfi pfet 2 0.15 1 FCB FC VDD} \
    {mpvbg1 pfet 0.5 20 1 VBGU1 VSS VDD} \
    {mpvbg2 pfet 0.5 20 1 VBGU2 VSS VBGU1} \
    {mpvbg pfet 1 0.15 1 VBG ENA VBGU2} \
] $top p]

# CORE GATE REPLICA
# MV1 and MVF share an isolated p-well tied to VS, inside a deep n-well ringed by VDD.
set base [expr {$top + 5.0}]
set height [expr {max($vfinger, $mvf_finger)}]
set x0 2.0
set dx1 [expr {$x0 + 14.0}]
set dy1 [expr {$base + 4.6 + $height}]
rect dnwell $x0 $base $dx1 $dy1
rect nwell [expr {$x0 - 0.4}] [expr {$base - 0.4}] [expr {$dx1 + 0.4}] [expr {$base + 1.03}]
rect nwell [expr {$x0 - 0.4}] [expr {$dy1 - 1.03}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
rect nwell [expr {$x0 - 0.4}] [expr {$base - 0.4}] [expr {$x0 + 1.03}] [expr {$dy1 + 0.4}]
rect nwell [expr {$dx1 - 1.03}] [expr {$base - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
tap n VDD [expr {$x0 + 0.2}] [expr {$dx1 - 0.2}] [expr {$base + 0.4}]
rect pwell [expr {$x0 + 1.03}] [expr {$base + 1.03}] [expr {$dx1 - 1.03}] [expr {$dy1 - 1.03}]
set yd [expr {$base + 2.5 + $height / 2.0}]
set x [expr {$x0 + 2.4}]
set x [expr {[mos mv1 nfet $vfinger 0.15 2 $x $yd VBG VBG VS] + 0.5}]
set x [expr {[mos mvf nfet $mvf_finger 0.15 2 $x $yd VBG VBG VSF] + 0.5}]
tap p VS [expr {$x0 + 1.6}] [expr {$dx1 - 1.6}] [expr {$base + 1.6}]
column p [expr {$x0 + 1.9}] [expr {$base + 1.6}] [expr {$yd + $height / 2.0}]

# RESISTORS
# Vertical poly resistors; the lower head climbs beside the body on metal1.
set x [expr {$dx1 + 5.0}]
foreach {name length a b} {rng 10 NGA NG rv1 11 VS VSS rv2 11 VS VSS
                           rvf1 11 VSF RFB rvf2 11 VSF RFB rvf3 11 VSF RFB rvf4 11 VSF RFB} {
    box values [um $x] [um $base] [um $x] [um $base]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
    lassign [instance_box $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    terminal $a m1 $cx [expr {$y2 - 0.5}]
    rect m1 [expr {$cx - 0.125}] [expr {$y1 + 0.1}] [expr {$cx + 1.05}] [expr {$y1 + 0.4}]
    terminal $b m1 [expr {$cx + 0.9}] [expr {$y1 + 0.1}]
    set x [expr {$x + 2.5}]
}

# CAPACITORS
# The top plate leaves on metal4 and drops to metal3 clear of the bottom plate.
set x [expr {$x + 3.0}]
foreach {name side top bottom} {ck 19 PB ENAB cd 22 VBG VSS} {
    box values [um $x] [um $base] [um $x] [um $base]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    lassign [instance_box $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect m4 [expr {$cx - 0.2}] [expr {$y2 - 1.5}] [expr {$cx + 0.2}] [expr {$y2 + 2.0}]
    via3 $cx [expr {$y2 + 2.0}]
    terminal $top m3 $cx [expr {$y2 + 2.0}]
    terminal $bottom m3 [expr {$x2 - 0.3}] [expr {$y2 - 0.5}]
    set x [expr {$x2 + 3.0}]
}
set top [channel [expr {max($base + 26.0, $dy1 + 2.0)}] $x]

# TRUNKS AND PORTS
set ports {IREF ENA FC TAIL VBG VCMD VVAR VDD VSS}
dict for {net ys} $spans {
    set xt [trunk_x $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} {
        set y2 [expr {$top + 1.0}]
    } elseif {[llength $ys] < 2} {
        continue
    }
    rect m3 [expr {$xt - 0.15}] [expr {$y1 - 0.2}] [expr {$xt + 0.15}] [expr {$y2 + 0.2}]
    foreach y $ys { via2 $xt $y }
}
set index 1
foreach net $ports {
    set xt [trunk_x $net]
    box values [um [expr {$xt - 0.15}]] [um $top] [um [expr {$xt + 0.15}]] [um [expr {$top + 1.0}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write $cell
quit -noprompt
