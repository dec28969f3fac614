# Bias layout

# Cell bias, the constant-gm bias of cells/bias.spice, with its origin at the lower left corner.
# Devices stand in rows in the sense mirror core's scheme: between two rows lies a channel of
# horizontal metal3 tracks, the source and drain strips of the row above drop to the channel's
# upper tracks on metal2, and the gates of the row below rise to its lower tracks. Nets whose
# spans do not overlap share a track. Every net that meets more than one channel, and every
# port, has a vertical metal4 trunk. The ports are trunks that end at the top edge with their
# labels 0.15 um inside.
#
# From the top, the PMOS row holds every PMOS in one n-well on VDDA, and the NMOS row every NMOS
# and the compensation capacitor. R_B and R_2 follow, each alone in its row, straight, 0.5 um
# wide and on its side like R_L's segments in the sense mirror. R_2, 176 um long, sets the
# cell's width. The core's matched devices stand at the left end of their rows and the start-up
# devices (XMPU and XMPUS, XMNX, XMS and XMOFFS) at the right end, so that more than 100 um lie
# between them and the core pair.
#
# The cell is drawn in two passes. The first generates every device and places it along its
# row, which gives the x of every strip and gate. The trunks and the channels' tracks follow
# from those, and with them the height of each channel, so the second pass moves each row to
# its y and wires it.

namespace eval bias {
    namespace path ::channels

    variable track_width 0.3
    variable wide_width 1.0
    variable track_space 0.3
    variable device_space 0.5

    # EXTBlock reaches 0.61 um past each resistor's body, as in the sense mirror core
    variable resistor_space 0.8

    # Left edge of the rows, which leaves the n-well's margin inside the cell
    variable left 0.6

    # Nets that get wide tracks and trunks of their own
    variable wide_nets {VDDA VSSA}

    # Ports, in the order in which their trunks are placed
    variable ports {VDDA VSSA PD IMIR IBUF ITEMP IPED}

    # Inner nets that the bias loop bench probes, labelled on their trunks so that a layout
    # fault keeps their names
    variable labelled {ctat drive}

    # Devices, channels, trunks and edges, filled in while drawing
    variable placed {}
    variable rows {}
    variable hits {}
    variable trunks {}
    variable channels {}
    variable top 0
}

