# ==========================================================================
# kazeli_biquad.tcl    biquad core of the Kazeli filter, drawn in Magic
# ==========================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
drc off
source [file join $here kazeli_ota.tcl]
source [file join $here kazeli_tg.tcl]
source [file join $here kazeli_array.tcl]

# ==========================================================================
# Capacitor sites
# ==========================================================================
# Active sites, top row first; columns 1-6 are side a, 7-12 side b (mirror image). A ring of
# dummy units surrounds them. DUM puts a site on the dummy net (both plates VSS).

set sites {
    CI1A K1A  CI2A CI2A K4A  CI1A   CI1B K4B  CI2B CI2B K1B  CI1B
    K4A  K6A  K5A  K5A  K1A  K5A    K5B  K1B  K5B  K5B  K6B  K4B
    CI2A K1A  CI1A CI1A K4A  CI2A   CI2B K4B  CI1B CI1B K1B  CI2B
    K6A  K6A  K6A  K3A  K6A  K6A    K6B  K6B  K3B  K6B  K6B  K6B
    CI2A K4A  CI1A CI1A K1A  CI2A   CI2B K1B  CI1B CI1B K4B  CI2B
    K5A  K1A  K5A  K5A  K6A  K4A    K4B  K6B  K5B  K5B  K1B  K5B
    CI1A K4A  CI2A CI2A K1A  CI1A   CI1B K1B  CI2B CI2B K4B  CI1B
}

# capacitor    top plate  bottom plate
set capacitors {
    CI1A       G1A        V1P
    CI2A       G2A        YP
    K1A        K1AT       K1AB
    K4A        K4AT       K4AB
    K5A        K5AT       K5AB
    K6A        K6AT       K6AB
    K3A        K3AT       K3AB
    CI1B       G1B        V1N
    CI2B       G2B        YN
    K1B        K1BT       K1BB
    K4B        K4BT       K4BB
    K5B        K5BT       K5BB
    K6B        K6BT       K6BB
    K3B        K3BT       K3BB
    DUM        VSS        VSS
}

# ==========================================================================
# Switches
# ==========================================================================
# As in spice/kazeli_biquad_sc.spice. A switch whose A net is a top-plate net sits in the
# upper half of the column; side-b twins follow their side-a switch. The rows on a virtual
# ground come first, integrator 2's above integrator 1's: region L's G verticals then stay
# short, and integrator 1's wires to the column pass below integrator 2's verticals.

# instance  A      B      gate     gate-bar
set switches {
    XS5A3   K5AT   G2A    P2E      P2EB
    XS6A3   K6AT   G2A    P2E      P2EB
    XS3A4   K3AT   G2A    P1E      P1EB
    XSR2A   G2A    YP     INT_RST  RSTB
    XS1A4   K1AT   G1A    P1E      P1EB
    XS4A4   K4AT   G1A    P1E      P1EB
    XSR1A   G1A    V1P    INT_RST  RSTB
    XS1A3   K1AT   VCM    P2E      P2EB
    XS4A3   K4AT   VCM    P2E      P2EB
    XS5A4   K5AT   VCM    P1E      P1EB
    XS6A4   K6AT   VCM    P1E      P1EB
    XS3A3   K3AT   VCM    P2E      P2EB
    XS1A1   K1AB   XN     P2       P2B
    XS1A2   K1AB   VCM    P1       P1B
    XS4A1   K4AB   YN     P2       P2B
    XS4A2   K4AB   VCM    P1       P1B
    XS5A1   K5AB   V1N    P2       P2B
    XS5A2   K5AB   VCM    P1       P1B
    XS6A1   K6AB   YP     P2       P2B
    XS6A2   K6AB   VCM    P1       P1B
    XS3A1   K3AB   XP     P2       P2B
    XS3A2   K3AB   VCM    P1       P1B
    XS5B3   K5BT   G2B    P2E      P2EB
    XS6B3   K6BT   G2B    P2E      P2EB
    XS3B4   K3BT   G2B    P1E      P1EB
    XSR2B   G2B    YN     INT_RST  RSTB
    XS1B4   K1BT   G1B    P1E      P1EB
    XS4B4   K4BT   G1B    P1E      P1EB
    XSR1B   G1B    V1N    INT_RST  RSTB
    XS1B3   K1BT   VCM    P2E      P2EB
    XS4B3   K4BT   VCM    P2E      P2EB
    XS5B4   K5BT   VCM    P1E      P1EB
    XS6B4   K6BT   VCM    P1E      P1EB
    XS3B3   K3BT   VCM    P2E      P2EB
    XS1B1   K1BB   XP     P2       P2B
    XS1B2   K1BB   VCM    P1       P1B
    XS4B1   K4BB   YP     P2       P2B
    XS4B2   K4BB   VCM    P1       P1B
    XS5B1   K5BB   V1P    P2       P2B
    XS5B2   K5BB   VCM    P1       P1B
    XS6B1   K6BB   YN     P2       P2B
    XS6B2   K6BB   VCM    P1       P1B
    XS3B1   K3BB   XN     P2       P2B
    XS3B2   K3BB   VCM    P1       P1B
}

