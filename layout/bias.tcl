# Bias layout

# Cell bias, the constant-gm bias of cells/bias.spice, with its origin at the lower left corner.
# Devices stand in rows in the sense mirror core's scheme: between two rows lies a channel of
# horizontal metal3 tracks, one for each net, the source and drain strips of the row above drop
# to the upper tracks on metal2, and the gates of the row below rise to the lower tracks. Every
# net that meets more than one channel, and every port, has a vertical metal4 trunk. The ports
# are metal4 trunks that end at the top edge with their labels 0.15 um inside.
#
# From the top, the PMOS row holds every PMOS in one n-well on VDDA, the first NMOS row the
# cascodes, the follower, the moderate-inversion diodes and the compensation capacitor, and the
# second NMOS row the core pair and the switches. R_B and R_2 follow, each alone in its row,
# straight, 0.5 um wide and on its side like R_L's segments in the sense mirror. The core's
# matched devices stand at the left end of their rows and the start-up devices (XMPU, XMPUS,
# XMNX, XMS, XMOFFS) at the right end, so they are the width of the cell away from the core pair.

namespace eval bias {
    variable track_width 0.3
    variable wide_width 1.0
    variable track_space 0.3
    variable trunk_space 0.45
    variable device_space 0.5

    # EXTBlock reaches 0.61 um past each resistor's body, as in the sense mirror core
    variable resistor_space 0.8

    # Nets that get wide tracks and trunks
    variable wide_nets {VDDA VSSA}

    # Ports, in the order of their trunks from left to right along the top edge
    variable ports {VDDA VSSA PD IMIR IBUF ITEMP IPED}

    # Trunks held at a given x, for the capacitor's plates, filled in while drawing
    variable fixed {}

    # Devices, tracks, the x that meets each track and the trunks, filled in while drawing
    variable placed {}
    variable tracks {}
    variable hits {}
    variable trunks {}
    variable top 0
    variable bottom 0

    # Left edge of the rows, which leaves the n-well's margin inside the cell
    variable left 0.6
}

