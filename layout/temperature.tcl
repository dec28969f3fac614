# Temperature path layout

namespace eval temperature {
    # Vertical pitch of the two resistors, which keeps their EXTBlock apart
    variable resistor_pitch 2.0

    # Left edge of R_A and the space between a resistor's end and the cell's edge
    variable resistor_x 0.3
}

# Draw the temperature path
# R_A and R_P lie straight, 0.5 um wide and on their side like R_L's segments, R_A along the
# bottom of the cell and R_P above its right end, so that their IPED heads meet. The metal3
# tracks run above them, and the four transistors stand in one row above the tracks at the right
# end, in the hold's row scheme (rows::build), with the PMOS in a well at the right edge.
# TEMP_TAP leaves at the left edge on metal3, ITEMP, IPED and VTEMP at the bottom edge on metal4,
# VTEMP between the two pass gates. The supplies run across the top of the cell on metal3 and are
# labelled at the right edge.
proc temperature {} {
    variable temperature::resistor_pitch
    variable temperature::resistor_x

    # Place the resistors with their right ends aligned
    set r_a_y 0.9
    set r_p_y [expr {$r_a_y + $resistor_pitch}]
    temperature::resistor XRA 50 $resistor_x $r_a_y
    lassign [temperature::ends XRA] r_a_left r_a_right
    set right_edge [lindex [temperature::outline XRA] 2]
    temperature::resistor XRP 16.7 $resistor_x $r_p_y
    set length [expr {[lindex [temperature::outline XRP] 2] - [lindex [temperature::outline XRP] 0]}]
    select cell XRP
    move to [layout::grid [expr {$right_edge - $length}]] [lindex [box values] 1]
    select clear
    set r_p_left [lindex [temperature::ends XRP] 0]
    set width [layout::grid [expr {$right_edge + $resistor_x}]]

    # Set the tracks above the resistors and the row above them
    set tracks {TEMP_TAP 4.6 TAP_B 5.4 VTEMP 6.2 ITEMP 7.0 IPED 7.8}
    set row_y 8.6
    set tap_y 12.0
    set supply_y 12.8

    # Size each device as the schematic does, from the right edge inwards
    set part [expr {$width - 8.8}]
    set upper_x [expr {$part + 1.2}]
    set lower_x [expr {$part + 3.1}]
    set devices [list \
        XNUPPER sg13_lv_nmos 2    0.13 $upper_x {ITEMP TEMP_TAP VTEMP} \
        XNLOWER sg13_lv_nmos 2    0.13 $lower_x {VTEMP TAP_B IPED} \
        XNTAP   sg13_lv_nmos 0.15 0.13 [expr {$part + 5.0}] {VSSA TEMP_TAP TAP_B} \
        XPTAP   sg13_lv_pmos 0.3  0.13 [expr {$part + 7.4}] {VDDA TEMP_TAP TAP_B}]
    set well_x1 [expr {$part + 6.5}]
    set well_x2 [expr {$part + 8.4}]

    # Place the row and wire it
    set reach [rows::build $devices $row_y $tracks [dict create VSSA $tap_y VDDA $tap_y]]

    # Set the exits
    # ITEMP leaves near the left edge, IPED just left of the row and VTEMP between the pass
    # gates, so that VTEMP's exit lies nearest the front end.
    set itemp_x 4.7
    set iped_x [expr {$part - 0.9}]
    set vtemp_x [layout::grid [expr {($upper_x + $lower_x) / 2.0}]]

    # Raise the resistor heads to their tracks
    # R_A's ITEMP head rises on metal2 to its track, and one rise passes both IPED heads.
    temperature::rise $r_a_left $r_a_y [dict get $tracks ITEMP]
    temperature::rise $r_a_right $r_a_y [dict get $tracks IPED]

    # Take R_P's foot to the VSSA rail
    temperature::rise $r_p_left $r_p_y $tap_y

    # Extend the tracks to the heads, the exits and the left edge
    dict lappend reach TEMP_TAP 0.15
    dict lappend reach ITEMP $r_a_left $itemp_x
    dict lappend reach IPED $r_a_right $iped_x
    dict lappend reach VTEMP $vtemp_x
    rows::tracks $tracks $reach

    # Tie the PMOS well to VDDA
    rows::well_tie $well_x1 $well_x2 $row_y $tap_y $supply_y

    # Tie the substrate under the NMOS to VSSA
    set x1 [expr {$part + 0.6}]
    set x2 [expr {$well_x1 - 1.2}]
    tap psc psd $x1 $x2 $tap_y
    foreach x [list $x1 $x2] {stack $x $tap_y 1 3}

    # Run the supplies across the cell
    rows::supplies $width $tap_y $supply_y

    # Bring ITEMP, IPED and VTEMP out at the bottom
    foreach net {ITEMP IPED VTEMP} x [list $itemp_x $iped_x $vtemp_x] {
        track metal4 $x 0.15 $x [dict get $tracks $net]
        via via3 $x [dict get $tracks $net]
        pin $net metal4 $x 0.3
    }

    # Label TEMP_TAP at the left edge and the supplies at the right edge, where the macro joins them
    pin TEMP_TAP metal3 0.3 [dict get $tracks TEMP_TAP]
    pin VSSA metal3 [expr {$width - 0.5}] $tap_y
    pin VDDA metal3 [expr {$width - 0.5}] $supply_y
}

# Place one rppd on its side with its left edge at x and its centre at y
proc temperature::resistor {name length x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [layout::grid $x] [layout::grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Give a placed device's box
proc temperature::outline {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Give the x of a resistor's left and right heads
proc temperature::ends {name} {
    set xs {}
    foreach terminal {R1 R2} {
        lappend xs [lindex [rows::terminal $name $terminal] 0]
    }
    return [lsort -real $xs]
}

# Join a resistor head to a metal3 track above it on metal2
# The generator puts a via and a metal2 pad on each head already.
proc temperature::rise {x y track_y} {
    layout::track metal2 $x $y $x [expr {$track_y + 0.1}] 0.2
    layout::via via2 $x $track_y
}