# Draw the bias
proc bias {} {
    # Rows of devices, top to bottom, with sizes from the schematic
    # Each device is name, kind, w of one finger, l, fingers, strip nets from left to right, gate
    # nets and any further generator parameters. A gate list with one net serves every finger,
    # which the generator then joins on metal1. A tap's length stands in its l, and a space
    # stretches so that the devices after it end at the right end of the widest row. XMN2 and
    # XMC2 are each drawn as two halves of four fingers on either side of their unit partner,
    # XMN1 and XMC1, so that each pair shares its centre; the match merges the halves again.
    # XMPU's gate contacts cover the middle fifth of its 60 um gate, because at 0.15 um width a
    # contact along the whole gate ends 0.15 um from the source and drain pads (M1.b).
    set rows {
        pmos {
            {TAPP ntap - 3 - VDDA -}
            {XMPCB pmos 1 6 1 {VDDA vcp} vcp}
            {XMP4 pmos 3.75 2 1 {VDDA ibufgate} pgate}
            {XMP5 pmos 4 2 1 {VDDA drive} pgate}
            {XMP1 pmos 4 2 1 {VDDA p1drain} pgate}
            {XMP2 pmos 4 2 1 {VDDA pgate} pgate}
            {XMPPTAT pmos 4 2 4 {VDDA IMIR VDDA IMIR VDDA} pgate}
            {XMPTEMP pmos 4 2 5 {VDDA tempsource VDDA tempsource VDDA tempsource} pgate}
            {XMD pmos 4 2 2 {VDDA ctatgate VDDA} ctatgate}
            {XMPCTAT pmos 4 2 4 {VDDA IMIR VDDA IMIR VDDA} ctatgate}
            {XMPPED pmos 4 2 6 {VDDA IPED VDDA IPED VDDA IPED VDDA} ctatgate}
            {XMPC1 pmos 4 0.5 1 {p1drain cascode} vcp}
            {XMPCTEMP pmos 2 0.5 5 {tempsource ITEMP tempsource ITEMP tempsource ITEMP} vcp}
            {XMPDP pmos 0.3 0.13 1 {VDDA pdb} PD}
            {XMOFFP pmos 0.3 0.13 1 {VDDA pgate} pdb}
            {XMOFFC pmos 0.3 0.13 1 {VDDA ctatgate} pdb}
            {XMOFFB pmos 0.3 0.13 1 {VDDA IBUF} pdb}
            {STARTP space - - - - -}
            {XMPUS pmos 0.3 0.13 1 {VDDA pullup} PD}
            {XMPU pmos 0.15 60 1 {pullup startup} ibufgate {polycov 20}}
        }
        nmos {
            {TAPN ptap - 8 - VSSA -}
            {XMN2a nmos 5 0.5 4 {rbtop m2drain rbtop m2drain rbtop} ngate}
            {XMN1 nmos 5 0.5 1 {VSSA ngate} ngate}
            {XMN2b nmos 5 0.5 4 {rbtop m2drain rbtop m2drain rbtop} ngate}
            {XMC2a nmos 10 1 4 {m2drain pgate m2drain pgate m2drain} cascode}
            {XMC1 nmos 10 1 1 {ngate cascode} cascode}
            {XMC2b nmos 10 1 4 {m2drain pgate m2drain pgate m2drain} cascode}
            {XMSB nmos 2.5 0.13 8 {VSSA rbfoot VSSA rbfoot VSSA rbfoot VSSA rbfoot VSSA} pdb}
            {XMQ nmos 10 1 1 {ctat ctatgate} drive}
            {XMN5 nmos 2 1 1 {VSSA drive} ctat}
            {XCDRIVE cap 10 10 - - -}
            {XMOFFD nmos 0.3 0.13 1 {VSSA drive} PD}
            {XMSR nmos 2.5 0.13 8 {VSSA r2foot VSSA r2foot VSSA r2foot VSSA r2foot VSSA} pdb}
            {XMN4 nmos 1 4 1 {VSSA ibufgate} ibufgate}
            {XMNBUF nmos 1 4 4 {VSSA ibufsink VSSA ibufsink VSSA} ibufgate}
            {XMNCB nmos 1 4 1 {VSSA vcp} ibufgate}
            {XMSBUF nmos 4 0.13 1 {ibufsink IBUF} pdb}
            {XMPDN nmos 0.3 0.13 1 {VSSA pdb} PD}
            {XMOFFI nmos 0.3 0.13 1 {VSSA ibufgate} PD}
            {XMOFFM nmos 0.3 0.13 1 {VSSA IMIR} PD}
            {STARTN space - - - - -}
            {XMNX nmos 1 4 1 {VSSA startup} ibufgate}
            {XMS nmos 0.5 0.5 1 {cascode pgate} startup}
            {XMOFFS nmos 0.3 0.13 1 {VSSA startup} PD}
        }
        r_b {{XRB rppd 0.5 126 - {rbtop rbfoot} -}}
        r_2 {{XR2 rppd 0.5 176 - {ctat r2foot} -}}
    }
    set bias::rows $rows
    set bias::placed {}
    set bias::hits {}
    set bias::trunks {}
    set bias::channels {}

    # Place every row along x, then move the devices after each row's space right, so that the
    # start-up devices end at the right end of R_2, the widest row
    set rights {}
    dict for {name devices} $rows {
        dict set rights $name [bias::place_row $devices]
    }
    set width [tcl::mathfunc::max {*}[dict values $rights]]
    dict for {name devices} $rows {
        bias::shift_after_space $devices [expr {$width - [dict get $rights $name]}]
    }

    # Find each channel's nets, the trunks and the tracks, then each row's y from the top edge
    set index 0
    dict for {name devices} $rows {
        bias::collect $devices $index
        incr index
    }
    lassign [dict get $bias::placed XCDRIVE box] x1 y1 x2 y2
    bias::trunks [dict create drive [layout::grid [expr {$x1 - 0.6}]] \
        VSSA [layout::grid [expr {$x2 + 0.9}]]]
    for {set channel 0} {$channel <= [dict size $rows]} {incr channel} {
        bias::pack $channel
        set count 0
        foreach line [dict get $bias::channels $channel lines] {
            incr count [llength [lindex $line 2]]
        }
        puts [format "bias: channel %d, %d tracks on %d lines" $channel $count \
            [llength [dict get $bias::channels $channel lines]]]
    }
    set bias::top [bias::height]

    # Move each row to its y, and wire it to the channels above and below it
    set y $bias::top
    set index 0
    set members {}
    dict for {name devices} $rows {
        set y [expr {$y - [bias::channel_height $index]}]
        bias::channel_place $index $y
        set top [expr {$y - 0.3}]
        set y [bias::move_row $devices $top]
        set y [bias::tap_strip $devices $y]
        puts [format "bias: row %-5s %2d devices, y %8.3f to %8.3f" \
            $name [llength $devices] $top $y]
        incr index
    }
    bias::channel_place $index [expr {$y - [bias::channel_height $index]}]
    foreach device [dict get $rows pmos] {lappend members [lindex $device 0]}
    channels::well $bias::placed $members
    set index 0
    dict for {name devices} $rows {
        foreach device $devices {
            if {[lindex $device 1] in {pmos nmos rppd ntap ptap}} {
                bias::connect [lindex $device 0] $index [expr {$index + 1}]
            }
        }
        incr index
    }
    bias::draw_tracks
    bias::draw_trunks
    foreach trunk $bias::trunks {
        lassign $trunk net x width port
        if {$port} {puts [format "bias: port %-5s on metal4 at x %.3f, top edge" $net $x]}
    }
    bias::capacitor XCDRIVE

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "bias: %d trunks, %.3f um x %.3f um, from %.3f, %.3f to %.3f, %.3f" \
        [llength $bias::trunks] [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
}

# Place one row along x, centred on y = 0 for now, and return its right end
proc bias::place_row {devices} {
    variable device_space
    variable resistor_space
    variable placed
    variable left
    set x $left
    foreach device $devices {
        lassign $device name kind w l nf strips gates more
        set geometry [dict create kind $kind w $w l $l strips {} gates {} joined 0]
        switch $kind {
            space {continue}
            ntap - ptap {
                set xc [layout::grid [expr {$x + 0.22}]]
                dict set geometry strips [list [list $xc [lindex $strips 0]]]
                dict set geometry box [list [expr {$xc - 0.22}] [expr {-$l / 2.0 - 0.3}] \
                    [expr {$xc + 0.22}] [expr {$l / 2.0 + 0.3}]]
                set x [expr {$xc + 0.22 + $device_space}]
            }
            rppd {
                lassign [generate $name rppd $x w $w l $l bar 0 guard 0] xc box
                set head [expr {$l / 2.0 + 0.24}]
                dict set geometry strips [list \
                    [list [layout::grid [expr {$xc - $head}]] [lindex $strips 0]] \
                    [list [layout::grid [expr {$xc + $head}]] [lindex $strips 1]]]
                dict set geometry box $box
                set x [expr {[lindex $box 2] + $resistor_space}]
            }
            cap {
                # The plates are wired by bias::capacitor, with 1.5 um on either side for the
                # trunks that reach them
                set x [expr {$x + 1.5}]
                lassign [generate $name cap_cmim $x w $w l $l] xc box
                dict set geometry box $box
                set x [expr {[lindex $box 2] + 1.5 + $device_space}]
            }
            pmos - nmos {
                set joined [expr {$nf > 1 && [llength $gates] == 1}]
                lassign [generate $name sg13_lv_$kind $x w $w l $l nf $nf viagate 0 \
                    conn_gates $joined {*}$more] xc box
                set pitch [expr {$l + 0.38}]
                set list {}
                for {set index 0} {$index <= $nf} {incr index} {
                    set sx [layout::grid [expr {$xc + ($index - $nf / 2.0) * $pitch}]]
                    lappend list [list $sx [lindex $strips $index]]
                }
                dict set geometry strips $list
                set list {}
                for {set index 0} {$index < $nf} {incr index} {
                    set gx [layout::grid [expr {$xc + ($index - $nf / 2.0 + 0.5) * $pitch}]]
                    set net [lindex $gates [expr {$joined ? 0 : $index}]]
                    lappend list [list $gx $net]
                }
                if {$joined} {set list [list [lindex $list [expr {$nf / 2}]]]}
                dict set geometry gates $list
                dict set geometry joined $joined
                dict set geometry box $box
                set x [expr {[lindex $box 2] + $device_space}]
            }
        }
        dict set placed $name $geometry
    }
    return [lindex [dict get $placed [lindex $devices end 0] box] 2]
}

# Move the devices that follow a row's space right by spare
proc bias::shift_after_space {devices spare} {
    variable placed
    set after 0
    foreach device $devices {
        lassign $device name kind
        if {$kind eq "space"} {
            set after 1
            continue
        }
        if {!$after} {continue}
        set geometry [dict get $placed $name]
        lassign [dict get $geometry box] x1 y1 x2 y2
        dict set geometry box [list [layout::grid [expr {$x1 + $spare}]] $y1 \
            [layout::grid [expr {$x2 + $spare}]] $y2]
        foreach key {strips gates} {
            set list {}
            foreach item [dict get $geometry $key] {
                lassign $item x net
                lappend list [list [layout::grid [expr {$x + $spare}]] $net]
            }
            dict set geometry $key $list
        }
        if {$kind in {pmos nmos rppd cap}} {
            select cell $name
            move to [layout::grid [expr {$x1 + $spare}]] $y1
            select clear
        }
        dict set placed $name $geometry
    }
}

# Generate one device with its left edge at x and its centre at y = 0
# Resistors are turned on their side, as R_L's segments are. Returns the device's centre x and
# its box.
proc bias::generate {name type x args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$type eq "rppd"} {
        rotate 90
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set left [layout::grid $x]
    set lower [layout::grid [expr {-$height / 2.0}]]
    move to $left $lower
    select clear
    set xc [layout::grid [expr {$left + $width / 2.0}]]
    return [list $xc [list $left $lower [expr {$left + $width}] [expr {$lower + $height}]]]
}

# Note the x at which each strip and gate of a row meets its channel
# Strips drop to the upper tracks of the channel below, gates rise to the lower tracks of the
# channel above.
proc bias::collect {devices index} {
    variable placed
    variable hits
    foreach device $devices {
        set name [lindex $device 0]
        if {![dict exists $placed $name]} {continue}
        foreach strip [dict get $placed $name strips] {
            lassign $strip x net
            dict lappend hits [list [expr {$index + 1}] upper $net] $x
        }
        foreach gate [dict get $placed $name gates] {
            lassign $gate x net
            dict lappend hits [list $index lower $net] $x
        }
    }
}

# Set the trunks
# A net gets a trunk if it meets more than one channel or is a port. The trunks in fixed stand
# at their x, the ports' in the order of the port list and then every other net's, each at the
# first free x from the middle of its net's connections.
proc bias::trunks {fixed} {
    variable hits
    variable ports
    variable wide_nets
    variable wide_width
    variable track_width
    variable trunks

    set channels {}
    set reach {}
    dict for {key xs} $hits {
        lassign $key channel part net
        dict lappend channels $net $channel
        foreach x $xs {dict lappend reach $net $x}
    }
    set trunks {}
    dict for {net x} $fixed {
        set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
        lappend trunks [list $net $x $width [expr {$net in $ports}]]
    }
    set order $ports
    foreach net [lsort [dict keys $channels]] {
        if {[llength [lsort -unique [dict get $channels $net]]] > 1 && $net ni $order} {
            lappend order $net
        }
    }
    foreach net $order {
        if {[dict exists $fixed $net]} {continue}
        set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
        set xs [dict get $reach $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        lappend trunks [list $net [free_x $centre $width] $width [expr {$net in $ports}]]
    }
    check_trunks
}

# Give the x of a net's trunk, or nothing
proc bias::trunk_x {net} {
    variable trunks
    foreach trunk $trunks {
        if {[lindex $trunk 0] eq $net} {return [lindex $trunk 1]}
    }
    return ""
}

# Share out one channel's tracks among lines
# Each part of the channel, upper then lower, gets lines of its own. A track spans its net's
# connections and trunk, and is at least 0.6 um long for the metal3 minimum area (M3.d). Going
# from the left, each track takes the first line where it keeps 0.3 um from the track before
# it, and a wide net takes a line alone. The channel keeps its lines as part, width and a list
# of net, x1 and x2.
proc bias::pack {channel} {
    variable hits
    variable wide_nets
    variable wide_width
    variable track_width
    variable channels
    set lines {}
    foreach part {upper lower} {
        set spans {}
        dict for {key xs} $hits {
            lassign $key index side net
            if {$index != $channel || $side ne $part} {continue}
            set x [trunk_x $net]
            if {$x ne ""} {lappend xs $x}
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.3)}]
            lappend spans [list $net $x1 $x2]
        }
        set own {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net x1 x2
            if {$net in $wide_nets} {
                lappend lines [list $part $wide_width [list $span]]
                continue
            }
            set found -1
            for {set index 0} {$index < [llength $own]} {incr index} {
                set end [lindex $own $index 0]
                if {$x1 - $end >= $track_width + 0.3} {
                    set found $index
                    break
                }
            }
            if {$found < 0} {
                lappend own [list $x2 [list $span]]
            } else {
                lassign [lindex $own $found] end members
                lset own $found [list $x2 [concat $members [list $span]]]
            }
        }
        foreach line $own {
            lappend lines [list $part $track_width [lindex $line 1]]
        }
    }
    dict set channels $channel [dict create lines $lines ys {}]
}