# Draw the bias
proc bias {} {
    # Rows of devices, top to bottom, with sizes from the schematic
    # Each device is name, kind, w of one finger, l, fingers, strip nets from left to right, gate
    # nets and any further generator parameters. A gate list with one net serves every finger,
    # which the generator then joins on metal1. XMPU's gate contacts cover the middle fifth of its
    # 60 um gate, because at 0.15 um width a contact along the whole gate would end 0.15 um from
    # the source and drain pads (M1.b). A tap's length stands in its l. XMN2 and XMC2 are each drawn as two halves of four
    # fingers on either side of their unit partner, XMN1 and XMC1, so that each pair shares its
    # centre; the match merges the halves again.
    set rows {
        mirror {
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
            {XMPUS pmos 0.3 0.13 1 {VDDA pullup} PD}
            {XMPU pmos 0.15 60 1 {pullup startup} ibufgate {polycov 20}}
        }
        cascodes {
            {TAPN1 ptap - 8 - VSSA -}
            {XMC2a nmos 10 1 4 {m2drain pgate m2drain pgate m2drain} cascode}
            {XMC1 nmos 10 1 1 {ngate cascode} cascode}
            {XMC2b nmos 10 1 4 {m2drain pgate m2drain pgate m2drain} cascode}
            {XMQ nmos 10 1 1 {ctat ctatgate} drive}
            {XMN5 nmos 2 1 1 {VSSA drive} ctat}
            {XCDRIVE cap 10 10 - - -}
            {XMN4 nmos 1 4 1 {VSSA ibufgate} ibufgate}
            {XMNBUF nmos 1 4 4 {VSSA ibufsink VSSA ibufsink VSSA} ibufgate}
            {XMNCB nmos 1 4 1 {VSSA vcp} ibufgate}
            {XMNX nmos 1 4 1 {VSSA startup} ibufgate}
            {XMS nmos 0.5 0.5 1 {cascode pgate} startup}
        }
        pair {
            {TAPN2 ptap - 4 - VSSA -}
            {XMN2a nmos 5 0.5 4 {rbtop m2drain rbtop m2drain rbtop} ngate}
            {XMN1 nmos 5 0.5 1 {VSSA ngate} ngate}
            {XMN2b nmos 5 0.5 4 {rbtop m2drain rbtop m2drain rbtop} ngate}
            {XMSB nmos 2.5 0.13 8 {VSSA rbfoot VSSA rbfoot VSSA rbfoot VSSA rbfoot VSSA} pdb}
            {XMSR nmos 2.5 0.13 8 {VSSA r2foot VSSA r2foot VSSA r2foot VSSA r2foot VSSA} pdb}
            {XMSBUF nmos 4 0.13 1 {ibufsink IBUF} pdb}
            {XMPDN nmos 0.3 0.13 1 {VSSA pdb} PD}
            {XMOFFD nmos 0.3 0.13 1 {VSSA drive} PD}
            {XMOFFI nmos 0.3 0.13 1 {VSSA ibufgate} PD}
            {XMOFFM nmos 0.3 0.13 1 {VSSA IMIR} PD}
            {XMOFFS nmos 0.3 0.13 1 {VSSA startup} PD}
        }
        r_b {{XRB rppd 0.5 126 - {rbtop rbfoot} -}}
        r_2 {{XR2 rppd 0.5 176 - {ctat r2foot} -}}
    }

    # The start-up devices go to the right end of their rows
    foreach row {mirror cascodes pair} {
        set devices [dict get $rows $row]
        set last [lindex $devices end 0]
        if {$last ni {XMPU XMS XMOFFS}} {error "bias: row $row does not end with a start-up device"}
    }

    # Place every row and its channel, top to bottom, from the height that puts the bottom edge
    # at y = 0
    set bias::placed {}
    set bias::tracks {}
    set bias::hits {}
    set bias::fixed {}
    set row_names [dict keys $rows]
    set bias::top [bias::height $rows]
    set y $bias::top
    set above {}
    foreach name $row_names {
        set devices [dict get $rows $name]
        set y [bias::channel $above [bias::row_nets $devices gates] $y]
        set top [expr {$y - 0.3}]
        set y [bias::place_row $devices $top]
        set y [bias::tap_strip $devices $y]
        puts [format "bias: row %-9s %2d devices, y %8.3f to %8.3f" \
            $name [llength $devices] $top $y]
        set above [bias::row_nets $devices strips]
    }
    set y [bias::channel $above {} $y]
    set bias::bottom [layout::grid [expr {$y + 0.3}]]

    # Paint the PMOS row's n-well
    set members {}
    foreach device [dict get $rows mirror] {lappend members [lindex $device 0]}
    bias::well $members

    # Hold the plates' trunks beside the capacitor, drive on its left and VSSA on its right
    lassign [dict get $bias::placed XCDRIVE box] x1 y1 x2 y2
    dict set bias::fixed drive [layout::grid [expr {$x1 - 0.6}]]
    dict set bias::fixed VSSA [layout::grid [expr {$x2 + 0.9}]]

    # Wire each row to the channels above and below it, then the channels to the trunks
    set index 0
    foreach name $row_names {
        foreach device [dict get $rows $name] {
            if {[lindex $device 1] ni {space cap}} {
                bias::connect [lindex $device 0] $index [expr {$index + 1}]
            }
        }
        incr index
    }
    bias::trunks
    bias::capacitor XCDRIVE
    puts [format "bias: %d tracks and %d trunks, bottom edge at y %.3f" \
        [dict size $bias::hits] [llength $bias::trunks] $bias::bottom]
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "bias: %.3f um x %.3f um, from %.3f, %.3f to %.3f, %.3f" \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
}

