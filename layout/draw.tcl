# measrail layout

source [file join [file dirname [info script]] devices.tcl]
namespace import layout::*
source [file join [file dirname [info script]] mirror_logic.tcl]
source [file join [file dirname [info script]] mirror_core.tcl]
source [file join [file dirname [info script]] sense_mirror.tcl]
source [file join [file dirname [info script]] sample_hold.tcl]
source [file join [file dirname [info script]] tg_mux.tcl]
source [file join [file dirname [info script]] temperature_switch.tcl]
source [file join [file dirname [info script]] front_end.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] temperature.tcl]
source [file join [file dirname [info script]] measrail.tcl]

# Seed the generators' cell names so that every build names its device cells alike
random seed 1

# Draw the buffer
# The NMOS mirror load and output driver form the bottom row, the input pair sits above them in
# its own well, and the PMOS bias, tail and output source form the top row. The nulling resistor
# and the Miller capacitor stand to the right. Metal3 runs along the rows and metal4 between them.
proc buffer {} {
    set nmos_y 5.5
    set pair_y 13.8
    set pmos_y 20.8
    set load_x 4.0
    set drive_x 14.28
    set bias_x 1.3
    set tail_x 4.5
    set source_x 14.56
    set zero_x 25.0
    set zero_y 14.96
    set out_x 21.9

    # Place the NMOS row
    # The load's fingers read diode, mirror, mirror, diode, so both halves share a centre.
    # Gates join on metal1 only, because the generator's metal2 gate strap sits too close to
    # the drain and source strips at 0.5 um length (M2.b).
    device load sg13_lv_nmos $load_x $nmos_y w 8 l 0.5 nf 4 conn_gates 1 viagate 0
    device drive sg13_lv_nmos $drive_x $nmos_y w 8 l 0.5 nf 15 conn_gates 1 viagate 0

    # Place the input pair in its guard ring
    # Fingers read feedback, input, input, feedback, and the ring is the well tie to tail.
    device pair sg13_lv_pmos $load_x $pair_y w 4 l 1 nf 4 guard 1 viagl 100 viagr 100

    # Place the PMOS row
    device bias sg13_lv_pmos $bias_x $pmos_y w 2 l 0.5 nf 1 viagate 0
    device tail sg13_lv_pmos $tail_x $pmos_y w 2 l 0.5 nf 4 conn_gates 1 viagate 0
    device source sg13_lv_pmos $source_x $pmos_y w 2 l 0.5 nf 15 conn_gates 1 viagate 0

    # Place the passives
    device rzero rppd $zero_x $zero_y w 1 l 10 bar 0 viagb 100
    device cmiller cap_cmim 37.0 12.3 w 18 l 18

    # Tie the substrate under the NMOS row
    tap psc psd 0.5 21.5 0.5
    stack 1.0 0.5 1 3
    stack 6.72 0.5 1 3
    track metal3 1.0 0.5 1.0 3.0
    track metal3 6.72 0.5 6.72 3.0

    # Tie the PMOS row's well to VDDA
    rect nwell 10.75 21.075 24.1 4.45
    tap nsc nsd -0.7 22.2 22.8
    stack -0.5 22.8 1 3
    stack 22.2 22.8 1 3
    track metal3 -0.5 21.25 -0.5 22.8
    track metal3 22.2 21.25 22.2 22.8

    # Collect the NMOS sources and the resistor's guard ring on VSSA
    set y [expr {$nmos_y - 2.5}]
    set ring [expr {$zero_y - 5.99}]
    track metal3 1.0 $y $zero_x $y
    track metal3 $zero_x $y $zero_x $ring
    via via2 $zero_x $ring
    foreach index {1 3} {via via2 [strip $load_x 0.5 4 $index] $y}
    for {set index 1} {$index <= 15} {incr index 2} {via via2 [strip $drive_x 0.5 15 $index] $y}
    pin VSSA metal3 1.5 $y

    # Wire the first-stage node
    set load0 [strip $load_x 0.5 4 0]
    set load4 [strip $load_x 0.5 4 4]
    set pair0 [strip $load_x 1 4 0]
    set pair4 [strip $load_x 1 4 4]
    set y [expr {$nmos_y + 1.5}]
    track metal3 $pair0 $y $load4 $y
    vias via2 [list $load0 $load4] $y
    via via3 $pair0 $y
    set top [expr {$pair_y - 1.2}]
    track metal3 $pair0 $top $pair4 $top
    vias via2 [list $pair0 $pair4] $top
    via via3 $pair0 $top
    track metal4 $pair0 $y $pair0 $top

    # Join the load's gates to the first-stage node
    set y [expr {$nmos_y + 4.22}]
    track metal1 $pair0 $y $load0 $y 0.2
    stack $pair0 $y 1 4

    # Wire the stage node from the load and the pair to the driver's gates and the resistor
    set y [expr {$nmos_y + 3.0}]
    track metal3 [expr {$load_x - 0.3}] $y [expr {$load_x + 0.3}] $y
    via via2 $load_x $y
    via via3 $load_x $y
    track metal3 [expr {$load_x - 0.3}] $pair_y [expr {$load_x + 0.3}] $pair_y
    via via2 $load_x $pair_y
    via via3 $load_x $pair_y
    track metal4 $load_x $y $load_x $pair_y
    set y [expr {$nmos_y + 4.22}]
    track metal3 $load_x $y $zero_x $y
    via via3 $load_x $y
    track metal1 [strip $drive_x 0.5 15 15] $y 21.7 $y 0.2
    stack 21.7 $y 1 3
    via via2 $zero_x $y

    # Wire the pair's sources and guard ring to tail
    set y [expr {$pair_y + 1.2}]
    set left [expr {$load_x - 3.27}]
    set right [expr {$load_x + 3.27}]
    track metal3 $left $y $right $y
    vias via2 [list $left $right [strip $load_x 1 4 1] [strip $load_x 1 4 3]] $y
    set drain [expr {$pmos_y - 0.45}]
    track metal4 $tail_x $y $tail_x $drain
    via via3 $tail_x $y
    via via3 $tail_x $drain

    # Wire the pair's gates
    # Feedback fingers take the top gate contacts and input fingers the bottom ones.
    set y [expr {$pair_y + 2.22}]
    track metal3 -0.5 $y [gate $load_x 1 4 3] $y
    vias via2 [list [gate $load_x 1 4 0] [gate $load_x 1 4 3]] $y
    pin VFB metal3 -0.5 $y
    set y [expr {$pair_y - 2.22}]
    track metal3 -0.5 $y [gate $load_x 1 4 2] $y
    vias via2 [list [gate $load_x 1 4 1] [gate $load_x 1 4 2]] $y
    pin VIN metal3 -0.5 $y

    # Collect the PMOS sources on VDDA
    set y [expr {$pmos_y + 0.45}]
    track metal3 -0.5 $y 22.2 $y
    via via2 [strip $bias_x 0.5 1 1] $y
    foreach index {1 3} {via via2 [strip $tail_x 0.5 4 $index] $y}
    for {set index 1} {$index <= 15} {incr index 2} {via via2 [strip $source_x 0.5 15 $index] $y}
    pin VDDA metal3 0.5 $y

    # Wire the PMOS drains
    set y $drain
    set diode [strip $bias_x 0.5 1 0]
    track metal3 [expr {$diode - 0.3}] $y $diode $y
    via via2 $diode $y
    track metal3 [strip $tail_x 0.5 4 0] $y [strip $tail_x 0.5 4 4] $y
    foreach index {0 2 4} {via via2 [strip $tail_x 0.5 4 $index] $y}
    track metal3 [strip $source_x 0.5 15 0] $y $out_x $y
    for {set index 0} {$index < 15} {incr index 2} {via via2 [strip $source_x 0.5 15 $index] $y}

    # Grow the bias device's spare gate contact to the metal1 minimum area
    set y [expr {$pmos_y - 1.22}]
    track metal1 [expr {$bias_x - 0.3}] $y [expr {$bias_x + 0.3}] $y 0.2

    # Wire IBIAS to every PMOS gate and to the diode's drain
    set y [expr {$pmos_y + 1.22}]
    track metal1 0.1 $y [strip $source_x 0.5 15 15] $y 0.2
    stack 0.1 $y 1 3
    track metal3 0.1 $y $diode $y
    via via3 $diode $drain
    via via3 $diode $y
    track metal4 $diode $drain $diode $y
    pin IBIAS metal3 0.4 $y

    # Wire VOUT from the driver and the source to the capacitor's bottom plate
    set y $nmos_y
    track metal3 [strip $drive_x 0.5 15 0] $y $out_x $y
    for {set index 0} {$index < 15} {incr index 2} {via via2 [strip $drive_x 0.5 15 $index] $y}
    via via3 $out_x $y
    via via3 $out_x $drain
    track metal4 $out_x $y $out_x $drain
    via via4 $out_x $y
    track metal5 $out_x $y 28.0 $y
    pin VOUT metal4 $out_x 12.0

    # Wire the resistor's far end to the capacitor's top plate
    set y [expr {$zero_y + 5.24}]
    stack $zero_x $y 2 6
    track metal6 $zero_x $y 29.0 $y 1.64

    # Place the power-down switch right of the driver, drain on VOUT and source on VSSA
    # Its gate contact hangs below the finger. PD leaves to the left below the drain and drops
    # to the bottom edge on metal4.
    set off_x 23.4
    device off sg13_lv_nmos $off_x $nmos_y w 1 l 0.13 nf 1 topc 0 botc 1 viagate 0
    set drain [strip $off_x 0.13 1 0]
    set source [strip $off_x 0.13 1 1]
    track metal3 $out_x $nmos_y $drain $nmos_y
    via via2 $drain $nmos_y
    set y [expr {$nmos_y - 2.5}]
    track metal2 $source [expr {$y - 0.1}] $source $nmos_y 0.2
    via via2 $source $y
    lassign [rows::terminal off G] gate_x gate_y
    set y [expr {$gate_y - 0.7}]
    set x [expr {$drain - 0.6}]
    track metal1 $gate_x [expr {$gate_y - 0.03}] $gate_x $y 0.2
    track metal1 $x $y $gate_x $y 0.2
    stack $x $y 1 4
    track metal4 $x 0.3 $x $y
    pin PD metal4 $x 0.45
}

# Draw one cell and write its GDS
proc draw {cell} {
    puts "draw: $cell"
    load $cell -silent
    $cell
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "draw: $cell written to build/layout/$cell.gds"
}

# Draw every cell, and stop with an error if one fails
foreach cell {buffer front_end bias measrail} {
    if {[catch {draw $cell} message]} {
        puts stderr "draw: $cell failed: $message"
        exit 1
    }
}
quit -noprompt