# Give a channel's height, its lines and the space above and below them
proc bias::channel_height {channel} {
    variable channels
    variable track_space
    set height $track_space
    foreach line [dict get $channels $channel lines] {
        set height [expr {$height + [lindex $line 1] + $track_space}]
    }
    return $height
}

# Give the height of the cell: the channels, the rows with the space above each, and the tap
# strip under a row that begins with a tap, less the bottom channel's space below its last line
proc bias::height {} {
    variable rows
    variable track_space
    set height 0.0
    set index 0
    dict for {name devices} $rows {
        set height [expr {$height + [channel_height $index] + 0.3 + 2 * [row_half $devices]}]
        if {[lindex $devices 0 1] in {ntap ptap}} {set height [expr {$height + 0.8}]}
        incr index
    }
    return [layout::grid [expr {$height + [channel_height $index] - $track_space}]]
}

# Give a row's half height
proc bias::row_half {devices} {
    set half 0.0
    foreach device $devices {
        lassign $device name kind w l
        set half [expr {max($half, [half_height $kind $w $l])}]
    }
    return $half
}

# Give each line of a channel its y, from the channel's bottom at y upwards
proc bias::channel_place {channel bottom} {
    variable channels
    variable track_space
    set y [expr {$bottom + [channel_height $channel]}]
    set ys {}
    foreach line [dict get $channels $channel lines] {
        set width [lindex $line 1]
        set y [expr {$y - $track_space - $width / 2.0}]
        lappend ys [layout::grid $y]
        set y [expr {$y - $width / 2.0}]
    }
    dict set channels $channel ys $ys
}