# ==========================================================================
# Wiring plan
# ==========================================================================

# top bus, lowest line first; "-" leaves a track empty
# The G lines are 1.2 um apart, with a VSS line between the two integrators' pairs; the only
# top-plate line beside them is integrator 1's. K3 lines stay away from K1 and K4 lines as
# well: K3's top plate is on G2 while theirs are on G1 (P1E).
set top_lines {K3BT K6BT K5BT K3AT K6AT K5AT K4AT K1AT K4BT K1BT G1B - G1A - VSS - G2B - G2A}
set top_nets  $top_lines

# bottom bus, highest line first
set bottom_lines {
    K1AB K1BB K4AB K4BB K5AB K5BB K6AB K6BB K3AB K3BB
    V1P V1N YP YN VSS VCM XP XN P1 P1B P2 P2B P1E P1EB P2E P2EB INT_RST VDDA
    VBN VBP VCN VCP
}

# region R verticals, left to right
set right_slots {P1 P1B P2 P2B XP XN V1P V1N YP YN INT_RST RSTB P1E P1EB P2E P2EB VCM}

set ports_on_bus {XP XN YP YN V1P V1N VCM INT_RST P1 P1B P1E P1EB P2 P2B P2E P2EB VBN VBP VCN VCP VDDA VSS}

# input wires beside the OTAs, left to right: in the order of their top lines, so that none
# crosses another's line
set g_slots {G1B - G1A - VSS - G2B - G2A}

# Floorplan, left to right: the array (top plates up to the top bus, bottom plates down to
# the bottom bus), region L, the switch column, region R, the OTAs. Horizontal wires are metal 3
# (top bus) or metal 2 (bottom bus); verticals are metal 4.

# geometry (um)
set pitch        $kz_array(track_pitch)
set width        $kz_array(track_width)
set column_x1    6.3
set mirror_x     [expr {$column_x1 + 5 * $kz_array(column_pitch) + [lindex $kz_array(shield_x) 1]}]
set top_bus_y    114.5
set bottom_bus_y -31.0
set left_x       -8.0
set region_l_x   [expr {2 * $mirror_x + 7.0}]
set l_shield_x   [expr {$region_l_x + ([llength $top_lines] - 1) * $pitch + $width + 0.4}]
set switch_x     [expr {$l_shield_x + 0.6 + 1.0 + 21.4}]
set switch_top   112.0
set region_r_x   [expr {$switch_x + 9.1 + 1.0}]
set g_shield_x   [expr {$region_r_x + 17 * $pitch + 0.4}]
set g_slot_x     [expr {$g_shield_x + 1.4}]
set ota_x        [expr {$g_slot_x + [llength $g_slots] * $pitch + 2.0}]
set ota_y1       10.0             ;# OTAs high: shorter virtual-ground wires
set ota_gap      10.0
set inverter_y   -23.0

# ==========================================================================
# Helpers
# ==========================================================================

proc mirror {x} { global mirror_x; return [expr {2 * $mirror_x - $x}] }

# rectangle in side-a coordinates, mirrored for side b
proc side_rect {side layer x1 y1 x2 y2} {
    if {$side eq "B"} {
        set t [mirror $x2]
        set x2 [mirror $x1]
        set x1 $t
    }
    kz_rect $layer $x1 $y1 $x2 $y2
}

proc top_line_y {net} {
    global top_lines top_bus_y pitch
    return [expr {$top_bus_y + $pitch * [lsearch -exact $top_lines $net]}]
}

proc bottom_line_y {net} {
    global bottom_lines bottom_bus_y pitch width
    set index [lsearch -exact $bottom_lines $net]
    if {$index < 0} { error "no bottom line for $net" }
    return [expr {$bottom_bus_y - $width - $pitch * $index}]
}

