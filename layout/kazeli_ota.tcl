# ==========================================================================
# kazeli_ota.tcl    folded-cascode OTA of the biquad core, drawn in Magic
# ==========================================================================

# The left half is the VOUTP side (M2 drain FP, M4 M6 M8 M10 M12, DDA pair
# M14 M15); the right half is its mirror image about x0.
namespace eval ota {
    variable x0     38.5        ;# mirror axis
    variable width  77.0
    variable dev    {}          ;# device name -> geometry in cell coordinates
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

# MOSFET with guard ring; remembers the geometry shifted to (dx, y) about the axis
proc ota::mos {name gencell kind dx y w l nf topc botc ring} {
    variable x0
    variable dev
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

        # ------------------------------------------------------------------
        # Rows
        # ------------------------------------------------------------------
        set y2 14.5                 ;# input pair row
        set y3 31.5                 ;# PMOS cascodes
        set y4 41.1                 ;# PMOS sources
        set yn 33.05                ;# DDA native pairs
        set yr 14.5                 ;# degeneration resistors

        # ------------------------------------------------------------------
        # Bottom row: tail, sinks, DDA tails (gates on top, VBN)
        # ------------------------------------------------------------------
        set g  [mosgeo n 4 1 16 1 0]
        set y1 [expr {1.0 + [dict get $g ry]}]

        mos M3  sky130_fd_pr__nfet_01v8 n   0.0  $y1 4 1 16 1 0 $nring   ;# tail, 16 bias units, no cascode room
        mos M12 sky130_fd_pr__nfet_01v8 n -16.1  $y1 4 1 6 1 0 $nring    ;# sink, 6 bias units, L 1 for rout
        mos M13 sky130_fd_pr__nfet_01v8 n  16.1  $y1 4 1 6 1 0 $nring
        # two bias units in series share the inner diffusion (SA1, RA1, SB1, RB1)
        mos TSA sky130_fd_pr__nfet_01v8 n -30.5  $y1 4 1 2 1 0 $nring    ;# M18 M19
        mos TRA sky130_fd_pr__nfet_01v8 n -35.0  $y1 4 1 2 1 0 $nring    ;# M20 M21
        mos TSB sky130_fd_pr__nfet_01v8 n  30.5  $y1 4 1 2 1 0 $nring    ;# M22 M23
        mos TRB sky130_fd_pr__nfet_01v8 n  35.0  $y1 4 1 2 1 0 $nring    ;# M24 M25

        # ------------------------------------------------------------------
        # Pair row: input pair, NMOS cascodes, CMFB mirror
        # ------------------------------------------------------------------
        # 14 fingers: dummy, A B B A A B B A A B B A (A = M1, B = M2), dummy
        mos PAIR sky130_fd_pr__nfet_01v8_lvt n 0.0 $y2 10 0.5 14 1 1 $nring ;# lvt: tail headroom at low VCM
        mos M10 sky130_fd_pr__nfet_01v8 n  -8.23 $y2 8 0.5 2 0 1 $nring  ;# cascode, L 0.5 for speed
        mos M11 sky130_fd_pr__nfet_01v8 n   8.23 $y2 8 0.5 2 0 1 $nring
        mos M32 sky130_fd_pr__nfet_01v8 n -12.0  $y2 4 1 1 1 0 $nring    ;# mirror diode, one bias unit
        mos M33 sky130_fd_pr__nfet_01v8 n  12.0  $y2 4 1 1 1 0 $nring    ;# mirror output
        mos M30 sky130_fd_pr__nfet_01v8 n -15.35 $y2 2 0.5 1 0 1 $nring  ;# diode cascode, M10's density
        mos M31 sky130_fd_pr__nfet_01v8 n  15.35 $y2 2 0.5 1 0 1 $nring  ;# output cascode

        # ------------------------------------------------------------------
        # DDA: native pairs and degeneration resistors, outer columns
        # ------------------------------------------------------------------
        mos M14 sky130_fd_pr__nfet_05v0_nvt nv -30.3 $yn 10 0.9 1 1 1 {viagb 100} ;# sense VSP, native: source above its sink
        mos M15 sky130_fd_pr__nfet_05v0_nvt nv -35.0 $yn 10 0.9 1 1 1 {viagb 100} ;# reference VCM
        mos M17 sky130_fd_pr__nfet_05v0_nvt nv  30.3 $yn 10 0.9 1 1 1 {viagb 100} ;# sense VSN
        mos M16 sky130_fd_pr__nfet_05v0_nvt nv  35.0 $yn 10 0.9 1 1 1 {viagb 100} ;# reference VCM

        # 100 um of 0.35 um poly (about 96 kohm) as ten 10 um segments in series
        set rpar {w 0.35 l 10 nx 10 m 1 guard 1 full_metal 1 viagb 100 viagt 100}
        place R1 sky130_fd_pr__res_high_po_0p35 [expr {$X - 33.0}] $yr $rpar
        place R2 sky130_fd_pr__res_high_po_0p35 [expr {$X + 33.0}] $yr $rpar

        # ------------------------------------------------------------------
        # PMOS rows
        # ------------------------------------------------------------------
        mos M8  sky130_fd_pr__pfet_01v8 p  -7.5  $y3 6 0.5 8 1 0 $pring   ;# cascode, 8 fingers for Vdsat
        mos M9  sky130_fd_pr__pfet_01v8 p   7.5  $y3 6 0.5 8 1 0 $pring
        mos M28 sky130_fd_pr__pfet_01v8 p  -1.6  $y3 6 0.5 1 1 0 $pring   ;# one finger of M8
        mos M29 sky130_fd_pr__pfet_01v8 p   1.6  $y3 6 0.5 1 1 0 $pring

        mos M26 sky130_fd_pr__pfet_01v8 p   0.0  $y4 9 0.75 4 0 1 $pring  ;# M26 outer, M27 inner fingers, 20 uA each
        mos M4  sky130_fd_pr__pfet_01v8 p  -7.12 $y4 9 0.75 6 0 1 $pring  ;# fixed folding source, 60 uA
        mos M5  sky130_fd_pr__pfet_01v8 p   7.12 $y4 9 0.75 6 0 1 $pring
        mos M6  sky130_fd_pr__pfet_01v8 p -16.32 $y4 9 0.75 8 0 1 $pring  ;# CMFB share, 80 uA, gate CMC
        mos M7  sky130_fd_pr__pfet_01v8 p  16.32 $y4 9 0.75 8 0 1 $pring

        # compensation, 0.4 pF each: bottom plate CMC on m3, top plate VOUTP/VOUTN on m4
        set cpar {w 14 l 14 nx 1 ny 1}
        set yc 35.0
        # C1 mirrored so that its bottom-plate strip faces out, clear of the VOUTP link
        place C1 sky130_fd_pr__cap_mim_m3_1 [expr {$X - 19.07}] $yc $cpar h
        place C2 sky130_fd_pr__cap_mim_m3_1 [expr {$X + 19.07}] $yc $cpar

        # one well for both PMOS rows
        rect nwell [expr {$X - 21.6}] [expr {[ringbot M8] - 0.35}] [expr {$X + 21.6}] [expr {[ringtop M4] + 0.35}]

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
        foreach d {M4 M5 M6 M7} {tie $d [evens [expr {[llength [get $d cols]] - 1}]] top}
        tie M26 {1 3} top

        set n1top [ringtop M3]
        foreach {d dx} {PAIR -4.0 PAIR 0.0 PAIR 4.0 M10 0.0 M11 0.0 M32 -0.45 M33 0.45 M30 -0.6 M31 0.6} {
            slab [expr {[get $d x] + $dx}] $n1top [ringbot $d]
        }
        set yrb [expr {$yr - 7.645}]                             ;# resistor guard ring
        set yrt [expr {$yr + 7.645}]
        foreach s {-1 1} {
            slab [expr {$X + $s * 30.5}] $n1top $yrb
            slab [expr {$X + $s * 35.0}] $n1top $yrb
            slab [expr {$X + $s * 32.65}] $yrt [ringbot M14]
        }
        set p2top [ringtop M8]
        foreach {d dx} {M8 0.0 M9 0.0 M28 0.0 M29 0.0} {
            slab [expr {[get $d x] + $dx}] $p2top [ringbot M26] 0.8
        }

        # ------------------------------------------------------------------
        # Bottom row
        # ------------------------------------------------------------------
        set yvbn [get M3 top]
        foreach d {M3 M12 M13 TSA TRA TSB TRB} {
            foreach x [get $d gates] {via1 $x $yvbn}
        }
        hwire metal2 [expr {$X - 36.5}] [expr {$X + 36.5}] $yvbn 0.36   ;# VBN

        strap M3 [odds 16] 4.4                                   ;# TAIL
        strap M12 [odds 6] 2.6                                   ;# NP
        strap M13 [odds 6] 2.6                                   ;# NN
        hwire metal2 [expr {$X - 9.2}] [col M12 5] 2.6 0.5
        hwire metal2 [col M13 1] [expr {$X + 9.2}] 2.6 0.5
        strap TSA {2} 4.4 0.6                                    ;# SA
        strap TRA {0} 4.4 0.6                                    ;# RA
        strap TSB {0} 4.4 0.6                                    ;# SB
        strap TRB {2} 4.4 0.6                                    ;# RB

        # ------------------------------------------------------------------
        # Input pair
        # ------------------------------------------------------------------
        strap PAIR {2 4 6 8 10 12} 11.5                          ;# TAIL
        strap PAIR {3 7 11} 14.5 1.6                             ;# FP
        strap PAIR {0 1 5 9 13 14} 17.5                          ;# FN
        foreach dx {-3.0 -1.5 1.5 3.0} {drop [expr {$X + $dx}] 4.4 11.5}

        # dummy fingers: gate, both diffusions on FN
        set yt [get PAIR top]
        foreach {j i} {0 0 14 13} {
            set xc [col PAIR $j]
            set xg [gate PAIR $i]
            rect metal1 [expr {$xc - 0.115}] [expr {[get PAIR dhi] - 0.2}] [expr {$xc + 0.115}] [expr {$yt + 0.115}]
            rect metal1 [expr {min($xc, $xg) - 0.115}] [expr {$yt - 0.115}] [expr {max($xc, $xg) + 0.115}] [expr {$yt + 0.115}]
        }

        gatestrap PAIR {1 4 5 8 9 12} bot 0 [expr {[gate PAIR 12] + 0.2}]                 ;# VINP
        gatestrap PAIR {2 3 6 7 10 11} top [expr {$X - 6.0}] [expr {[gate PAIR 11] + 0.2}] ;# VINN

        # ------------------------------------------------------------------
        # Cascodes and sinks
        # ------------------------------------------------------------------
        foreach {d s} {M10 -1 M11 1} {
            strap $d {0 2} 12.5 0.5                              ;# NP, NN
            strap $d {1} 17.0 0.3                                ;# VOUTP, VOUTN
            gatestrap $d {0 1} bot [expr {[gate $d 0] - 0.2}] [expr {[gate $d 1] + 0.2}]
            drop [get $d x] [get $d bot] 7.45                     ;# VCN
            drop [expr {$X + $s * 9.4}] 2.6 12.5
        }
        hwire metal2 [expr {$X - 15.55}] [expr {$X + 15.55}] 7.45 0.4   ;# VCN

        # ------------------------------------------------------------------
        # CMFB mirror
        # ------------------------------------------------------------------
        set ycmd 24.7
        set ycmc 25.4
        foreach {diode casc s} {M32 M30 -1 M33 M31 1} {
            set xo [col $diode [expr {$s < 0 ? 0 : 1}]]
            set xi [col $casc  [expr {$s < 0 ? 1 : 0}]]
            via1 $xo $y2
            via1 $xi $y2
            hwire metal2 [expr {min($xo, $xi) - 0.2}] [expr {max($xo, $xi) + 0.2}] $y2 0.5   ;# CMDS, CMCS
            stack [get $diode x] [get $diode top]
            drop [get $diode x] [get $diode top] $ycmd                  ;# CMD to the gates
            stack [get $casc x] [get $casc bot]
            drop [get $casc x] [get $casc bot] 7.45                     ;# VCN
            set xd [col $casc [expr {$s < 0 ? 0 : 1}]]
            stack $xd 15.2
            drop $xd 15.2 [expr {$s < 0 ? $ycmd : $ycmc}]              ;# CMD, CMC drains
        }

        # ------------------------------------------------------------------
        # DDA
        # ------------------------------------------------------------------
        set ytr [expr {$yr + 5.4}]
        foreach s {-1 1} {
            set rx [expr {$X + $s * 33.0}]
            for {set i 0} {$i < 10} {incr i} {lappend seg($s) [expr {$rx - 3.735 + $i * 0.83}]}
            for {set i 0} {$i < 9} {incr i} {
                set xa [lindex $seg($s) $i]
                set xb [lindex $seg($s) [expr {$i + 1}]]
                set ye [expr {$i % 2 == 0 ? $yr - 6.0 : $yr + 6.0}]
                rect metal1 [expr {$xa - 0.125}] [expr {$ye - 0.5}] [expr {$xb + 0.125}] [expr {$ye + 0.5}]
            }
        }

        set ycm  21.9
        set yvsp 22.6
        set ycms 23.3
        set ycmr 24.0
        foreach {sense ref s tail1 tail2} {M14 M15 -1 TSA TRA M17 M16 1 TSB TRB} {
            # source side of the sense device meets the inner resistor end
            set xsense [expr {$X + $s * 28.7}]
            set xref   [expr {$X + $s * 36.7}]
            set xin    [lindex $seg($s) [expr {$s < 0 ? 9 : 0}]]
            set xout   [lindex $seg($s) [expr {$s < 0 ? 0 : 9}]]
            via1 $xin 19.9
            hwire metal2 [expr {min($xin, $xsense) - 0.2}] [expr {max($xin, $xsense) + 0.2}] 19.9 0.36
            drop $xsense 4.4 30.0
            via2 $xsense 19.9
            stack $xout 19.9
            hwire metal2 [expr {min($xout, $xref) - 0.2}] [expr {max($xout, $xref) + 0.2}] 19.9 0.36
            drop $xref 4.4 30.0
            via2 $xref 19.9

            # each device's source to its resistor column, its drain to CMS or CMR
            foreach {ddev xcol xcm ycm2} [list $sense $xsense [expr {$X + $s * 29.6}] $ycms \
                                           $ref $xref [expr {$X + $s * 34.3}] $ycmr] {
                set src [col $ddev [expr {$s < 0 ? 0 : 1}]]
                set drn [col $ddev [expr {$s < 0 ? 1 : 0}]]
                via1 $src 30.0
                hwire metal2 [expr {min($src, $xcol) - 0.2}] [expr {max($src, $xcol) + 0.2}] 30.0 0.5
                via1 $drn 36.0
                hwire metal2 [expr {min($drn, $xcm) - 0.2}] [expr {max($drn, $xcm) + 0.2}] 36.0 0.5
                drop $xcm 36.0 $ycm2
            }

            stack [get $sense x] [get $sense bot]
            drop [get $sense x] [get $sense bot] [expr {$s < 0 ? $yvsp : 21.2}]   ;# VSP, VSN
            stack [get $ref x] [get $ref bot]
            drop [get $ref x] [get $ref bot] $ycm                                  ;# VCM
        }

        # ------------------------------------------------------------------
        # PMOS rows
        # ------------------------------------------------------------------
        strap M8 [evens 8] 33.0                                  ;# FP
        strap M9 [evens 8] 33.0                                  ;# FN
        strap M8 [odds 8] 29.3                                   ;# VOUTP
        strap M9 [odds 8] 29.3                                   ;# VOUTN
        set yvcp [get M8 top]
        foreach d {M8 M28 M29 M9} {foreach x [get $d gates] {via1 $x $yvcp}}
        hwire metal2 [expr {$X - 10.85}] [expr {$X + 10.85}] $yvcp 0.36           ;# VCP

        strap M4 [odds 6] 41.5 0.0
        strap M6 [odds 8] 41.5 0.0
        hwire metal2 [col M6 1] [expr {$X - 4.2}] 41.5 0.5      ;# FP
        strap M5 [odds 6] 41.5 0.0
        strap M7 [odds 8] 41.5 0.0
        hwire metal2 [expr {$X + 4.2}] [col M7 7] 41.5 0.5      ;# FN
        strap M26 {0 4} 42.8                                     ;# CMS
        strap M26 {2} 40.0
        hwire metal2 [expr {$X - 0.2}] [expr {$X + 2.2}] 40.0 0.5   ;# CMR
        set yvbp [get M4 bot]
        foreach d {M4 M26 M5} {foreach x [get $d gates] {via1 $x $yvbp}}
        hwire metal2 [expr {$X - 10.0}] [expr {$X + 10.0}] $yvbp 0.36            ;# VBP

        # CMC gates reach the capacitor plate beside the MiM area: no via2 may sit under it
        foreach {d s} {M6 -1 M7 1} {
            foreach x [get $d gates] {via1 $x $yvbp}
            hwire metal2 [gate $d [expr {$s < 0 ? 0 : 7}]] [expr {$X + $s * 10.75}] $yvbp 0.36   ;# CMC
            via2 [expr {$X + $s * 10.9}] $yvbp
            rect metal3 [expr {$X + $s * 11.35}] [expr {$yvbp - 0.25}] [expr {$X + $s * 10.7}] [expr {$yvbp + 0.25}]
        }

        # M28, M29: drains CMD, CMC; sources CMS, CMR
        stack [col M28 0] 31.0
        drop [col M28 0] $ycms 42.8
        via2 [col M28 0] 31.0
        stack [col M28 1] 30.0
        drop [col M28 1] 30.0 $ycmd
        stack [col M29 1] 31.0
        drop [col M29 1] $ycmr 40.0
        via2 [col M29 1] 31.0
        stack [col M29 0] 30.0
        drop [col M29 0] 30.0 $ycmc

        # FP, FN, VOUTP, VOUTN verticals
        foreach s {-1 1} {
            set xf [expr {$X + $s * 4.5}]
            drop $xf [expr {$s < 0 ? 14.5 : 17.5}] 41.5
            via2 $xf 33.0
            set xo [expr {$X + $s * 8.23}]
            vwire metal3 $xo 17.0 31.6 0.3
            via2 $xo 17.0
            via2 $xo 29.3
            via2 $xo [expr {$s < 0 ? 26.1 : 26.8}]
        }

        # ------------------------------------------------------------------
        # Channel between pair row and PMOS rows
        # ------------------------------------------------------------------
        hwire metal2 0 [expr {$X - 5.8}] 21.2 0.4                ;# VINN
        drop [expr {$X - 6.0}] [get PAIR top] 21.2
        hwire metal2 [expr {$X + 30.1}] $W 21.2 0.4              ;# VSN
        hwire metal2 [expr {$X - 35.2}] [expr {$X + 35.2}] $ycm 0.4     ;# VCM
        hwire metal2 [expr {$X - 30.5}] $W $yvsp 0.4             ;# VSP
        hwire metal2 [expr {$X - 29.8}] [expr {$X + 29.8}] $ycms 0.4    ;# CMS
        hwire metal2 [expr {$X - 34.5}] [expr {$X + 34.5}] $ycmr 0.4    ;# CMR
        hwire metal2 [expr {[col M30 0] - 0.2}] [expr {[get M33 x] + 0.2}] $ycmd 0.4   ;# CMD
        hwire metal2 [expr {$X - 13.2}] [expr {[col M31 1] + 0.2}] $ycmc 0.4   ;# CMC
        hwire metal2 [expr {$X - 8.43}] $W 26.1 0.4              ;# VOUTP
        hwire metal2 [expr {$X + 8.03}] $W 26.8 0.4              ;# VOUTN

        # ------------------------------------------------------------------
        # Compensation capacitors
        # ------------------------------------------------------------------
        foreach s {-1 1} {
            set xd [expr {$X + $s * 13.0}]
            vwire metal3 $xd $ycmc [expr {$yc - 6.5}] 0.4
            via2 $xd $ycmc
            set xo [expr {$X + $s * 8.23}]
            via3 $xo 31.45
            rect metal4 [expr {$X + $s * 13.3}] 31.25 [expr {$xo - $s * 0.2}] 31.65
        }

        # ------------------------------------------------------------------
        # Pins
        # ------------------------------------------------------------------
        foreach {name dx} {VCM -26.0 VBN -12.5 VCP -7.0 VBP 7.0 VCN 12.5} {
            set x [expr {$X + $dx}]
            pin $name metal3 [expr {$x - 0.2}] 1.3 [expr {$x + 0.2}] 2.3
        }
        foreach {dx y} [list -26.0 $ycm -12.5 $yvbn -7.0 $yvcp 7.0 $yvbp 12.5 7.45] {
            vwire metal3 [expr {$X + $dx}] 0 $y 0.4
            via2 [expr {$X + $dx}] $y
        }

        pin VINP  metal2 0 [expr {[get PAIR bot] - 0.18}] 1.0 [expr {[get PAIR bot] + 0.18}]
        pin VINN  metal2 0 21.0 1.0 21.4
        pin VOUTP metal2 [expr {$W - 1.0}] 25.9 $W 26.3
        pin VOUTN metal2 [expr {$W - 1.0}] 26.6 $W 27.0
        pin VSP   metal2 [expr {$W - 1.0}] 22.4 $W 22.8
        pin VSN   metal2 [expr {$W - 1.0}] 21.0 $W 21.4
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
