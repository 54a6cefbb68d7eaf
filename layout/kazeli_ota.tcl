# ==========================================================================
# kazeli_ota.tcl    folded-cascode OTA of the biquad core, drawn in Magic
# ==========================================================================

# The left half is the VOUTP side (M2 drain FP, M4 M6 M8 M10 M12, DDA pair
# M14 M15); the right half is its mirror image about x0.
namespace eval ota {
    variable x0     38.5        ;# mirror axis
    variable width  77.0
    variable dev    {}          ;# device name -> geometry in cell coordinates

    # Drawn sizes, as in cells/kazeli_ota.sch: finger width, length, fingers.
    # PAIR is M1 and M2 with one dummy at each end, TSA..TRB two tail devices
    # in series each (M18..M25), M26 holds M26 and M27.
    variable size {
        M3    4     1     16
        M12   4     1     6
        M13   4     1     6
        TSA   7     1     2
        TRA   7     1     2
        TSB   7     1     2
        TRB   7     1     2
        PAIR  7.5   0.5   18
        M10   12    1     8
        M11   12    1     8
        M32   4     1     1
        M33   4     1     1
        M30   7     1     2
        M31   7     1     2
        M14   10    0.9   3
        M15   10    0.9   3
        M16   10    0.9   3
        M17   10    0.9   3
        M8    6     0.5   24
        M9    6     0.5   24
        M28   6     0.5   3
        M29   6     0.5   3
        M26   9     0.75  8
        M4    9     0.75  12
        M5    9     0.75  12
        M6    9     0.75  16
        M7    9     0.75  16
    }
    # Nine segments of 5 um, because one end of a 9 um segment would fall in the channel.
    variable resistor {w 0.35 l 5 nx 9}     ;# R1, R2: 45 um in series segments
    variable cap      18.0                  ;# C1, C2: side of the MiM square
    variable gap      0.78                  ;# guard ring to guard ring

    # input pair, pairs of drain-sharing fingers from the left (A = M1, B = M2)
    variable pattern  {B A A B A B B A}
}

# ==========================================================================
# Painting
# ==========================================================================