# Give the y and width of a net's track in one part of a channel
proc bias::track {channel part net} {
    variable channels
    foreach line [dict get $channels $channel lines] y [dict get $channels $channel ys] {
        lassign $line side width members
        if {$side ne $part} {continue}
        foreach span $members {
            if {[lindex $span 0] eq $net} {return [list $y $width]}
        }
    }
    error "bias: no $part track for $net in channel $channel"
}

# Move one row with its top at y, draw its taps, and return its bottom
proc bias::move_row {devices y} {
    variable placed
    set half [row_half $devices]
    set yc [layout::grid [expr {$y - $half}]]
    foreach device $devices {
        lassign $device name kind w l
        if {![dict exists $placed $name]} {continue}
        lassign [dict get $placed $name box] x1 y1 x2 y2
        dict set placed $name box [list $x1 [expr {$y1 + $yc}] $x2 [expr {$y2 + $yc}]]
        dict set placed $name strip_y $yc
        if {$kind in {pmos nmos}} {
            dict set placed $name gate_y [layout::grid [expr {$yc + $w / 2.0 + 0.22}]]
        }
        switch $kind {
            ntap - ptap {
                set x [lindex [dict get $placed $name strips] 0 0]
                tap_column $kind $x $yc $l
                dict set placed $name strip_y [layout::grid [expr {$yc - $l / 2.0}]]
            }
            rppd - cap - pmos - nmos {
                select cell $name
                move to $x1 [expr {$y1 + $yc}]
                select clear
            }
        }
        # Grow the contact pads of a narrow finger outwards to the metal1 minimum area
        if {$kind in {pmos nmos} && $w < 0.45} {
            set strips [dict get $placed $name strips]
            set left [lindex $strips 0 0]
            set right [lindex $strips end 0]
            area metal1 [expr {$left - 0.3}] [expr {$yc - 0.105}] \
                [expr {$left + 0.15}] [expr {$yc + 0.105}]
            area metal1 [expr {$right - 0.15}] [expr {$yc - 0.105}] \
                [expr {$right + 0.3}] [expr {$yc + 0.105}]
        }
    }
    return [expr {$yc - $half}]
}

