# ==========================================================================
# kazeli_tg.tcl    transmission-gate switch of the biquad core, drawn in Magic
# ==========================================================================

# painting and placement, in um
proc kz_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc kz_erase {layers x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    foreach layer $layers { erase $layer }
}

proc kz_label {text layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $text c $layer
}

proc kz_device {cell generator parameters {trim ""}} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    if {$trim ne ""} { uplevel #0 $trim }
}

proc kz_place {cell x y {orientation ""}} {
    box position [format %.3fum $x] [format %.3fum $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Pitch and pin columns, shared with the level above
# The rails are metal-2 bars across the strip and the n-well fills its width, so strips
# abutted side by side share rails and well.
set kz_tg(pitch)     3.0
set kz_tg(bottom)   -9.1
set kz_tg(top)      21.4
set kz_tg(nfet_y)   16.0
set kz_tg(a_x)      {-0.2 0.2}
set kz_tg(b_x)      {0.5 0.9}
set kz_tg(b_y)      {8.65 9.35}
set kz_tg(p_x)      {-1.1 -0.7}
set kz_tg(pb_x)     {-0.4 0.0}
set kz_tg(vdda_y)   {-0.3 0.3}
set kz_tg(vss_y)    {15.7 16.3}

proc kazeli_tg_draw {} {
    global kz_tg

    # devices: sizes as in cells/kazeli_tg.sch, fingers along the strip
    kz_device kazeli_tg_p sky130_fd_pr__pfet_01v8_lvt {w 16 l 0.35 nf 2 guard 1 topc 0 botc 1}

    # NMOS gates joined at the top
    # At L = 0.15 the generator contacts the two fingers at opposite ends; the bottom contact
    # blocks the drain and source exits, so it is cut and the fingers share the top contact.
    kz_device kazeli_tg_n sky130_fd_pr__nfet_01v8_lvt {w 8 l 0.15 nf 2 guard 1} {
        kz_erase {viali metal1} -0.42 -4.45 -0.06 -4.10
        kz_rect poly -0.315 4.11 0.075 4.44
    }

    load kazeli_tg
    box values 0 0 0 0
    kz_place kazeli_tg_p 0 0
    kz_place kazeli_tg_n 0 $kz_tg(nfet_y)

    # strips between the devices
    set yn [expr {$kz_tg(nfet_y) - 4.0}]
    kz_rect metal1 -0.755 8.18 -0.365 $yn
    kz_rect metal1  0.365 8.18  0.755 $yn
    kz_rect metal1 -0.115 8.18  0.115 $yn
    kz_rect metal1 -0.165 10.6  0.165 11.4

    # B: outer strips joined on metal 2
    kz_rect via1   -0.69 8.87 -0.43 9.13
    kz_rect via1    0.43 8.87  0.69 9.13
    kz_rect metal2 -0.755 8.80 0.95 9.20
    kz_rect via2    0.56 8.86  0.84 9.14
    kz_rect metal3 {*}[lindex $kz_tg(b_x) 0] [lindex $kz_tg(b_y) 0] [lindex $kz_tg(b_x) 1] [lindex $kz_tg(b_y) 1]

    # A: middle strip to the top end
    kz_rect via1   -0.13 10.87 0.13 11.13
    kz_rect metal2 -0.20 10.80 0.20 11.20
    kz_rect via2   -0.14 10.86 0.14 11.14
    kz_rect metal3 {*}[lindex $kz_tg(a_x) 0] 10.8 [lindex $kz_tg(a_x) 1] $kz_tg(top)

    # P: NMOS gate, along the strip on metal 3
    set yg [expr {$kz_tg(nfet_y) + 4.16}]
    kz_rect metal1 0.095 $yg 0.385 [expr {$yg + 1.15}]
    kz_rect metal1 0.0 [expr {$yg + 0.75}] 0.45 [expr {$yg + 1.24}]
    kz_rect via1   0.095 [expr {$yg + 0.86}] 0.355 [expr {$yg + 1.12}]
    kz_rect metal2 -1.15 [expr {$yg + 0.79}] 0.45 [expr {$yg + 1.19}]
    kz_rect via2   -1.04 [expr {$yg + 0.85}] -0.76 [expr {$yg + 1.13}]
    kz_rect metal3 {*}[lindex $kz_tg(p_x) 0] $kz_tg(bottom) [lindex $kz_tg(p_x) 1] [expr {$yg + 1.19}]

    # PB: PMOS gates joined at the bottom end
    kz_rect metal1 -0.475 -8.255 0.475 -8.025
    kz_rect metal1 -0.35 $kz_tg(bottom) 0.05 -8.025
    kz_rect via1   -0.28 -8.98 -0.02 -8.72
    kz_rect metal2 -0.40 $kz_tg(bottom) 0.0 -8.60
    kz_rect via2   -0.34 -8.99 -0.06 -8.71
    kz_rect metal3 {*}[lindex $kz_tg(pb_x) 0] $kz_tg(bottom) [lindex $kz_tg(pb_x) 1] -8.45

    # rails and well
    set half [expr {$kz_tg(pitch) / 2.0}]
    kz_rect nwell -$half -8.92 $half 8.92
    kz_rect metal2 -$half {*}[lindex $kz_tg(vdda_y) 0] $half [lindex $kz_tg(vdda_y) 1]
    kz_rect metal2 -$half {*}[lindex $kz_tg(vss_y) 0] $half [lindex $kz_tg(vss_y) 1]
    foreach side {-1 1} {
        kz_rect locali [expr {$side > 0 ? 1.125 : -1.295}] -0.5 [expr {$side > 0 ? 1.295 : -1.125}] 0.5
        kz_rect viali  [expr {$side > 0 ? 1.125 : -1.295}] -0.085 [expr {$side > 0 ? 1.295 : -1.125}] 0.085
        kz_rect metal1 [expr {$side > 0 ? 1.03 : -1.40}] -0.25 [expr {$side > 0 ? 1.40 : -1.03}] 0.25
        kz_rect via1   [expr {$side > 0 ? 1.085 : -1.345}] -0.13 [expr {$side > 0 ? 1.345 : -1.085}] 0.13
        set yv $kz_tg(nfet_y)
        kz_rect locali [expr {$side > 0 ? 0.965 : -1.135}] [expr {$yv - 0.5}] [expr {$side > 0 ? 1.135 : -0.965}] [expr {$yv + 0.5}]
        kz_rect viali  [expr {$side > 0 ? 0.965 : -1.135}] [expr {$yv - 0.085}] [expr {$side > 0 ? 1.135 : -0.965}] [expr {$yv + 0.085}]
        kz_rect metal1 [expr {$side > 0 ? 0.90 : -1.27}] [expr {$yv - 0.25}] [expr {$side > 0 ? 1.27 : -0.90}] [expr {$yv + 0.25}]
        kz_rect via1   [expr {$side > 0 ? 0.955 : -1.215}] [expr {$yv - 0.13}] [expr {$side > 0 ? 1.215 : -0.955}] [expr {$yv + 0.13}]
    }

    # pins
    kz_label A    metal3 {*}[lindex $kz_tg(a_x) 0] 20.0 [lindex $kz_tg(a_x) 1] 20.4
    kz_label B    metal3 {*}[lindex $kz_tg(b_x) 0] 8.8 [lindex $kz_tg(b_x) 1] 9.2
    kz_label P    metal3 {*}[lindex $kz_tg(p_x) 0] 0.0 [lindex $kz_tg(p_x) 1] 0.4
    kz_label PB   metal3 {*}[lindex $kz_tg(pb_x) 0] -9.0 [lindex $kz_tg(pb_x) 1] -8.7
    kz_label VDDA metal2 -1.4 -0.2 -1.2 0.2
    kz_label VSS  metal2 -1.4 15.8 -1.2 16.2
}