proc ota::grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc ota::box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    magic::box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc ota::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc ota::hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc ota::vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc ota::via1 {x y} {
    box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc ota::via2 {x y} {
    box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc ota::via3 {x y} {
    box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# m1 up to m3 in one spot
proc ota::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# m3 drop from (x, y1) to (x, y2), with a via2 at both ends
proc ota::drop {x y1 y2} {
    vwire metal3 $x $y1 $y2 0.3
    via2 $x $y1
    via2 $x $y2
}

proc ota::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ==========================================================================
# Devices
# ==========================================================================

# Geometry of a generator MOSFET about its cell origin, as sky130::mos_draw
# lays it out (poly contacts wider than the gate are not handled)
proc ota::mosgeo {kind w l nf topc botc} {
    set gtpc [expr {$kind eq "p" ? 0.32 : 0.275}]
    set dts  [expr {$kind eq "nv" ? 0.38 : 0.28}]
    set dgs  [expr {$kind eq "nv" ? 0.38 : 0.20}]
    set p    [expr {$l + 0.29}]
    set corex [expr {($nf - 1) * $p + $l + 0.58}]
    set te   [expr {$topc ? $gtpc + 0.165 : 0.13}]
    set be   [expr {$botc ? $gtpc + 0.165 : 0.13}]
    set fh   [expr {$w + $te + $be}]
    set yoff [expr {($be - $te) / 2.0}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {lappend cols [expr {($j - $nf / 2.0) * $p}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {($i + 0.5 - $nf / 2.0) * $p}]}
    return [dict create cols $cols gates $gates \
        top [expr {$yoff + $w / 2.0 + $gtpc}] bot [expr {$yoff - $w / 2.0 - $gtpc}] \
        dlo [expr {$yoff - $w / 2.0}] dhi [expr {$yoff + $w / 2.0}] \
        rx [expr {($corex + 2 * ($dts + 0.06) + 0.17) / 2.0}] \
        ry [expr {($fh + 2 * ($dgs + 0.06) + 0.17) / 2.0}]]
}

# Place a generator cell with its origin at (x, y) and the given orientation
proc ota::place {name gencell x y params {orient 0}} {
    magic::box values 0 0 0 0
    magic::gencell sky130::$gencell $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    box $x $y $x $y
    getcell $def $orient child 0 0
    identify $name
    select clear
}

# Finger width, length and fingers of a device from the size table
proc ota::size {name} {
    variable size
    set i [lsearch -exact $size $name]
    if {$i < 0 || $i % 4 != 0} { error "kazeli_ota: no size for $name" }
    return [lrange $size [expr {$i + 1}] [expr {$i + 3}]]
}

# Guard-ring half width and half height of a device before it is placed
proc ota::rx {name kind} {
    lassign [size $name] w l nf
    return [dict get [mosgeo $kind $w $l $nf 1 1] rx]
}

proc ota::ry {name kind topc botc} {
    lassign [size $name] w l nf
    return [dict get [mosgeo $kind $w $l $nf $topc $botc] ry]
}

# MOSFET with guard ring; remembers the geometry shifted to (dx, y) about the axis
proc ota::mos {name gencell kind dx y topc botc ring} {
    variable x0
    variable dev
    lassign [size $name] w l nf
    set x [expr {$x0 + $dx}]
    set params [list w $w l $l nf $nf m 1 guard 1 full_metal 1 \
        topc $topc botc $botc viasrc 100 viadrn 100 viagate 100 {*}$ring]
    place $name $gencell $x $y $params
    set g [mosgeo $kind $w $l $nf $topc $botc]
    set cols {}
    foreach c [dict get $g cols] {lappend cols [expr {$x + $c}]}
    set gates {}
    foreach c [dict get $g gates] {lappend gates [expr {$x + $c}]}
    set d [dict create x $x y $y cols $cols gates $gates]
    foreach k {top bot dlo dhi} {dict set d $k [expr {$y + [dict get $g $k]}]}
    dict set d rx [dict get $g rx]
    dict set d ry [dict get $g ry]
    dict set dev $name $d
}

# Mirrored device pair: left at -dx, right at +dx
proc ota::twins {left right gencell kind dx y topc botc ring} {
    mos $left  $gencell $kind [expr {-$dx}] $y $topc $botc $ring
    mos $right $gencell $kind $dx $y $topc $botc $ring
}

proc ota::get {name key} {
    variable dev
    return [dict get $dev $name $key]
}

proc ota::col {name j} {
    return [lindex [get $name cols] $j]
}

proc ota::gate {name i} {
    return [lindex [get $name gates] $i]
}

# m2 strap across columns js at height y, a via1 on each
proc ota::strap {name js y {ext 0.2}} {
    set xs {}
    foreach j $js {
        set xc [col $name $j]
        via1 $xc $y
        lappend xs $xc
    }
    set xs [lsort -real $xs]
    hwire metal2 [expr {[lindex $xs 0] - $ext}] [expr {[lindex $xs end] + $ext}] $y 0.5
}

# m2 strap along a row of gate contacts (side top or bot), a via1 on each
proc ota::gatestrap {name is side x1 x2} {
    set y [get $name $side]
    foreach i $is {via1 [gate $name $i] $y}
    hwire metal2 $x1 $x2 $y 0.36
}

# Source columns run on m1 to the guard ring (side bot or top)
proc ota::tie {name js side} {
    set y  [get $name y]
    set ry [get $name ry]
    foreach j $js {
        set xc [col $name $j]
        if {$side eq "bot"} {
            rect metal1 [expr {$xc - 0.115}] [expr {$y - $ry}] [expr {$xc + 0.115}] [get $name dlo]
        } else {
            rect metal1 [expr {$xc - 0.115}] [get $name dhi] [expr {$xc + 0.115}] [expr {$y + $ry}]
        }
    }
}

# m1 slab between the guard rings of two devices, at x
proc ota::slab {x ylo yhi {w 0.5}} {
    vwire metal1 $x $ylo $yhi $w
}

proc ota::ringbot {name} {return [expr {[get $name y] - [get $name ry]}]}
proc ota::ringtop {name} {return [expr {[get $name y] + [get $name ry]}]}

proc ota::evens {n} {
    set r {}
    for {set i 0} {$i <= $n} {incr i 2} {lappend r $i}
    return $r
}

proc ota::odds {n} {
    set r {}
    for {set i 1} {$i <= $n} {incr i 2} {lappend r $i}
    return $r
}

proc ota::last {name} {
    return [expr {[llength [get $name cols]] - 1}]
}

# Column and gate counted from the outer edge of side s (-1 left, 1 right)
proc ota::ocol {name s j} {
    if {$s > 0} { set j [expr {[last $name] - $j}] }
    return [col $name $j]
}

proc ota::ogate {name s i} {
    if {$s > 0} { set i [expr {[llength [get $name gates]] - 1 - $i}] }
    return [gate $name $i]
}

# ==========================================================================
# Cell
# ==========================================================================

proc kazeli_ota_draw {} {
    namespace eval ota {
        set dev {}
        set X $x0
        set W $width

        if {[cellname list exists kazeli_ota] != 0} {
            load kazeli_ota
            magic::box values -200000 -200000 200000 200000
            select area
            delete
        } else {
            load kazeli_ota
        }
        set savesnap [snap]
        snap internal
        magic::box values 0 0 0 0

        set nring  {viagb 100 viagt 100}
        set pring  {viagb 100 viagt 100}
        set nfet   sky130_fd_pr__nfet_01v8
        set pfet   sky130_fd_pr__pfet_01v8
        set native sky130_fd_pr__nfet_05v0_nvt

        # ------------------------------------------------------------------
        # Rows
        # ------------------------------------------------------------------
        set y2 16.4                 ;# input pair row
        set y3 34.0                 ;# PMOS cascodes
        set yn 33.05                ;# DDA native pairs
        set yr 16.0                 ;# degeneration resistors, inner end above VINP

        # channel between pair row and PMOS rows
        set yvinn 21.2
        set ycm   21.9
        set yvsp  22.6
        set ycms  23.3
        set ycmr  24.0
        set ycmd  24.7
        set ycmc  25.4
        set yvop  26.1
        set yvon  26.8
        set yv3   29.6              ;# VOUT up to the capacitor top plates

        # ------------------------------------------------------------------
        # Bottom row: tail, sinks, DDA tails (gates on top, VBN)
        # ------------------------------------------------------------------
        set y1 [expr {1.0 + [ry M3 n 1 0]}]

        mos   M3          $nfet n  0.0  $y1 1 0 $nring      ;# tail, 16 bias units, no cascode room
        twins M12 M13     $nfet n 16.1  $y1 1 0 $nring      ;# sinks, 6 bias units, L 1 for rout
        # two tail devices in series share the inner diffusion (SA1, RA1, SB1, RB1);
        # at 7/1 they stand 3 um above the row, on the same rail
        set yt [expr {1.0 + [ry TSA n 1 0]}]
        twins TSA TSB     $nfet n 30.5  $yt 1 0 $nring      ;# M18 M19, M22 M23
        twins TRA TRB     $nfet n 35.0  $yt 1 0 $nring      ;# M20 M21, M24 M25
        set n1top [ringtop M3]

        # ------------------------------------------------------------------
        # Pair row: input pair, NMOS cascodes, CMFB mirror, packed outward
        # ------------------------------------------------------------------
        # eight drain-sharing pairs between two dummies, one centroid for M1 and M2
        mos PAIR sky130_fd_pr__nfet_01v8_lvt n 0.0 $y2 1 1 $nring   ;# lvt: tail headroom at low VCM

        set rb [expr {$n1top + $gap}]
        set dx [expr {[rx PAIR n] + $gap + [rx M10 n]}]
        twins M10 M11 $nfet n $dx [expr {$rb + [ry M10 n 0 1]}] 0 1 $nring   ;# cascodes 96/1
        set dx [expr {$dx + [rx M10 n] + $gap + [rx M32 n]}]
        # M32's gate row level with M30's drain, so one m2 line joins them
        twins M32 M33 $nfet n $dx 12.0 1 0 $nring                           ;# mirror diode and output, one bias unit
        set dx [expr {$dx + [rx M32 n] + $gap + [rx M30 n]}]
        twins M30 M31 $nfet n $dx [expr {$rb + [ry M30 n 0 1]}] 0 1 $nring   ;# mirror cascodes, M10's density

        # ------------------------------------------------------------------
        # DDA degeneration resistors, outer columns
        # ------------------------------------------------------------------
        # 45 um of 0.35 um poly (about 43 kohm) as nine 5 um segments in series
        set rw [dict get $resistor w]
        set rl [dict get $resistor l]
        set rn [dict get $resistor nx]
        set rpar [list w $rw l $rl nx $rn m 1 guard 1 full_metal 1 viagb 100 viagt 100]
        place R1 sky130_fd_pr__res_high_po_0p35 [expr {$X - 33.0}] $yr $rpar
        place R2 sky130_fd_pr__res_high_po_0p35 [expr {$X + 33.0}] $yr $rpar

        # ------------------------------------------------------------------
        # PMOS rows
        # ------------------------------------------------------------------
        set dx [expr {0.6 + [rx M28 p]}]
        twins M28 M29 $pfet p $dx $y3 0 1 $pring                  ;# three fingers of M8
        set dx [expr {$dx + [rx M28 p] + $gap + [rx M8 p]}]
        twins M8 M9   $pfet p $dx $y3 0 1 $pring                  ;# cascodes, 24 fingers for Vdsat

        # DDA native pairs packed against the cascodes' well. Their HV implant,
        # drawn 0.33 um outside the ring, keeps 0.82 um from it (hvi.5: 0.7).
        set xwell [expr {[get M8 x] - [get M8 rx] - 0.35}]
        set dx [expr {$X - $xwell + 1.15 + [rx M14 nv]}]
        twins M14 M17 $native nv $dx $yn 1 1 {viagb 100}          ;# sense VSP, VSN; native: source above its sink
        set dx [expr {$dx + 2 * [rx M14 nv] + 1.4}]
        twins M15 M16 $native nv $dx $yn 1 1 {viagb 100}          ;# reference VCM, implants 0.74 apart (hvi.2a)

        # source row above the native pairs, its n-well clear of their HV implant
        set rb4 [expr {max([ringtop M8] + $gap, [ringtop M14] + 1.7)}]
        set y4  [expr {$rb4 + [ry M4 p 0 1]}]
        mos   M26         $pfet p 0.0 $y4 0 1 $pring              ;# M26 M27 M27 M26 M26 M27 M27 M26
        set dx [expr {[rx M26 p] + $gap + [rx M4 p]}]
        twins M4 M5       $pfet p $dx $y4 0 1 $pring              ;# fixed folding sources
        set dx [expr {$dx + [rx M4 p] + $gap + [rx M6 p]}]
        twins M6 M7       $pfet p $dx $y4 0 1 $pring              ;# CMFB shares, gate CMC

        # one well for both PMOS rows
        set xw3 [expr {[get M9 x] + [get M9 rx] + 0.35 - $X}]
        set xw4 [expr {[get M7 x] + [get M7 rx] + 0.35 - $X}]
        rect nwell [expr {$X - $xw3}] [expr {[ringbot M8] - 0.35}] [expr {$X + $xw3}] [ringbot M4]
        rect nwell [expr {$X - $xw4}] [expr {[ringbot M4] - 0.35}] [expr {$X + $xw4}] [expr {[ringtop M4] + 0.35}]

        # ------------------------------------------------------------------
        # Rails and substrate ties
        # ------------------------------------------------------------------
        set ytop [ringtop M4]
        rect metal1 0 0 $W 1.2                                   ;# VSS
        rect metal1 0 [expr {$ytop - 0.3}] $W [expr {$ytop + 1.3}]  ;# VDDA

        tie M3  [evens 16] bot
        tie M12 [evens 6] bot
        tie M13 [evens 6] bot
        tie TSA {0} bot
        tie TRA {2} bot
        tie TSB {2} bot
        tie TRB {0} bot
        tie M32 {1} bot
        tie M33 {0} bot
        foreach d {M4 M5 M6 M7} {tie $d [evens [last $d]] top}
        tie M26 [odds [last M26]] top

        foreach {d dx} {PAIR -4.0 PAIR 0.0 PAIR 4.0 M10 0.0 M11 0.0} {
            slab [expr {[get $d x] + $dx}] $n1top [ringbot $d]
        }
        # the mirror has no bottom-row device below it: straight to the rail
        foreach d {M32 M33 M30 M31} {slab [get $d x] 0.6 [ringbot $d]}
        set yrb [expr {$yr - $rl / 2.0 - 2.645}]                 ;# resistor guard ring
        set yrt [expr {$yr + $rl / 2.0 + 2.645}]
        foreach {s tails natives} {-1 {TSA TRA} {M14 M15} 1 {TSB TRB} {M17 M16}} {
            foreach d $tails {slab [get $d x] [ringtop $d] $yrb}
            foreach d $natives {slab [ocol $d $s 1] $yrt [ringbot $d]}
        }
        foreach d {M8 M9 M28 M29} {slab [get $d x] [ringtop M8] [ringbot M26] 0.8}

        # ------------------------------------------------------------------
        # Bottom row
        # ------------------------------------------------------------------
        set yvbn [get M3 top]
        foreach d {M3 M12 M13} {
            foreach x [get $d gates] {via1 $x $yvbn}
        }
        hwire metal2 [expr {$X - 36.5}] [expr {$X + 36.5}] $yvbn 0.36   ;# VBN

        # taller tails: gate row strapped, then down the middle column to VBN
        foreach d {TSA TRA TSB TRB} {
            gatestrap $d {0 1} top [expr {[gate $d 0] - 0.2}] [expr {[gate $d 1] + 0.2}]
            vwire metal2 [get $d x] $yvbn [get $d top] 0.36
        }

        strap M3 [odds 16] 4.4                                   ;# TAIL
        strap M12 [odds 6] 2.6                                   ;# NP
        strap M13 [odds 6] 2.6                                   ;# NN

        # ------------------------------------------------------------------
        # Input pair
        # ------------------------------------------------------------------
        set gates(A) {}
        set gates(B) {}
        set drains(A) {}
        set drains(B) {}
        set k 0
        foreach d $pattern {
            lappend gates($d) [expr {2 * $k + 1}] [expr {2 * $k + 2}]
            lappend drains($d) [expr {2 * $k + 2}]
            incr k
        }
        set np [last PAIR]

        # FP below TAIL, FN above it, each beside the other device's gate line
        set yfp2 [expr {$y2 - 1.6}]
        set yfn2 [expr {$y2 + 1.6}]
        strap PAIR [concat 0 [odds $np] $np] $y2                 ;# TAIL, with the dummies' outer diffusion
        strap PAIR $drains(B) $yfp2                              ;# FP
        strap PAIR $drains(A) $yfn2                              ;# FN
        # TAIL up from the tail, outside both drain straps
        foreach j [list 0 1 [expr {$np - 1}] $np] {drop [col PAIR $j] 4.4 $y2}

        # dummies: gate and both diffusions on TAIL. With the gate on VSS a dummy
        # is a TAIL-to-TAIL device that LVS keeps and the schematic lacks.
        set yt [get PAIR top]
        foreach {j i} [list 0 0 $np [expr {$np - 1}]] {
            set xc [col PAIR $j]
            set xg [gate PAIR $i]
            rect metal1 [expr {$xc - 0.115}] [expr {[get PAIR dhi] - 0.2}] [expr {$xc + 0.115}] [expr {$yt + 0.115}]
            rect metal1 [expr {min($xc, $xg) - 0.115}] [expr {$yt - 0.115}] [expr {max($xc, $xg) + 0.115}] [expr {$yt + 0.115}]
        }

        set ga [lsort -integer $gates(A)]
        set gb [lsort -integer $gates(B)]
        set xvinn [expr {[gate PAIR [lindex $gb 0]] - 0.2}]
        gatestrap PAIR $ga bot 0 [expr {[gate PAIR [lindex $ga end]] + 0.2}]          ;# VINP
        gatestrap PAIR $gb top $xvinn [expr {[gate PAIR [lindex $gb end]] + 0.2}]     ;# VINN

        # ------------------------------------------------------------------
        # Cascodes and sinks
        # ------------------------------------------------------------------
        set yvcn [get M10 bot]
        set ynp  [expr {$yvcn + 1.05}]
        set yvo2 [expr {[get M10 dhi] - 0.6}]
        foreach d {M10 M11} {
            strap $d [evens [last $d]] $ynp                      ;# NP, NN
            strap $d [odds [last $d]] $yvo2                      ;# VOUTP, VOUTN
            drop [get $d x] 2.6 $ynp
        }
        foreach d {M10 M11 M30 M31} {foreach x [get $d gates] {via1 $x $yvcn}}
        hwire metal2 [expr {[gate M30 0] - 0.2}] [expr {[gate M31 end] + 0.2}] $yvcn 0.4   ;# VCN

        # ------------------------------------------------------------------
        # CMFB mirror
        # ------------------------------------------------------------------
        set ym [get M32 top]
        set ys 11.0
        foreach {diode casc s} {M32 M30 -1 M33 M31 1} {
            set xs [list [col $casc 0] [col $casc 2] [col $diode [expr {$s < 0 ? 0 : 1}]]]
            foreach x $xs {via1 $x $ys}
            hwire metal2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}] $ys 0.5   ;# CMDS, CMCS
            set xg [get $diode x]
            set xd [col $casc 1]
            via1 $xg $ym
            drop $xg $ym $ycmd                                   ;# CMD to the gates
            via1 $xd $ym
            if {$s < 0} {
                hwire metal2 [expr {$xd - 0.2}] [expr {$xg + 0.2}] $ym 0.4   ;# CMD, M30's drain
            } else {
                via2 $xd $ym                                     ;# CMC, M31's drain
            }
        }
        set xcmc [expr {[col M31 1] - $X}]

        # ------------------------------------------------------------------
        # DDA
        # ------------------------------------------------------------------
        # Each DDA device is wired alike from its side's outer edge (sources on
        # columns 0 and 2, gate drop on gate 2), so sense and reference match.
        set rp [expr {$rw + 0.48}]
        set yin  [expr {$yr - $rl / 2.0 - 0.4}]                  ;# inner resistor end
        set yout [expr {$rn % 2 ? $yr + $rl / 2.0 + 0.4 : $yin}]
        foreach {sense ref s stail rtail} {M14 M15 -1 TSA TRA M17 M16 1 TSB TRB} {
            set xsense [ocol $sense $s 0]
            set xref   [ocol $ref $s 0]

            # resistor segments from the axis outward, links alternating top and bottom
            set rx0 [expr {$X + $s * 33.0}]
            set seg {}
            for {set k 0} {$k < $rn} {incr k} {
                lappend seg [expr {$rx0 - $s * (($rn - 1) / 2.0 - $k) * $rp}]
            }
            for {set k 0} {$k < $rn - 1} {incr k} {
                set xa [lindex $seg $k]
                set xb [lindex $seg [expr {$k + 1}]]
                set ye [expr {$k % 2 ? $yr - $rl / 2.0 - 1.0 : $yr + $rl / 2.0 + 1.0}]
                rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$ye - 0.5}] [expr {max($xa, $xb) + 0.125}] [expr {$ye + 0.5}]
            }

            # source risers: tail drain, resistor end, native sources
            foreach {xr tail jt xend yend} [list $xsense $stail 2 [lindex $seg 0] $yin \
                                             $xref $rtail 0 [lindex $seg end] $yout] {
                drop $xr 4.4 30.0
                set xt [ocol $tail $s $jt]
                via1 $xt 4.4
                hwire metal2 [expr {min($xt, $xr) - 0.2}] [expr {max($xt, $xr) + 0.2}] 4.4 0.5   ;# SA, RA, SB, RB
                via1 $xend $yend
                hwire metal2 [expr {min($xend, $xr) - 0.2}] [expr {max($xend, $xr) + 0.2}] $yend 0.36
                via2 $xr $yend
            }

            foreach {d ygate ydrain} [list $sense [expr {$s < 0 ? $yvsp : $yvinn}] $ycms $ref $ycm $ycmr] {
                set xs [list [ocol $d $s 0] [ocol $d $s 2]]
                set xd [list [ocol $d $s 1] [ocol $d $s 3]]
                foreach x $xs {via1 $x 30.0}
                hwire metal2 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}] 30.0 0.5
                foreach x $xd {via1 $x 36.0}
                hwire metal2 [expr {[::tcl::mathfunc::min {*}$xd] - 0.2}] [expr {[::tcl::mathfunc::max {*}$xd] + 0.2}] 36.0 0.5
                drop [lindex $xd 0] 36.0 $ydrain                     ;# CMS, CMR
                gatestrap $d {0 1 2} bot [expr {[gate $d 0] - 0.2}] [expr {[gate $d 2] + 0.2}]
                drop [ogate $d $s 2] [get $d bot] $ygate             ;# VSP, VSN, VCM
            }
        }
        # channel reach of the left drops, from the axis
        set dvs [expr {$X - [ogate M14 -1 2]}]
        set dvc [expr {$X - [ogate M15 -1 2]}]
        set dcs [expr {$X - [ocol M14 -1 1]}]
        set dcr [expr {$X - [ocol M15 -1 1]}]

        # ------------------------------------------------------------------
        # PMOS cascodes
        # ------------------------------------------------------------------
        set yvcp [get M8 bot]
        set yvo3 [expr {$yvcp + 0.85}]
        set yfp3 [expr {[get M8 dhi] - 0.6}]

        # FP and FN rise beside the pair, clear of the other drain strap
        set xfp [col PAIR 3]
        set xfn [col PAIR [expr {$np - 3}]]

        foreach {d s xf} [list M8 -1 $xfp M9 1 $xfn] {
            set n [last $d]
            strap $d [odds $n] $yfp3                             ;# FP, FN
            hwire metal2 [col $d [expr {$s < 0 ? $n - 1 : 1}]] [expr {$xf - $s * 0.2}] $yfp3 0.5
            strap $d [evens $n] $yvo3                            ;# VOUTP, VOUTN
        }
        strap M28 {0 2} $yfp3                                    ;# CMS
        strap M28 {1 3} $yvo3                                    ;# CMD
        strap M29 {1 3} $yfp3                                    ;# CMR
        strap M29 {0 2} $yvo3                                    ;# CMC
        foreach d {M8 M28 M29 M9} {foreach x [get $d gates] {via1 $x $yvcp}}
        hwire metal2 [expr {[gate M8 0] - 0.2}] [expr {[gate M9 end] + 0.2}] $yvcp 0.36   ;# VCP

        # ------------------------------------------------------------------
        # PMOS sources
        # ------------------------------------------------------------------
        set yvbp  [get M4 bot]
        set yfp4  [expr {$y4 + 0.1}]
        set ycms4 [expr {$y4 + 1.6}]
        set ycmr4 [expr {$y4 - 1.9}]
        foreach {src share s xf} [list M4 M6 -1 $xfp M5 M7 1 $xfn] {
            strap $src [odds [last $src]] $yfp4 0.0
            strap $share [odds [last $share]] $yfp4 0.0
            set xo [col $share [expr {$s < 0 ? 1 : [last $share] - 1}]]
            hwire metal2 $xo [expr {$xf - $s * 0.2}] $yfp4 0.5    ;# FP, FN
        }
        set xcms [col M28 0]
        set xcmr [col M29 3]
        strap M26 {0 4 8} $ycms4                                 ;# CMS
        strap M26 {2 6} $ycmr4                                   ;# CMR
        hwire metal2 [col M26 6] [expr {$xcmr + 0.2}] $ycmr4 0.5

        foreach d {M4 M26 M5} {foreach x [get $d gates] {via1 $x $yvbp}}
        hwire metal2 [expr {[gate M4 0] - 0.2}] [expr {[gate M5 end] + 0.2}] $yvbp 0.36   ;# VBP
        foreach d {M6 M7} {
            foreach x [get $d gates] {via1 $x $yvbp}
            hwire metal2 [expr {[gate $d 0] - 0.2}] [expr {[gate $d end] + 0.2}] $yvbp 0.36  ;# CMC
        }

        # ------------------------------------------------------------------
        # Verticals
        # ------------------------------------------------------------------
        # FN's wire starts level with FP's, below its own strap, so that both
        # folding nodes carry the same metal and cross the same lines
        foreach xf [list $xfp $xfn] {
            vwire metal3 $xf $yfp2 $yfp4 0.3
            via2 $xf $yfp3
            via2 $xf $yfp4
        }
        via2 $xfp $yfp2
        via2 $xfn $yfn2

        drop $xcms $ycms $ycms4                                  ;# CMS: DDA sense drains, M28, M26
        via2 $xcms $yfp3
        drop $xcmr $ycmr $ycmr4                                  ;# CMR: DDA reference drains, M29, M27
        via2 $xcmr $yfp3
        drop [col M28 1] $yvo3 $ycmd                             ;# CMD
        drop [col M29 2] $yvo3 $ycmc                             ;# CMC

        foreach {d s yline} [list M10 -1 $yvop M11 1 $yvon] {
            set xo [col $d [expr {$s < 0 ? 5 : 3}]]
            vwire metal3 $xo $yvo2 $yvo3 0.3                     ;# VOUTP, VOUTN
            via2 $xo $yvo2
            via2 $xo $yline
            via2 $xo $yvo3
        }

        # ------------------------------------------------------------------
        # Channel
        # ------------------------------------------------------------------
        hwire metal2 0 [expr {$xvinn + 0.2}] $yvinn 0.4           ;# VINN
        drop $xvinn [get PAIR top] $yvinn
        hwire metal2 [expr {$X + $dvs - 0.2}] $W $yvinn 0.4                   ;# VSN
        hwire metal2 [expr {$X - $dvc - 0.2}] [expr {$X + $dvc + 0.2}] $ycm 0.4   ;# VCM
        hwire metal2 [expr {$X - $dvs - 0.2}] $W $yvsp 0.4                    ;# VSP
        hwire metal2 [expr {$X - $dcs - 0.2}] [expr {$X + $dcs + 0.2}] $ycms 0.4  ;# CMS
        hwire metal2 [expr {$X - $dcr - 0.2}] [expr {$X + $dcr + 0.2}] $ycmr 0.4  ;# CMR
        hwire metal2 [expr {[get M32 x] - 0.2}] [expr {[get M33 x] + 0.2}] $ycmd 0.4   ;# CMD
        hwire metal2 [expr {$X - $xcmc - 0.2}] [expr {$X + $xcmc + 0.2}] $ycmc 0.4     ;# CMC
        hwire metal2 [expr {[col M10 5] - 0.2}] $W $yvop 0.4     ;# VOUTP
        hwire metal2 [expr {[col M11 3] - 0.2}] $W $yvon 0.4     ;# VOUTN

        # ------------------------------------------------------------------
        # Compensation capacitors
        # ------------------------------------------------------------------
        # Over the PMOS rows, 1.34 um clear of the m3 beside and below them
        # (capm.11); the generator's MiM square sits 0.73 um off its origin.
        set xcapm [expr {$xfn - $X + 2.36}]                      ;# inner MiM edge
        set xc [expr {$xcapm + $cap / 2.0 + 0.73}]
        set yc [expr {$yvo3 + 1.64 + $cap / 2.0}]
        set cpar [list w $cap l $cap nx 1 ny 1]
        # C1 mirrored so that its bottom-plate strip faces out, like C2's
        place C1 sky130_fd_pr__cap_mim_m3_1 [expr {$X - $xc}] $yc $cpar h
        place C2 sky130_fd_pr__cap_mim_m3_1 [expr {$X + $xc}] $yc $cpar

        # bottom plates: CMC from the channel, the M6/M7 gates by a via2 in the strip
        set ypl [expr {$yc - $cap / 2.0 + 0.1}]
        vwire metal3 [expr {$X - $xcmc}] $ycmc $ypl 0.3
        vwire metal3 [expr {$X + $xcmc}] $ym $ypl 0.3
        foreach s {-1 1} {
            via2 [expr {$X + $s * $xcmc}] $ycmc
            via2 [expr {$X + $s * $xcmc}] $yvbp
        }

        # top plates: VOUTP, VOUTN on m4
        foreach {d s} {M10 -1 M11 1} {
            set xo [col $d [expr {$s < 0 ? 5 : 3}]]
            via3 $xo $yv3
            rect metal4 [expr {$xo - 0.2}] [expr {$yv3 - 0.2}] [expr {$xo + 0.2}] [expr {$yc - $cap / 2.0 + 0.7}]
        }

        # ------------------------------------------------------------------
        # Pins
        # ------------------------------------------------------------------
        foreach {name dx y} [list VCM -26.0 $ycm VBN -12.5 $yvbn VCP -8.0 $yvcp VBP 0.0 $yvbp VCN 12.5 $yvcn] {
            set x [expr {$X + $dx}]
            pin $name metal3 [expr {$x - 0.2}] 1.3 [expr {$x + 0.2}] 2.3
            vwire metal3 $x 0 $y 0.4
            via2 $x $y
        }

        pin VINP  metal2 0 [expr {[get PAIR bot] - 0.18}] 1.0 [expr {[get PAIR bot] + 0.18}]
        pin VINN  metal2 0 [expr {$yvinn - 0.2}] 1.0 [expr {$yvinn + 0.2}]
        pin VOUTP metal2 [expr {$W - 1.0}] [expr {$yvop - 0.2}] $W [expr {$yvop + 0.2}]
        pin VOUTN metal2 [expr {$W - 1.0}] [expr {$yvon - 0.2}] $W [expr {$yvon + 0.2}]
        pin VSP   metal2 [expr {$W - 1.0}] [expr {$yvsp - 0.2}] $W [expr {$yvsp + 0.2}]
        pin VSN   metal2 [expr {$W - 1.0}] [expr {$yvinn - 0.2}] $W [expr {$yvinn + 0.2}]
        pin VSS   metal1 0 0 $W 1.2
        pin VDDA  metal1 0 [expr {$ytop - 0.3}] $W [expr {$ytop + 1.3}]

        select clear
        snap $savesnap
    }
}

# ==========================================================================
# Standalone
# ==========================================================================

# KAZELI_OTA_GDS=build/ota_layout/kazeli_ota.gds magic -dnull -noconsole \
#   -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kazeli_ota.tcl
if {[info exists ::env(KAZELI_OTA_GDS)]} {
    kazeli_ota_draw
    load kazeli_ota
    gds write $::env(KAZELI_OTA_GDS)
    quit -noprompt
}
