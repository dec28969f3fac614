# Sample-and-hold layout

# Draw the hold
# The 2 pF capacitor fills the top of the cell, and the switch row stands right below its edge,
# so the top plate reaches the two inner switches through one short metal4 drop. The supplies,
# VIN and VPARK run across the cell on metal3, so two holds side by side join them by abutment. EN, RST and VHOLD leave at the bottom edge on metal4.
proc sample_hold {} {

    # Size each device as the schematic does
    set devices {
        XPEN    sg13_lv_pmos 0.3  0.13 17.5 {EN_B EN VDDA}
        XPRST   sg13_lv_pmos 0.3  0.13 19.0 {VDDA RST RST_B}
        XNEN    sg13_lv_nmos 0.15 0.13 21.5 {EN_B EN VSSA}
        XNRST   sg13_lv_nmos 0.15 0.13 23.0 {VSSA RST RST_B}
        XNRGND  sg13_lv_nmos 1    0.13 24.8 {VSSA RST RESET_MID}
        XNRPARK sg13_lv_nmos 0.3  0.13 26.5 {VPARK RST_B RESET_MID}
        XNRHOLD sg13_lv_nmos 0.5  0.13 28.2 {RESET_MID RST VHOLD}
        XNSHOLD sg13_lv_nmos 0.5  0.13 31.4 {VHOLD EN SAMPLE_MID}
        XNSPARK sg13_lv_nmos 0.3  0.13 33.1 {SAMPLE_MID EN_B VPARK}
        XNSIN   sg13_lv_nmos 2    0.13 35.0 {SAMPLE_MID EN VIN}
    }
    set capacitor {w 36.5 l 36.5}
    set width [expr {[dict get $capacitor w] + 1.5}]

    # Set the tracks below the row and the taps above it
    set tracks {RST 0.6 EN 1.4 RST_B 2.2 EN_B 3.0 VPARK 3.8 VIN 4.6 RESET_MID 5.4 SAMPLE_MID 6.2
        VHOLD 7.0}
    set row_y 7.8
    set tap_y 11.2
    set supply_y 12.0
    set plate_y 13.0
    set cap_y 13.8
    set well_x1 16.6
    set well_x2 20.0
    set hold_x 29.8
    set en_x 15.6
    set rst_x 14.8
    set bottom_x 6.0

    # Place the row and wire it
    set reach [rows::build $devices $row_y $tracks [dict create VSSA $tap_y VDDA $tap_y]]

    # Extend the shared nets across the cell and the exits to theirs
    foreach net {VIN VPARK} {dict lappend reach $net 0.15 [expr {$width - 0.15}]}
    dict lappend reach VHOLD $hold_x
    dict lappend reach EN $en_x
    dict lappend reach RST $rst_x
    rows::tracks $tracks $reach

    # Tie the PMOS well to VDDA
    rows::well_tie $well_x1 $well_x2 $row_y $tap_y $supply_y

    # Tie the substrate under the NMOS row to VSSA
    set x1 [expr {$well_x2 + 1.2}]
    set x2 [expr {$width - 0.6}]
    tap psc psd $x1 $x2 $tap_y
    foreach x [list $x1 25.6 30.6 $x2] {stack $x $tap_y 1 3}

    # Run the supplies across the cell
    rows::supplies $width $tap_y $supply_y

    # Place the capacitor
    # The generator clamps a side to 30 um unless its limits are raised. The kit allows a MIM of
    # up to 5625 um2 (MIM.g). The capacitor sits 0.15 um left of the cell's centre, so that the
    # bottom plates of two holds abutted on their right edges stand 0.6 um apart, the space
    # beside a metal5 line wider than 10 um (M5.f).
    rows::place XCHOLD cap_cmim [expr {$width / 2.0 - 0.15}] $cap_y {*}$capacitor wmax 40 lmax 40

    # Join the bottom plate to VSSA
    stack $bottom_x $tap_y 3 5
    track metal5 $bottom_x $tap_y $bottom_x [expr {$cap_y + 0.6}] 0.6

    # Join the top plate to the inner switches and bring VHOLD out
    stack $hold_x $plate_y 4 6
    track metal6 $hold_x $plate_y $hold_x [expr {$cap_y + 1.6}] 1.64
    track metal4 $hold_x 0.15 $hold_x $plate_y
    via via3 $hold_x [dict get $tracks VHOLD]

    # Bring EN and RST out
    foreach net {EN RST} x [list $en_x $rst_x] {
        track metal4 $x 0.15 $x [dict get $tracks $net]
        via via3 $x [dict get $tracks $net]
    }

    # Label the ports
    pin VDDA metal3 0.5 $supply_y
    pin VSSA metal3 0.5 $tap_y
    pin VIN metal3 0.5 [dict get $tracks VIN]
    pin VPARK metal3 0.5 [dict get $tracks VPARK]
    pin EN metal4 $en_x 0.3
    pin RST metal4 $rst_x 0.3
    pin VHOLD metal4 $hold_x 0.3
}