proc region_l_slot {net} {
    global top_lines bottom_lines region_l_x pitch
    set index [lsearch -exact $top_lines $net]
    if {$index < 0} { set index [lsearch -exact $bottom_lines $net] }
    return [expr {$region_l_x + $pitch * $index}]
}

proc g_slot {net} {
    global g_slots g_slot_x pitch
    return [expr {$g_slot_x + $pitch * [lsearch -exact $g_slots $net]}]
}

proc region_r_slot {net} {
    global right_slots region_r_x pitch
    set index [lsearch -exact $right_slots $net]
    if {$index < 0} { error "no region R slot for $net" }
    return [expr {$region_r_x + $pitch * $index}]
}

# horizontal extent of every bus line, widened as users are added
proc reach {bus net x} {
    global extent
    set key $bus,$net
    if {![info exists extent($key)]} {
        set extent($key) [list $x $x]
    } else {
        lassign $extent($key) a b
        set extent($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

# vertical extent of every metal-4 slot
proc span {slot y1 y2} {
    global spans
    if {![info exists spans($slot)]} {
        set spans($slot) [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    } else {
        lassign $spans($slot) a b
        set spans($slot) [list [expr {min($a, $y1, $y2)}] [expr {max($b, $y1, $y2)}]]
    }
}

# via cuts with landing pads between two metals at (x, y)
set metals {metal1 metal2 metal3 metal4}
set via_of {metal1 via1 metal2 via2 metal3 via3}
set via_half {via1 0.13 via2 0.14 via3 0.16}
proc stack {x y from to} {
    global metals via_of via_half
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    if {$i > $j} { set t $i; set i $j; set j $t }
    for {set k $i} {$k <= $j} {incr k} {
        set metal [lindex $metals $k]
        set h [expr {$metal in {metal1 metal2} && ($k == $i || $k == $j) ? 0.2 : 0.25}]
        kz_rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        if {$k < $j} {
            set via [dict get $via_of $metal]
            set v [dict get $via_half $via]
            kz_rect $via [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        }
    }
}

# ==========================================================================
# RSTB inverter
# ==========================================================================
# Laid out like a switch strip: PMOS under the VDDA rail, NMOS under the VSS rail.

proc kazeli_rstb_draw {} {
    # minimum devices: the load is four switch gates
    kz_device kazeli_rstb_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0}
    kz_device kazeli_rstb_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1 topc 1 botc 0}
    load kazeli_rstb
    box values 0 0 0 0
    kz_place kazeli_rstb_p 0 0
    kz_place kazeli_rstb_n -16.0 0

    # gates: IN
    kz_rect metal1 -16.145 0.255 -15.855 0.755
    kz_rect metal1 -16.145 0.525 2.3 0.755
    kz_rect metal1 1.7 0.4 2.3 0.9
    kz_rect via1 1.87 0.52 2.13 0.78
    kz_rect metal2 1.75 0.45 2.25 0.85
    kz_rect via2 1.86 0.51 2.14 0.79
    kz_rect metal3 1.7 0.4 2.6 0.9

    # drains: OUT
    kz_rect metal1 -0.335 -1.8 -0.105 0.32
    kz_rect metal1 -15.895 -1.8 -15.665 0.095
    kz_rect metal1 -15.895 -1.8 2.8 -1.5
    kz_rect metal1 2.2 -1.9 2.8 -1.3
    kz_rect via1 2.37 -1.78 2.63 -1.52
    kz_rect metal2 2.25 -1.85 2.75 -1.45
    kz_rect via2 2.36 -1.79 2.64 -1.51
    kz_rect metal3 2.2 -1.9 3.1 -1.4

    # sources and taps
    kz_rect locali 0.705 -0.6 0.875 0.6
    kz_rect viali 0.705 -0.385 0.875 -0.215
    kz_rect metal1 0.105 -0.45 0.94 -0.15
    kz_rect via1 0.64 -0.43 0.9 -0.17
    kz_rect metal2 0.0 -0.5 0.97 -0.1
    kz_rect locali -16.875 -0.4 -16.705 0.4
    kz_rect viali -16.875 -0.3 -16.705 -0.13
    kz_rect metal1 -16.94 -0.36 -16.105 -0.07
    kz_rect via1 -16.90 -0.345 -16.64 -0.085
    kz_rect metal2 -16.97 -0.4 -16.0 0.0

    kz_label IN   metal3 1.7 0.4 2.6 0.9
    kz_label OUT  metal3 2.2 -1.9 3.1 -1.4
    kz_label VDDA metal2 0.0 -0.5 0.3 -0.1
    kz_label VSS  metal2 -16.3 -0.4 -16.0 0.0
}

# ==========================================================================
# OTA pins
# ==========================================================================

# pins of the OTA from its saved .mag: {name layer x y} in um, label centres
proc ota_pins {} {
    global root
    file mkdir [file join $root build gds]
    set folder [file join $root build gds]
    set path [file join $folder kazeli_ota]
    load kazeli_ota
    cellname filepath kazeli_ota $folder
    save
    set pins {}
    set scale 0.005
    set in [open $path.mag]
    while {[gets $in line] >= 0} {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            lappend pins [list $text $layer [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    close $in
    file delete $path.mag
    return $pins
}

# ==========================================================================
# Cells
# ==========================================================================

drc off
kazeli_tg_draw
kazeli_rstb_draw
kazeli_ota_draw
set pins [ota_pins]
load kazeli_ota
select top cell
lassign [box values] ox1 oy1 ox2 oy2
set ota_w [expr {($ox2 - $ox1) * 0.005}]
set ota_h [expr {($oy2 - $oy1) * 0.005}]
set ota_x0 [expr {$ox1 * 0.005}]
set ota_y0 [expr {$oy1 * 0.005}]
puts [format "kazeli_biquad: OTA %.1f x %.1f um, pins %s" $ota_w $ota_h [lsort -unique [lmap pin $pins {lindex $pin 0}]]]

load kazeli_biquad
box values 0 0 0 0

# ==========================================================================
# Capacitor array
# ==========================================================================

foreach {name top bottom} $capacitors { set plate_nets($name) [list $top $bottom] }

set row_pitch $kz_array(row_pitch)
set column_pitch $kz_array(column_pitch)
set y8 [expr {8 * $row_pitch}]

# ring of dummies, tied to VSS by the top band, the side strips and a metal-4 strip below
for {set c 0} {$c <= 13} {incr c} {
    if {$c == 0} {
        set x 0.0
    } elseif {$c == 13} {
        set x [mirror 0.0]
    } elseif {$c <= 6} {
        set x [expr {$column_x1 + ($c - 1) * $column_pitch + $kz_array(unit_x)}]
    } else {
        set x [mirror [expr {$column_x1 + (12 - $c) * $column_pitch + $kz_array(unit_x)}]]
    }
    set rows {0 8}
    if {$c == 0 || $c == 13} { set rows {0 1 2 3 4 5 6 7 8} }
    foreach r $rows { kz_unit_dummy $x [expr {$r * $row_pitch}] }
}
set p $kz_array(plate)
kz_rect metal3 -$p [expr {$y8 - $p - 1.0}] [expr {[mirror 0.0] + $p}] [expr {$y8 + $p}]
kz_rect metal3 -$p [expr {-$p - 1.0}] $p [expr {$y8 + $p}]
kz_rect metal3 [expr {[mirror 0.0] - $p}] [expr {-$p - 1.0}] [expr {[mirror 0.0] + $p}] [expr {$y8 + $p}]
kz_rect metal4 -4.2 [expr {-$kz_array(capm) - 0.6}] [expr {[mirror 0.0] + 4.2}] -4.5

# top-plate shields under the metal-4 channels
for {set c 1} {$c <= 6} {incr c} {
    set xc [expr {$column_x1 + ($c - 1) * $column_pitch}]
    lassign $kz_array(shield_x) s1 s2
    foreach side {A B} {
        side_rect $side metal3 [expr {$xc + $s1}] [expr {$row_pitch - 6.0}] [expr {$xc + $s2}] $y8
    }
}

# active units
set table_row 0
foreach {c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12} $sites {
    set r [expr {7 - $table_row}]
    set y [expr {$r * $row_pitch}]
    set column 0
    foreach name [list $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8 $c9 $c10 $c11 $c12] {
        incr column
        if {$column <= 6} {
            set side A
            set c $column
        } else {
            set side B
            set c [expr {13 - $column}]
        }
        set count($name) [expr {[info exists count($name)] ? $count($name) + 1 : 1}]
        lassign $plate_nets($name) top bottom
        set xc [expr {$column_x1 + ($c - 1) * $column_pitch}]
        set xu [expr {$xc + $kz_array(unit_x)}]
        set track [expr {7 - $r}]
        kz_unit [expr {$side eq "A" ? $xu : [mirror $xu]}] $y

        # top plate: metal-4 stub and track up to the top bus (a dummy site stops on the band)
        set tx [expr {$xc + $kz_array(top_track_x) + $pitch * $track}]
        side_rect $side metal4 [expr {$xu + 4.5}] [expr {$y - 0.2}] [expr {$tx + $width}] [expr {$y + 0.2}]
        if {$top eq "VSS"} {
            set ty $y8
        } else {
            set ty [top_line_y $top]
        }
        side_rect $side metal4 $tx [expr {$y - 0.2}] [expr {$tx + $width}] [expr {$ty + $width}]
        side_rect $side via3 [expr {$tx + 0.04}] [expr {$ty + 0.04}] [expr {$tx + 0.36}] [expr {$ty + 0.36}]
        if {$top ne "VSS"} { reach top $top [expr {$side eq "A" ? $tx : [mirror [expr {$tx + $width}]]}] }

        # bottom plate: metal-3 stub and track down to the bottom bus
        set bx [expr {$xc + $pitch * $track}]
        set by [bottom_line_y $bottom]
        side_rect $side metal3 $bx [expr {$y - 0.2}] [expr {$xu - 5.0}] [expr {$y + 0.2}]
        side_rect $side metal3 $bx $by [expr {$bx + $width}] [expr {$y + 0.2}]
        side_rect $side via2 [expr {$bx + 0.06}] [expr {$by + 0.06}] [expr {$bx + 0.34}] [expr {$by + 0.34}]
        reach bottom $bottom [expr {$side eq "A" ? $bx : [mirror [expr {$bx + $width}]]}]
    }
    incr table_row
}
foreach name [lsort [array names count]] { append tally "$name=$count($name) " }
puts "kazeli_biquad: units $tally"

# ring to the VSS line
set vss_y [bottom_line_y VSS]
kz_rect metal3 -1.0 $vss_y 1.0 [expr {-$p - 1.0}]
kz_rect via2 -0.9 [expr {$vss_y + 0.06}] 0.9 [expr {$vss_y + 0.34}]
reach bottom VSS 0.0

# ==========================================================================
# Switch column
# ==========================================================================

set order {}
foreach {instance a b gate gate_bar} $switches {
    set upper [expr {[lsearch -exact $top_nets $a] >= 0}]
    lappend order [list [expr {$upper ? 0 : 1}] $instance $a $b $gate $gate_bar]
}
# side-a switches in table order, each followed by its side-b twin
set placed {}
foreach half {0 1} {
    foreach entry $order {
        lassign $entry group instance
        if {$group != $half || [lsearch -exact $placed $instance] >= 0} { continue }
        if {![regexp {^(XS.*)A(\d?)$} $instance -> stem digit]} { continue }
        lappend placed $instance
        set twin "${stem}B$digit"
        if {[lsearch -index 1 $order $twin] >= 0} { lappend placed $twin }
    }
}
if {[llength $placed] != [llength $order]} { error "switch table: side a and side b do not pair up" }

set index 0
foreach instance $placed {
    lassign [lindex $order [lsearch -index 1 $order $instance]] group instance a b gate gate_bar
    set y [expr {$switch_top - 3.0 * $index}]
    kz_place kazeli_tg $switch_x $y 270

    # A to region L
    set sx [region_l_slot $a]
    kz_rect metal3 $sx [expr {$y - 0.2}] [expr {$switch_x - 21.0}] [expr {$y + 0.2}]
    kz_rect via3 [expr {$sx + 0.04}] [expr {$y - 0.16}] [expr {$sx + 0.36}] [expr {$y + 0.16}]
    span L:$a $y $y

    # B to region L or region R
    if {[lsearch -exact $top_nets $b] >= 0} {
        set sx [region_l_slot $b]
        kz_rect metal3 $sx [expr {$y + 0.5}] [expr {$switch_x - 8.7}] [expr {$y + 0.9}]
        kz_rect via3 [expr {$sx + 0.04}] [expr {$y + 0.54}] [expr {$sx + 0.36}] [expr {$y + 0.86}]
        span L:$b [expr {$y + 0.7}] [expr {$y + 0.7}]
    } else {
        set sx [region_r_slot $b]
        kz_rect metal3 [expr {$switch_x - 9.3}] [expr {$y + 0.5}] [expr {$sx + $width}] [expr {$y + 0.9}]
        kz_rect via3 [expr {$sx + 0.04}] [expr {$y + 0.54}] [expr {$sx + 0.36}] [expr {$y + 0.86}]
        span R:$b [expr {$y + 0.7}] [expr {$y + 0.7}]
    }

    # gates to region R
    set sx [region_r_slot $gate]
    kz_rect metal3 [expr {$switch_x + 9.0}] [expr {$y - 1.1}] [expr {$sx + $width}] [expr {$y - 0.7}]
    kz_rect via3 [expr {$sx + 0.04}] [expr {$y - 1.06}] [expr {$sx + 0.36}] [expr {$y - 0.74}]
    span R:$gate [expr {$y - 0.9}] [expr {$y - 0.9}]
    set sx [region_r_slot $gate_bar]
    kz_rect metal3 [expr {$switch_x + 8.5}] [expr {$y - 0.4}] [expr {$sx + $width}] [expr {$y + 0.0}]
    kz_rect via3 [expr {$sx + 0.04}] [expr {$y - 0.36}] [expr {$sx + 0.36}] [expr {$y - 0.04}]
    span R:$gate_bar [expr {$y - 0.2}] [expr {$y - 0.2}]
    incr index
}
set column_bottom [expr {$switch_top - 3.0 * ($index - 1) - 1.5}]

# region L: VSS between the integrators' G verticals, where both run
set y [expr {max([lindex $spans(L:G1A) 0], [lindex $spans(L:G2B) 0])}]
span L:VSS $y $y

# RSTB inverter below the column, on the column's rails
kz_place kazeli_rstb $switch_x $inverter_y
foreach {net dy x1} [list INT_RST 0.65 [expr {$switch_x + 2.6}] RSTB -1.65 [expr {$switch_x + 3.1}]] {
    set sx [region_r_slot $net]
    kz_rect metal3 $x1 [expr {$inverter_y + $dy - 0.2}] [expr {$sx + $width}] [expr {$inverter_y + $dy + 0.2}]
    kz_rect via3 [expr {$sx + 0.04}] [expr {$inverter_y + $dy - 0.16}] [expr {$sx + 0.36}] [expr {$inverter_y + $dy + 0.16}]
    span R:$net [expr {$inverter_y + $dy}] [expr {$inverter_y + $dy}]
}

# column rails down to the bus
foreach {net x} [list VDDA $switch_x VSS [expr {$switch_x - 16.0}]] {
    set rail_end [expr {$inverter_y - 5.0}]
    kz_rect metal2 [expr {$x - 0.3}] $rail_end [expr {$x + 0.3}] $column_bottom
    stack $x [expr {$rail_end + 0.3}] metal2 metal4
    set ly [bottom_line_y $net]
    kz_rect metal4 [expr {$x - 0.25}] [expr {$ly + 0.2}] [expr {$x + 0.25}] [expr {$rail_end + 0.3}]
    stack $x [expr {$ly + 0.2}] metal4 metal2
    reach bottom $net $x
}

# ==========================================================================
# OTAs
# ==========================================================================

set ota_y2 [expr {$ota_y1 + $ota_h + $ota_gap}]
set right_x [expr {$ota_x + $ota_w + 3.0}]
set bottom_pins {VCM VBN VBP VCN VCP}
set out_slots [concat V1P V1N YP YN $bottom_pins VSS VDDA]
proc out_slot {net} {
    global right_x out_slots
    return [expr {$right_x + 1.0 * [lsearch $out_slots $net]}]
}

# bottom pins sorted left to right: the rightmost turns highest, so no two wires cross
set bottom_order {}
foreach pin $pins {
    lassign $pin name layer px py
    if {$name in $bottom_pins} { lappend bottom_order [list $name $px] }
}
set bottom_order [lsort -real -index 1 $bottom_order]
set k 0
foreach entry $bottom_order {
    set turn([lindex $entry 0]) [expr {-2.0 - $pitch * ([llength $bottom_order] - 1 - $k)}]
    incr k
}

foreach {instance oy vinp vinn voutp voutn vsp vsn} [list XOTA1 $ota_y1 G1B G1A V1P V1N S1P S1N \
                                                         XOTA2 $ota_y2 G2B G2A YP YN S2P S2N] {
    set dx [expr {$ota_x - $ota_x0}]
    set dy [expr {$oy - $ota_y0}]
    kz_place kazeli_ota $dx $dy
    set net_of [dict create VINP $vinp VINN $vinn VOUTP $voutp VSP $vsp VOUTN $voutn VSN $vsn \
                    VCM VCM VBN VBN VBP VBP VCN VCN VCP VCP VDDA VDDA VSS VSS]
    foreach pin $pins {
        lassign $pin name layer px py
        if {![dict exists $net_of $name]} { continue }
        set net [dict get $net_of $name]
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy}]
        switch -- $name {
            VINP - VINN {
                set sx [g_slot $net]
                kz_rect $layer [expr {$sx - 0.1}] [expr {$py - 0.25}] $px [expr {$py + 0.25}]
                stack [expr {$sx + 0.2}] $py $layer metal4
                set pin_y($net) $py
            }
            VSP - VSN {
                # sense gates: a labelled stub of their own
                set x2 [expr {$px + 1.5}]
                kz_rect $layer $px [expr {$py - 0.2}] $x2 [expr {$py + 0.2}]
                kz_label $net $layer [expr {$x2 - 1.0}] [expr {$py - 0.2}] $x2 [expr {$py + 0.2}]
            }
            VOUTP - VOUTN - VDDA - VSS {
                set sx [out_slot $net]
                kz_rect $layer $px [expr {$py - 0.25}] [expr {$sx + 0.5}] [expr {$py + 0.25}]
                stack [expr {$sx + 0.2}] $py $layer metal4
                span O:$net $py $py
            }
            default {
                if {$instance eq "XOTA1"} {
                    # straight down to the bus line
                    set ly [bottom_line_y $net]
                    set ey [expr {$oy - 3.0}]
                    kz_rect $layer [expr {$px - 0.25}] $ey [expr {$px + 0.25}] $py
                    stack $px $ey $layer metal4
                    kz_rect metal4 [expr {$px - 0.25}] [expr {$ly - 0.05}] [expr {$px + 0.25}] $ey
                    stack $px [expr {$ly + 0.2}] metal4 metal2
                    reach bottom $net $px
                } else {
                    # down into the gap between the OTAs, then right to the outer slots
                    set ey [expr {$oy + $turn($name)}]
                    set sx [out_slot $net]
                    kz_rect $layer [expr {$px - 0.25}] [expr {$ey - 0.25}] [expr {$px + 0.25}] $py
                    stack $px $ey $layer metal3
                    kz_rect metal3 $px [expr {$ey - 0.2}] [expr {$sx + 0.5}] [expr {$ey + 0.2}]
                    stack [expr {$sx + 0.2}] $ey metal3 metal4
                    span O:$net $ey $ey
                }
            }
        }
    }
}

# input wires: metal 4 from the top bus down to each pin
# Each is cut 1 um above its pin: the network side keeps the G name, the gate side (the pin's
# stub) is I1A..I2B, and the level above joins them. The cut sits at the pin so that the
# network side carries all the wiring.
set stub_top 1.0
set cut      1.0
foreach net {G1A G1B G2A G2B} {
    set sx [g_slot $net]
    set x2 [expr {$sx + $width}]
    set y1 [expr {$pin_y($net) + $stub_top}]
    set y2 [expr {$y1 + $cut}]
    set ty [top_line_y $net]
    kz_rect  metal4 $sx [expr {$pin_y($net) - 0.25}] $x2 $y1
    kz_label [string map {G I} $net] metal4 $sx [expr {$y1 - 0.4}] $x2 $y1
    kz_rect  metal4 $sx $y2 $x2 [expr {$ty + $width}]
    kz_label $net metal4 $sx $y2 $x2 [expr {$y2 + 0.4}]
    kz_rect  via3 [expr {$sx + 0.04}] [expr {$ty + 0.04}] [expr {$sx + 0.36}] [expr {$ty + 0.36}]
    reach top $net $x2
}

# VSS between the integrators' input wires, from below OTA2's pins
set sx [g_slot VSS]
set ty [top_line_y VSS]
kz_rect metal4 $sx [expr {$pin_y(G2B) - 1.0}] [expr {$sx + $width}] [expr {$ty + $width}]
kz_rect via3 [expr {$sx + 0.04}] [expr {$ty + 0.04}] [expr {$sx + 0.36}] [expr {$ty + 0.36}]
reach top VSS [expr {$sx + $width}]
foreach net {G1A G2A} { reach top VSS [lindex $extent(top,$net) 0] }     ;# as long as the G lines

# VSS shields: region L against the column's phase lines, region R against the input wires
set ly [bottom_line_y VSS]
kz_rect metal4 $l_shield_x [expr {$ly - 0.05}] [expr {$l_shield_x + 0.6}] [expr {$switch_top + 1.5}]
stack [expr {$l_shield_x + 0.3}] [expr {$ly + 0.2}] metal4 metal2
reach bottom VSS [expr {$l_shield_x + 0.3}]

set shield_top [expr {[top_line_y [lindex $top_lines end]] + 1.0}]
kz_rect metal4 $g_shield_x [expr {$ly - 0.05}] [expr {$g_shield_x + 0.6}] $shield_top
stack [expr {$g_shield_x + 0.3}] [expr {$ly + 0.2}] metal4 metal2
reach bottom VSS [expr {$g_shield_x + 0.3}]
set ty [top_line_y VSS]
kz_rect via3 [expr {$g_shield_x + 0.14}] [expr {$ty + 0.04}] [expr {$g_shield_x + 0.46}] [expr {$ty + 0.36}]

# outputs, OTA2 bias and supplies down the right side
foreach net $out_slots {
    if {![info exists spans(O:$net)]} { continue }
    set sx [out_slot $net]
    set ly [bottom_line_y $net]
    lassign $spans(O:$net) y1 y2
    kz_rect metal4 $sx [expr {$ly - 0.05}] [expr {$sx + $width}] [expr {$y2 + 0.25}]
    stack [expr {$sx + 0.2}] [expr {$ly + 0.2}] metal4 metal2
    reach bottom $net [expr {$sx + 0.2}]
}

# ==========================================================================
# Region L and region R verticals
# ==========================================================================

foreach key [array names spans] {
    lassign [split $key :] region net
    if {$region ni {L R}} { continue }
    lassign $spans($key) y1 y2
    set sx [expr {$region eq "L" ? [region_l_slot $net] : [region_r_slot $net]}]
    if {[lsearch -exact $top_nets $net] >= 0} {
        set ty [top_line_y $net]
        kz_rect metal4 $sx [expr {$y1 - 0.2}] [expr {$sx + $width}] [expr {$ty + $width}]
        kz_rect via3 [expr {$sx + 0.04}] [expr {$ty + 0.04}] [expr {$sx + 0.36}] [expr {$ty + 0.36}]
        reach top $net [expr {$sx + $width}]
    } elseif {$net in $bottom_lines} {
        set ly [bottom_line_y $net]
        kz_rect metal4 $sx [expr {$ly - 0.05}] [expr {$sx + $width}] [expr {$y2 + 0.2}]
        stack [expr {$sx + 0.2}] [expr {$ly + 0.2}] metal4 metal2
        reach bottom $net [expr {$sx + 0.2}]
    } else {
        kz_rect metal4 $sx [expr {$y1 - 0.2}] [expr {$sx + $width}] [expr {$y2 + 0.2}]
    }
}

# ==========================================================================
# Buses and ports
# ==========================================================================

foreach net $ports_on_bus { reach bottom $net [expr {$left_x + 1.0}] }
foreach key [array names extent] {
    lassign [split $key ,] bus net
    lassign $extent($key) x1 x2
    if {$bus eq "top"} {
        set y [top_line_y $net]
        kz_rect metal3 [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] [expr {$y + $width}]
    } else {
        set y [bottom_line_y $net]
        set port [expr {[lsearch -exact $ports_on_bus $net] >= 0}]
        if {$port} { set x1 $left_x }
        kz_rect metal2 [expr {$x1 - 0.3}] $y [expr {$x2 + 0.3}] [expr {$y + $width}]
        if {$port} { kz_label $net metal2 $left_x $y [expr {$left_x + 1.0}] [expr {$y + $width}] }
    }
}

# ==========================================================================
# Output
# ==========================================================================

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "kazeli_biquad: %.1f x %.1f um" [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}]]

file mkdir [file join $root build gds]
gds write [file join $root build gds kazeli_biquad.gds]

# KAZELI_DRC=1 in the environment adds Magic's full DRC to the log
# It runs after the GDS is written: the full DRC style loads a CIF style of its own.
if {[info exists env(KAZELI_DRC)] && $env(KAZELI_DRC) ne "0"} {
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "kazeli_biquad: Magic DRC errors [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes]  $why  [lrange $boxes 0 2]"
    }
}

quit -noprompt
