# ==========================================================================
# kazeli_array.tcl    MIM unit-capacitor array of the biquad core
# ==========================================================================
#
# Units are painted flat into the edit cell. Capm sits 1.34 um from any unrelated metal 3
# (capm.11), which sets the channel widths below.

set kz_array(column_pitch) 22.4
set kz_array(row_pitch)    13.5
set kz_array(track_pitch)  0.8
set kz_array(track_width)  0.4
set kz_array(plate)        5.125
set kz_array(capm)         4.925
set kz_array(contact)      4.725
set kz_array(unit_x)       11.5
set kz_array(top_track_x)  16.65
set kz_array(shield_x)     {17.8 22.0}

# one unit, centre (x, y)
proc kz_unit {x y} {
    global kz_array
    set p $kz_array(plate)
    set c $kz_array(capm)
    set k $kz_array(contact)
    kz_rect metal3 [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    kz_rect mimcap [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    kz_rect mimcapcontact [expr {$x - $k}] [expr {$y - $k}] [expr {$x + $k}] [expr {$y + $k}]
    kz_rect metal4 [expr {$x - $k - 0.005}] [expr {$y - $k - 0.005}] [expr {$x + $k + 0.005}] [expr {$y + $k + 0.005}]
}

# ring dummy: plates shorted through a via-3 strip below the capm
proc kz_unit_dummy {x y} {
    global kz_array
    kz_unit $x $y
    set p $kz_array(plate)
    set c $kz_array(capm)
    kz_rect metal3 [expr {$x - $p}] [expr {$y - $p - 1.0}] [expr {$x + $p}] [expr {$y - $p}]
    kz_rect via3   [expr {$x - 4.0}] [expr {$y - $c - 0.5}] [expr {$x + 4.0}] [expr {$y - $c - 0.18}]
    kz_rect metal4 [expr {$x - 4.2}] [expr {$y - $c - 0.6}] [expr {$x + 4.2}] [expr {$y - 4.5}]
}