# Run a row's tap along its bottom edge under every device, and return the strip's bottom
# A tap at the row's end alone leaves most of a long row more than 20 um from a tie (LU.a and
# LU.b). The strip meets the end tap's drop, and a via joins the two.
proc bias::tap_strip {devices y} {
    variable placed
    lassign [lindex $devices 0] name kind
    if {$kind ni {ntap ptap}} {return $y}

    set right 0.0
    foreach device $devices {
        if {[dict exists $placed [lindex $device 0]]} {
            set right [expr {max($right, [lindex [dict get $placed [lindex $device 0] box] 2])}]
        }
    }
    return [channels::tap_strip $name $kind $right $y]
}

# Wire one device's strips down to the channel below and its gates up to the channel above
# A gate gets a metal1 pad grown up from its contact, a via to metal2 and a riser. The contact
# at the other end of a lone finger is grown too, to the metal1 minimum area.
proc bias::connect {name above below} {
    variable placed
    set geometry [dict get $placed $name]
    set yc [dict get $geometry strip_y]
    foreach strip [dict get $geometry strips] {
        lassign $strip x net
        set y [lindex [track $below upper $net] 0]
        area metal2 [expr {$x - 0.1}] [expr {$yc + 0.15}] [expr {$x + 0.1}] [expr {$y - 0.15}]
        layout::via via2 $x $y
    }
    if {[dict get $geometry kind] ni {pmos nmos}} {return}
    set top [dict get $geometry gate_y]
    set low [expr {2 * $yc - $top}]
    foreach gate [dict get $geometry gates] {
        lassign $gate x net
        set y [lindex [track $above lower $net] 0]
        area metal1 [expr {$x - 0.2}] [expr {$top - 0.08}] [expr {$x + 0.2}] [expr {$top + 0.3}]
        layout::via via1 $x [expr {$top + 0.15}]
        area metal2 [expr {$x - 0.15}] [expr {$top + 0.005}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        layout::via via2 $x $y
        if {![dict get $geometry joined]} {
            area metal1 [expr {$x - 0.2}] [expr {$low + 0.08}] [expr {$x + 0.2}] [expr {$low - 0.3}]
        }
    }
}

# Draw every channel's tracks, with the vias that join each to its net's trunk
proc bias::draw_tracks {} {
    variable channels
    dict for {channel data} $channels {
        foreach line [dict get $data lines] y [dict get $data ys] {
            lassign $line part width members
            foreach span $members {
                lassign $span net x1 x2
                layout::track metal3 $x1 $y $x2 $y $width
                set x [trunk_x $net]
                if {$x ne ""} {crossing $x $y $width}
            }
        }
    }
}

# Draw the trunks, the ports' out to the top edge, and label the ports
proc bias::draw_trunks {} {
    variable trunks
    variable channels
    variable top
    foreach trunk $trunks {
        lassign $trunk net x width port
        set ys {}
        dict for {channel data} $channels {
            foreach line [dict get $data lines] y [dict get $data ys] {
                foreach span [lindex $line 2] {
                    if {[lindex $span 0] eq $net} {lappend ys $y}
                }
            }
        }
        if {$ys eq ""} {error "bias: trunk $net meets no track"}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $width / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $width / 2.0}]
        if {$port} {set y2 $top}
        area metal4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
        if {$port} {layout::pin $net metal4 $x [expr {$top - 0.15}]}
        if {$net in $bias::labelled} {
            set y [layout::grid [expr {($y1 + $y2) / 2.0}]]
            box values [layout::grid [expr {$x - 0.05}]] [expr {$y - 0.05}] \
                [layout::grid [expr {$x + 0.05}]] [expr {$y + 0.05}]
            label $net c metal4
        }
    }
}

# Wire the capacitor's plates to their trunks beside it
# The top plate (drive) takes TopMetal1 from the drive trunk on the left, and the bottom plate
# (VSSA) metal5 from the VSSA trunk on the right, so the two never cross.
proc bias::capacitor {name} {
    variable placed
    lassign [dict get $placed $name box] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set x [trunk_x drive]
    set y [layout::grid [expr {$yc + 2.0}]]
    layout::stack $x $y 4 6
    layout::track metal6 $x $y [expr {$x1 + 2.0}] $y 1.64
    set x [trunk_x VSSA]
    set y [layout::grid [expr {$yc - 2.0}]]
    layout::stack $x $y 4 5
    layout::track metal5 [expr {$x2 - 1.0}] $y $x $y 0.6
}
