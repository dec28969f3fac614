# Front end layout

namespace eval front_end {
    # Metal4 lines of the left column, each net with its x and width
    variable column {EN_MEAS 0.6 0.3 VDDA 1.35 0.6 VSSA 2.45 1.0}
    variable column_width 3.5

    # Ports of the sense mirror that leave front_end at the left edge on metal3
    variable mirror_ports {PD IREF VSSA VDDA EN_MEAS K2 K1 K0 G2 G1 G0}

    # Width of the tap lines to the left edge
    variable tap_width 2.0
}

# Draw a subcell unless it exists, and give its width and height
proc front_end::subcell {cell} {
    set exists [expr {[cellname list exists $cell] ne "0"}]
    load $cell -silent
    if {!$exists} {$cell}
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place an instance with its lower left corner at (x, y), mirrored left to right if asked
proc front_end::place {cell name x y {mirrored 0}} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    if {$mirrored} {sideways}
    select cell $name
    move to $x $y
    select clear
}

# Join a port that leaves a subcell on metal4 to a metal3 track below it
proc front_end::drop {instance port y} {
    lassign [rows::terminal $instance $port] x top
    track metal4 $x $y $x $top
    via via3 $x $y
    return $x
}

# Draw the front end
# The sense mirror fills the bottom, and the two holds stand side by side at the top, the
# reference hold on the left and the measurement hold mirrored on the right, so both capacitors
# and both switch rows meet at the middle. The mux sits between the holds' exits, above a channel
# of metal3 tracks that carries the controls to the pins at the left edge. The temperature switch
# stands right of the mux and VS, under the measurement hold and next to its exit. VS and VPARK
# rise straight from the mirror's top edge to the holds' tracks. A column of metal4 lines at the
# left edge joins the mirror's VDDA, VSSA and EN_MEAS to the holds and the channel.
proc front_end {} {
    variable front_end::column
    variable front_end::column_width
    variable front_end::mirror_ports
    variable front_end::tap_width

    # Set the holds' left edge and the x of VS in the holds' frame
    # VS rises right of the mux and the measurement hold's exit, and VPARK then lands left of the
    # reference hold's EN and RST exits.
    set hold_x $column_width
    set vs_x [expr {$hold_x + 48.0}]
    set vssa_x [expr {$hold_x + 34.0}]
    set vdda_x [expr {$hold_x + 35.0}]
    set temperature_x [expr {$vs_x + 1.5}]

    # Draw the subcells
    set mirror_height [lindex [front_end::subcell sense_mirror] 1]
    lassign [front_end::subcell sample_hold] hold_width
    lassign [front_end::subcell tg_mux] mux_width mux_height
    front_end::subcell temperature_switch
    load front_end -silent

    # Place the mirror with its VS trunk at vs_x
    front_end::place sense_mirror mirror 0 0
    set offset [layout::grid [expr {$vs_x - [lindex [rows::terminal mirror VS] 0]}]]
    select cell mirror
    move to $offset 0
    select clear
    set mirror_top $mirror_height

    # Set the tap lines and the channel tracks, bottom up, and the rows above them
    # VTEMP runs between SEL_MEAS and RST_REF, which stay still while EN_TEMP closes its window,
    # so the edge that ends the sample does not couple into the value that it samples.
    set channel {RST_MEAS EN_MEAS EN_TEMP SEL_MEAS VTEMP RST_REF EN_REF}
    set tap_lo_y [expr {$mirror_top + 0.3 + $tap_width / 2.0}]
    set tap_hi_y [expr {$tap_lo_y + $tap_width + 0.5}]
    set channel_y [expr {$mirror_top + 1.5}]
    set mux_y [expr {$channel_y + 0.8 * [llength $channel] + 0.3}]
    set jog_y [expr {$mux_y + $mux_height + 0.9}]
    set hold_y [expr {$jog_y + 1.0}]

    # Place the holds and the mux
    front_end::place sample_hold hold_ref $hold_x $hold_y
    front_end::place sample_hold hold_meas [expr {$hold_x + $hold_width}] $hold_y 1
    set mux_x [layout::grid [expr {$hold_x + $hold_width - $mux_width / 2.0}]]
    front_end::place tg_mux mux $mux_x $mux_y

    # Place the temperature switch with its supply tracks on the mux's
    front_end::place temperature_switch temperature $temperature_x $mux_y
    set lift [expr {[lindex [rows::terminal mux VSSA] 1] - [lindex [rows::terminal temperature VSSA] 1]}]
    select cell temperature
    move to $temperature_x [expr {$mux_y + $lift}]
    select clear

    # Join each hold's VHOLD to its mux input
    foreach hold {hold_ref hold_meas} input {IN0 IN1} {
        set x1 [front_end::drop $hold VHOLD $jog_y]
        lassign [rows::terminal mux $input] x2 y
        track metal3 $x1 $jog_y $x2 $jog_y
        via via3 $x2 $jog_y
        track metal4 $x2 $y $x2 $jog_y
    }

    # Join the temperature switch's VHOLD to the measurement hold's exit
    # The jog from the exit to the mux runs on the other way to the switch and crosses VS once.
    set x1 [lindex [rows::terminal hold_meas VHOLD] 0]
    lassign [rows::terminal temperature VHOLD] x2 y
    track metal3 $x1 $jog_y $x2 $jog_y
    via via3 $x2 $jog_y
    track metal4 $x2 $y $x2 $jog_y

    # Raise the temperature switch's VPARK to the measurement hold's VPARK track
    lassign [rows::terminal temperature VPARK] x y1
    set y2 [lindex [rows::terminal hold_meas VPARK] 1]
    track metal4 $x $y1 $x $y2
    via via3 $x $y2

    # Join the temperature switch's supplies to the mux's
    foreach net {VSSA VDDA} {
        set y [lindex [rows::terminal mux $net] 1]
        track metal3 [expr {$mux_x + $mux_width - 0.15}] $y [expr {$temperature_x + 0.15}] $y
    }

    # Join the mux supplies to the holds' supply tracks
    foreach net {VSSA VDDA} x [list $vssa_x $vdda_x] {
        set y1 [lindex [rows::terminal mux $net] 1]
        set y2 [lindex [rows::terminal hold_ref $net] 1]
        track metal4 $x $y1 $x $y2
        via via3 $x $y1
        via via3 $x $y2
    }

    # Run the channel tracks from the pins to the exits of the holds, the mux and the switch
    set ends [dict create \
        EN_REF {hold_ref EN} RST_REF {hold_ref RST} EN_MEAS {hold_meas EN} \
        RST_MEAS {hold_meas RST} SEL_MEAS {mux SEL} EN_TEMP {temperature EN_TEMP} \
        VTEMP {temperature VTEMP}]
    set y $channel_y
    foreach net $channel {
        set x [front_end::drop {*}[dict get $ends $net] $y]
        track metal3 0.15 $y $x $y
        pin $net metal3 0.5 $y
        dict set channel_tracks $net $y
        set y [expr {$y + 0.8}]
    }

    # Label VMUX at the mux output
    # A track to the edge would add about 7 fF, most of the 10 fF budget of the mux and the
    # buffer input, so the pin stays on the mux's own exit.
    lassign [rows::terminal mux OUT] x y
    track metal4 $x [expr {$mux_y - 0.6}] $x $y
    pin VMUX metal4 $x [expr {$mux_y - 0.6}]

    # Raise VS and VPARK from the mirror's top edge to the holds' tracks
    foreach port {VS VPARK} hold_port {VIN VPARK} {
        lassign [rows::terminal mirror $port] x
        set y [lindex [rows::terminal hold_ref $hold_port] 1]
        track metal4 $x [expr {$mirror_top - 0.3}] $x $y
        via via3 $x $y
    }

    # Take the taps to the left edge on wide metal5
    # Each tap's trunk rises on metal4 to its own line, TAP_LO's below TAP_HI's, and the lower
    # line turns left before it reaches TAP_HI's trunk on the right.
    foreach port {TAP_LO TAP_HI} y [list $tap_lo_y $tap_hi_y] {
        lassign [rows::terminal mirror $port] x
        set half [expr {$tap_width / 2.0}]
        layout::rect metal4 $x [expr {($mirror_top - 0.3 + $y + $half) / 2.0}] \
            1.0 [expr {$y + $half - $mirror_top + 0.3}]
        layout::rect via4 $x $y 0.6 [expr {$tap_width - 0.4}]
        track metal5 $half $y [expr {$x + 0.5 - $half}] $y $tap_width
        pin $port metal5 0.5 $y
    }

    # Run the column from the mirror's left ports up to the channel and the holds' supplies
    # Every port of the mirror's left edge runs on to the cell's left edge, and the column
    # lines meet their own tracks.
    foreach net $mirror_ports {
        lassign [rows::terminal mirror $net] x y
        set width [expr {$net eq "VSSA" ? 0.5 : 0.3}]
        track metal3 [expr {$width / 2.0}] $y [expr {$x + 0.3}] $y $width
        if {$net ne "EN_MEAS"} {pin $net metal3 0.5 $y}
        dict set mirror_tracks $net $y
    }
    foreach {net x width} $column {
        set y1 [dict get $mirror_tracks $net]
        if {$net eq "EN_MEAS"} {
            set y2 [dict get $channel_tracks EN_MEAS]
        } else {
            set y2 [lindex [rows::terminal hold_ref $net] 1]
            track metal3 $x $y2 [expr {$hold_x + 0.5}] $y2
        }
        track metal4 $x $y1 $x $y2 $width
        via via3 $x $y1
        via via3 $x $y2
    }
}
