# Temperature switch layout

# Draw the temperature switch
# The cell follows the hold's row scheme (rows::build) with the sample T-switch of the hold's own
# devices at the left and the local EN inverter at the right, its PMOS in a well at the right
# edge. VHOLD and VPARK leave at the top edge on metal4, VHOLD at the left corner towards the
# measurement hold's exit. VTEMP and EN_TEMP leave at the bottom edge. The supplies run across
# the cell on metal3. The 2 um switch makes the row 1.2 um taller than the mux's, so the cell
# stands 1.2 um lower than the mux and its supply tracks meet the mux's at the same heights.
proc temperature_switch {} {

    # Size each device as the schematic does
    set devices {
        XNTHOLD sg13_lv_nmos 0.5  0.13 1.2 {VHOLD EN_TEMP TEMP_MID}
        XNTPARK sg13_lv_nmos 0.3  0.13 2.9 {TEMP_MID EN_B VPARK}
        XNTIN   sg13_lv_nmos 2    0.13 4.8 {TEMP_MID EN_TEMP VTEMP}
        XNEN    sg13_lv_nmos 0.15 0.13 6.6 {VSSA EN_TEMP EN_B}
        XPEN    sg13_lv_pmos 0.3  0.13 9.0 {VDDA EN_TEMP EN_B}
    }
    set width 10.4

    # Set the tracks below the row and the taps above it
    set tracks {EN_TEMP 0.6 EN_B 1.4 VPARK 2.2 VTEMP 3.0 TEMP_MID 3.8 VHOLD 4.6}
    set row_y 5.4
    set tap_y 8.8
    set supply_y 9.6
    set top 9.9
    set well_x1 8.1
    set well_x2 10.0
    set hold_x 0.4
    set park_x 3.6
    set temp_x 5.6
    set enable_x 7.6

    # Place the row and wire it
    set reach [rows::build $devices $row_y $tracks [dict create VSSA $tap_y VDDA $tap_y]]
    foreach net {VHOLD VPARK VTEMP EN_TEMP} x [list $hold_x $park_x $temp_x $enable_x] {
        dict lappend reach $net $x
    }
    rows::tracks $tracks $reach

    # Tie the PMOS well to VDDA
    rows::well_tie $well_x1 $well_x2 $row_y $tap_y $supply_y

    # Tie the substrate under the NMOS to VSSA
    set x1 0.6
    set x2 [expr {$well_x1 - 1.2}]
    tap psc psd $x1 $x2 $tap_y
    foreach x [list $x1 $x2] {stack $x $tap_y 1 3}

    # Run the supplies across the cell
    rows::supplies $width $tap_y $supply_y

    # Bring VHOLD and VPARK out at the top, VTEMP and EN_TEMP at the bottom
    rows::exits $tracks {VHOLD VPARK} [list $hold_x $park_x] [expr {$top - 0.15}] [expr {$top - 0.3}]
    rows::exits $tracks {VTEMP EN_TEMP} [list $temp_x $enable_x] 0.15 0.3

    # Label the supplies
    pin VDDA metal3 [expr {$width - 0.5}] $supply_y
    pin VSSA metal3 [expr {$width - 0.5}] $tap_y
}