# Give the height of the rows and channels, so that the drawing can start at the top edge
# It follows the steps of the drawing: each channel's tracks, each row's tallest device and
# the tap strip under a row that begins with a tap.
proc bias::height {rows} {
    set y 0.0
    set above {}
    dict for {name devices} $rows {
        set y [channel_bottom $above [row_nets $devices gates] $y]
        set half 0.0
        foreach device $devices {
            lassign $device device_name kind w l
            set half [expr {max($half, [half_height $kind $w $l])}]
        }
        set y [expr {$y - 0.3 - 2 * $half}]
        if {[lindex $devices 0 1] in {ntap ptap}} {set y [expr {$y - 0.8}]}
        set above [row_nets $devices strips]
    }
    set y [channel_bottom $above {} $y]
    return [layout::grid [expr {-0.3 - $y}]]
}

# Give the bottom of a channel that starts at y
proc bias::channel_bottom {upper lower y} {
    variable track_width
    variable wide_width
    variable track_space
    variable wide_nets
    foreach net [concat $upper $lower] {
        set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
        set y [expr {$y - $track_space - $width}]
    }
    return [expr {$y - $track_space}]
}

# List the nets of a row's strips or gates, in order of first use
proc bias::row_nets {devices which} {
    set nets {}
    foreach device $devices {
        lassign $device name kind w l nf strips gates
        set list [expr {$which eq "gates" ? $gates : $strips}]
        foreach net $list {
            if {$net ne "-" && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# Lay out one channel's tracks below y, and return the channel's bottom
# The upper tracks take the strips of the row above and the lower ones the gates of the row
# below, so that a drop and a gate riser never share a stretch of metal2.
proc bias::channel {upper lower y} {
    variable track_width
    variable wide_width
    variable track_space
    variable wide_nets
    variable tracks
    set list {}
    foreach part {upper lower} {
        foreach net [set $part] {
            set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
            set y [expr {$y - $track_space - $width / 2.0}]
            lappend list [list $part $net [layout::grid $y] $width]
            set y [expr {$y - $width / 2.0}]
        }
    }
    lappend tracks $list
    return [expr {$y - $track_space}]
}

# Give a device's half height in its row
proc bias::half_height {kind w l} {
    switch $kind {
        pmos - nmos {return [expr {$w / 2.0 + 0.52}]}
        rppd {return [expr {$w / 2.0 + 0.3}]}
        ntap - ptap {return [expr {$l / 2.0 + 0.3}]}
        cap {return [expr {$l / 2.0 + 0.6}]}
        default {return 0.0}
    }
}

# Place one row with its top at y, and return its bottom
proc bias::place_row {devices y} {
    variable device_space
    variable resistor_space
    variable placed
    set half 0.0
    foreach device $devices {
        lassign $device name kind w l
        set half [expr {max($half, [half_height $kind $w $l])}]
    }
    set yc [layout::grid [expr {$y - $half}]]
    set x $bias::left
    foreach device $devices {
        lassign $device name kind w l nf strips gates more
        set geometry [dict create kind $kind strips {} gates {} strip_y $yc gate_y $yc]
        switch $kind {
            ntap - ptap {
                set xc [layout::grid [expr {$x + 0.22}]]
                tap_column $kind $xc $yc $l
                set bottom [layout::grid [expr {$yc - $l / 2.0}]]
                dict set geometry strips [list [list $xc [lindex $strips 0]]]
                dict set geometry strip_y $bottom
                dict set geometry box [list [expr {$xc - 0.22}] [expr {$yc - $l / 2.0 - 0.3}] \
                    [expr {$xc + 0.22}] [expr {$yc + $l / 2.0 + 0.3}]]
                set x [expr {$xc + 0.22 + $device_space}]
            }
            rppd {
                lassign [generate $name rppd $x $yc w $w l $l bar 0 guard 0] xc box
                set head [expr {$l / 2.0 + 0.24}]
                dict set geometry strips [list \
                    [list [layout::grid [expr {$xc - $head}]] [lindex $strips 0]] \
                    [list [layout::grid [expr {$xc + $head}]] [lindex $strips 1]]]
                dict set geometry box $box
                set x [expr {[lindex $box 2] + $resistor_space}]
            }
            cap {
                # The plates are wired by bias::capacitor once the trunks stand
                set x [expr {$x + 1.5}]
                lassign [generate $name cap_cmim $x $yc w $w l $l] xc box
                dict set geometry box $box
                set x [expr {[lindex $box 2] + 1.5 + $device_space}]
            }
            pmos - nmos {
                set type sg13_lv_$kind
                set joined [expr {$nf > 1 && [llength $gates] == 1}]
                lassign [generate $name $type $x $yc w $w l $l nf $nf viagate 0 \
                    conn_gates $joined {*}$more] xc box
                set pitch [expr {$l + 0.38}]
                set list {}
                for {set index 0} {$index <= $nf} {incr index} {
                    set sx [layout::grid [expr {$xc + ($index - $nf / 2.0) * $pitch}]]
                    lappend list [list $sx [lindex $strips $index]]
                }
                dict set geometry strips $list

                # Grow the contact pads of a narrow finger outwards to the metal1 minimum area
                if {$w < 0.45} {
                    set left [lindex $list 0 0]
                    set right [lindex $list end 0]
                    area metal1 [expr {$left - 0.3}] [expr {$yc - 0.105}] \
                        [expr {$left + 0.15}] [expr {$yc + 0.105}]
                    area metal1 [expr {$right - 0.15}] [expr {$yc - 0.105}] \
                        [expr {$right + 0.3}] [expr {$yc + 0.105}]
                }

                set list {}
                for {set index 0} {$index < $nf} {incr index} {
                    set gx [layout::grid [expr {$xc + ($index - $nf / 2.0 + 0.5) * $pitch}]]
                    set net [lindex $gates [expr {$joined ? 0 : $index}]]
                    lappend list [list $gx $net]
                }
                if {$joined} {set list [list [lindex $list [expr {$nf / 2}]]]}
                dict set geometry gates $list
                dict set geometry gate_y [layout::grid [expr {$yc + $w / 2.0 + 0.22}]]
                dict set geometry joined $joined
                dict set geometry box $box
                set x [expr {[lindex $box 2] + $device_space}]
            }
        }
        dict set placed $name $geometry
    }
    return [expr {$yc - $half}]
}

# Generate one device with its left edge at x and its centre at yc
# Resistors are turned on their side, as R_L's segments are. Returns the device's centre x and
# its box.
proc bias::generate {name type x yc args} {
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
    set lower [layout::grid [expr {$yc - $height / 2.0}]]
    move to $left $lower
    select clear
    set xc [layout::grid [expr {$left + $width / 2.0}]]
    return [list $xc [list $left $lower [expr {$left + $width}] [expr {$lower + $height}]]]
}

# Draw a vertical well or substrate tap
# The diffusion runs on past the contact strip, which keeps the contacts' enclosure at its ends.
proc bias::tap_column {kind x yc length} {
    lassign [tap_layers $kind] diffusion contact
    set y1 [expr {$yc - $length / 2.0}]
    set y2 [expr {$yc + $length / 2.0}]
    layout::track $diffusion $x [expr {$y1 - 0.1}] $x [expr {$y2 + 0.1}] 0.44
    layout::track $contact $x $y1 $x $y2
    layout::via via1 $x $y1
}

# Give a tap's diffusion and contact layers
proc bias::tap_layers {kind} {
    return [expr {$kind eq "ntap" ? {nsd nsc} : {psd psc}}]
}

# Run a row's tap along its bottom edge, and return the strip's bottom
# A tap at the row's end alone leaves most of a long row more than 20 um from a tie (LU.a and
# LU.b). The strip meets the end tap's drop, and a via joins the two.
proc bias::tap_strip {devices y} {
    variable placed
    lassign [lindex $devices 0] name kind
    if {$kind ni {ntap ptap}} {return $y}

    set right 0.0
    foreach device $devices {
        set right [expr {max($right, [lindex [dict get $placed [lindex $device 0] box] 2])}]
    }
    set geometry [dict get $placed $name]
    set x [lindex [dict get $geometry strips] 0 0]
    set ys [layout::grid [expr {$y - 0.4}]]

    # Stop if the end tap's diffusion comes nearer the strip's than the Activ spacing (Act.b)
    set gap [expr {[dict get $geometry strip_y] - 0.32 - ($ys + 0.22)}]
    if {$gap < 0.21 - 1e-6} {
        error [format "bias: tap %s ends %.2f um from its strip, shorten it" $name $gap]
    }

    lassign [tap_layers $kind] diffusion contact
    layout::track $diffusion [expr {$x - 0.1}] $ys [expr {$right - 0.1}] $ys 0.44
    layout::track $contact $x $ys [expr {$right - 0.27}] $ys
    layout::via via1 $x $ys
    lassign [dict get $geometry box] x1 y1 x2 y2
    dict set placed $name box [list $x1 [expr {$ys - 0.22}] [expr {max($x2, $right)}] $y2]
    return [expr {$ys - 0.4}]
}

# Paint one n-well over a group of placed devices
proc bias::well {members} {
    variable placed
    set box {}
    foreach name $members {
        lassign [dict get $placed $name box] x1 y1 x2 y2
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    lassign $box x1 y1 x2 y2
    box values [layout::grid [expr {$x1 - 0.6}]] [layout::grid [expr {$y1 - 0.6}]] \
        [layout::grid [expr {$x2 + 0.6}]] [layout::grid [expr {$y2 + 0.6}]]
    paint nwell
}

# Paint a rectangle from its corners
proc bias::area {layer x1 y1 x2 y2} {
    box values [layout::grid [expr {min($x1, $x2)}]] [layout::grid [expr {min($y1, $y2)}]] \
        [layout::grid [expr {max($x1, $x2)}]] [layout::grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Find a net's track in one part of a channel, and note the x that meets it
proc bias::meet {channel part net x} {
    variable tracks
    variable hits
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {
            dict lappend hits [list $channel $part $net] $x
            return $y
        }
    }
    error "bias: no $part track for $net in channel $channel"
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
        set y [meet $below upper $net $x]
        area metal2 [expr {$x - 0.1}] [expr {$yc + 0.15}] [expr {$x + 0.1}] [expr {$y - 0.15}]
        layout::via via2 $x $y
    }
    if {[dict get $geometry kind] ni {pmos nmos}} {return}
    set top [dict get $geometry gate_y]
    set low [expr {2 * $yc - $top}]
    foreach gate [dict get $geometry gates] {
        lassign $gate x net
        set y [meet $above lower $net $x]
        area metal1 [expr {$x - 0.2}] [expr {$top - 0.08}] [expr {$x + 0.2}] [expr {$top + 0.3}]
        layout::via via1 $x [expr {$top + 0.15}]
        area metal2 [expr {$x - 0.15}] [expr {$top + 0.005}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        layout::via via2 $x $y
        if {![dict get $geometry joined]} {
            area metal1 [expr {$x - 0.2}] [expr {$low + 0.08}] [expr {$x + 0.2}] [expr {$low - 0.3}]
        }
    }
}

# Draw the tracks, the trunks and the port pins
# A net gets a trunk if it meets more than one channel or is a port. The ports' trunks run to
# the top edge, each at the first free x from the middle of its net's connections, in the order
# of the port list; the trunks in fixed stand at their x. Every trunk runs over the rows, which
# use no metal4.
proc bias::trunks {} {
    variable hits
    variable ports
    variable fixed
    variable wide_nets
    variable wide_width
    variable track_width
    variable trunks
    variable top

    # Count the channels that each net meets, and collect the x that meet it
    set channels {}
    set reach {}
    dict for {key xs} $hits {
        lassign $key channel part net
        dict lappend channels $net $channel
        foreach x $xs {dict lappend reach $net $x}
    }

    # Set the fixed trunks, then the ports' and every other net's that meets two channels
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

    # Draw every track out to its trunks
    set spans {}
    dict for {key xs} $hits {
        lassign $key channel part net
        set y [track_y $channel $part $net]
        set width [track_width $channel $part $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]

        # A track under one drop that its trunk meets right there is still 0.6 um long, for the
        # metal3 minimum area (M3.d)
        set x2 [expr {max($x2, $x1 + 0.3)}]
        foreach trunk $trunks {
            lassign $trunk name tx trunk_width
            if {$name ne $net} {continue}
            set x1 [expr {min($x1, $tx)}]
            set x2 [expr {max($x2, $tx)}]
            crossing $tx $y [expr {min($width, $trunk_width)}]
            dict lappend spans $net $y
        }
        layout::track metal3 $x1 $y $x2 $y $width
    }

    # Draw the trunks, the ports' out to the top edge, and label the ports
    foreach trunk $trunks {
        lassign $trunk net x width port
        if {![dict exists $spans $net]} {error "bias: trunk $net meets no track"}
        set ys [dict get $spans $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $width / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $width / 2.0}]
        if {$port} {set y2 $top}
        area metal4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
        if {$port} {layout::pin $net metal4 $x [expr {$top - 0.15}]}
    }
}

# Give the first x from start where a trunk of this width keeps its spacing to the others
proc bias::free_x {start width} {
    variable trunks
    set x [layout::grid $start]
    foreach trunk [lsort -real -index 1 $trunks] {
        lassign $trunk net tx twidth
        if {abs($x - $tx) < ($width + $twidth) / 2.0 + 0.25} {
            set x [layout::grid [expr {max($x, $tx + ($width + $twidth) / 2.0 + 0.25)}]]
        }
    }
    return $x
}

# Stop if two trunks come closer than the metal4 spacing
proc bias::check_trunks {} {
    variable trunks
    set list [lsort -real -index 1 $trunks]
    for {set index 1} {$index < [llength $list]} {incr index} {
        lassign [lindex $list [expr {$index - 1}]] a xa wa
        lassign [lindex $list $index] b xb wb
        if {$xb - $xa - ($wa + $wb) / 2.0 < 0.21} {
            error "bias: trunks $a and $b stand too close"
        }
    }
}

# Join a track to a trunk with as many vias as their crossing holds
proc bias::crossing {x y size} {
    set count [expr {max(1, int(($size - 0.1) / 0.42))}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            layout::via via3 [expr {$x + ($i - ($count - 1) / 2.0) * 0.42}] \
                [expr {$y + ($j - ($count - 1) / 2.0) * 0.42}]
        }
    }
}

# Give a track's y and width
proc bias::track_y {channel part net} {
    variable tracks
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {return $y}
    }
}

proc bias::track_width {channel part net} {
    variable tracks
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {return $width}
    }
}

# Wire the capacitor's plates to their trunks beside it
# The top plate (drive) takes TopMetal1 from the drive trunk on the left, and the bottom plate
# (VSSA) metal5 from the VSSA trunk on the right, so the two never cross.
proc bias::capacitor {name} {
    variable trunks
    lassign [dict get $bias::placed $name box] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach trunk $trunks {
        lassign $trunk net x
        if {$net eq "drive"} {
            set y [layout::grid [expr {$yc + 2.0}]]
            layout::stack $x $y 4 6
            layout::track metal6 $x $y [expr {$x1 + 2.0}] $y 1.64
        }
        if {$net eq "VSSA"} {
            set y [layout::grid [expr {$yc - 2.0}]]
            layout::stack $x $y 4 5
            layout::track metal5 [expr {$x2 - 1.0}] $y $x $y 0.6
        }
    }
}
