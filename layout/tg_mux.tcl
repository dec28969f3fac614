# Transmission-gate mux layout

# Draw the mux
# The cell follows the hold's row scheme (rows::build). The PMOS stand in one well at the left
# and the NMOS to their right. IN0 and IN1 leave at the top edge on metal4 towards the holds,
# and SEL and OUT at the bottom edge. The supplies run across the cell on metal3.
proc tg_mux {} {

    # Size each device as the schematic does
    set devices {
        XPSEL   sg13_lv_pmos 0.3  0.13 1.2 {SEL_B SEL VDDA}
        XPPASS0 sg13_lv_pmos 0.15 0.13 2.7 {IN0 SEL OUT}
        XPPASS1 sg13_lv_pmos 0.15 0.13 4.2 {OUT SEL_B IN1}
        XNSEL   sg13_lv_nmos 0.15 0.13 6.6 {SEL_B SEL VSSA}
        XNPASS0 sg13_lv_nmos 0.3  0.13 8.1 {IN0 SEL_B OUT}
        XNPASS1 sg13_lv_nmos 0.3  0.13 9.6 {OUT SEL IN1}
    }
    set width 11.2

    # Set the tracks below the row and the taps above it
    set tracks {SEL 0.6 SEL_B 1.4 IN1 2.6 IN0 3.8 OUT 5.0}
    set row_y 5.8
    set tap_y 7.6
    set supply_y 8.4
    set top 8.7
    set well_x1 0.3
    set well_x2 5.2
    set in0_x 0.4
    set in1_x 10.6
    set sel_x 5.6
    set out_x 6.2

    # Place the row and wire it
    set reach [rows::build $devices $row_y $tracks [dict create VSSA $tap_y VDDA $tap_y]]
    foreach net {IN0 IN1 SEL OUT} x [list $in0_x $in1_x $sel_x $out_x] {dict lappend reach $net $x}
    rows::tracks $tracks $reach

    # Tie the PMOS well to VDDA
    rows::well_tie $well_x1 $well_x2 $row_y $tap_y $supply_y

    # Tie the substrate under the NMOS to VSSA
    set x1 [expr {$well_x2 + 1.2}]
    set x2 [expr {$width - 0.6}]
    tap psc psd $x1 $x2 $tap_y
    foreach x [list $x1 $x2] {stack $x $tap_y 1 3}

    # Run the supplies across the cell
    rows::supplies $width $tap_y $supply_y

    # Bring IN0 and IN1 out at the top, SEL and OUT at the bottom
    rows::exits $tracks {IN0 IN1} [list $in0_x $in1_x] [expr {$top - 0.15}] [expr {$top - 0.3}]
    rows::exits $tracks {SEL OUT} [list $sel_x $out_x] 0.15 0.3

    # Label the supplies
    pin VDDA metal3 1.2 $supply_y
    pin VSSA metal3 1.2 $tap_y
}
