# Sense mirror core

# Cell mirror_core, with its origin at the top left corner, so that it lies below y = 0. Every
# port is a metal4 trunk that ends at an edge with its label 0.15 um inside. TAP_HI, TAP_LO, VS
# and VPARK end at the top edge, TAP_HI also at the bottom, and the other ports at the bottom
# edge. The trunks shared with mirror_logic stand at the x of its ports, which sense_mirror
# passes in, so that the two cells join by straight lines.

namespace eval mirror_core {
    namespace path ::channels

    variable track_width 0.3
    variable wide_width 1.0
    variable track_space 0.3
    variable trunk_space 0.45
    variable device_space 0.5

    # Resistors in one row stand further apart, because EXTBlock reaches 0.61 um past each
    # body's end and two blocks must keep 0.31 um between them (EXTB.b).
    variable resistor_space 0.8

    # Nets that get wide tracks and trunks
    variable wide_nets {TAP_HI TAP_LO VSSA}

    # Ports and their edges
    variable ports {
        VDDA VSSA TAP_HI TAP_LO IREF EN_MEAS VS VPARK ENB SBK0 SBK1 SBK2
        SBT1 SBT2 SBT3 ST4 SBT4 SBT5 SBT6 SBT7 T1B T2B T3B T4B T5B T6B T7B PD SBPD
    }
    variable top_ports {TAP_HI TAP_LO VS VPARK}
    variable bottom_ports {
        VDDA VSSA TAP_HI IREF EN_MEAS ENB SBK0 SBK1 SBK2
        SBT1 SBT2 SBT3 ST4 SBT4 SBT5 SBT6 SBT7 T1B T2B T3B T4B T5B T6B T7B PD SBPD
    }

    # Widths of the trim fingers in um, as the schematic gives them
    # The rows below take these widths wherever a finger's width reads "-".
    variable trim_widths {
        XMP3k0a 0.86 XMP3k0b 0.86 XMP3k0c 0.86 XMP3k1a 1.17 XMP3k1b 1.17 XMP3k2 1.18
        XMP3h0 0.3 XMP3h1 0.3 XMP3h2 0.3
        XMP3g1 0.5 XMP3g2 0.46 XMP3g3 0.41 XMP3g4 0.63 XMP3g5 0.34 XMP3g6 0.3 XMP3g7 0.3
        XMPXg1 1.04 XMPXg2 0.88 XMPXg3 0.8 XMPXg4 0.7 XMPXg5 0.63 XMPXg6 0.54 XMPXg7 0.48
    }

    # Size of the reference path's lag capacitor XCY2, as the schematic gives it
    variable lag_capacitor {w 36.5 l 36.5}

    # Trunk x of the nets shared with mirror_logic, as its header lists them less the 6.2 um by
    # which sense_mirror moves the logic left, for drawing the cell alone
    variable logic_x {
        VSSA -5.85 VDDA -5.05 EN_MEAS -4.35 ENB -3.795
        T1B 3.405 T2B 7.005 T3B 11.155 T4B 15.305 T5B 18.255 T6B 23.605 T7B 28.405 PD 30.25
        SBK0 36.49 SBK1 39.89 SBK2 43.29 SBT1 46.69 SBT2 50.09 SBT3 53.49 ST4 55.19 SBT4 56.89
        SBT5 60.29 SBT6 63.69 SBT7 67.09 SBPD 73.295 TAP_HI 73.955
    }

    # Devices, tracks, the x that meets each track and the trunks, filled in while drawing
    variable placed {}
    variable tracks {}
    variable hits {}
    variable trunks {}
    variable bottom 0
}

# Draw the sense mirror's analog core into the cell being edited
# Devices stand in rows, each row centred on one line. Between two rows lies a channel of
# horizontal metal3 tracks, one for each net. The source and drain strips of the row above drop
# to the upper tracks on metal2, and the gates of the row below rise to the lower tracks. Every
# net that meets more than one track, and every port, has a vertical metal4 trunk, which its
# tracks run to. The trunks of the nets in fixed, a dict of net and x, stand at those x.
proc mirror_core {{fixed ""}} {
    if {$fixed eq ""} {set fixed $mirror_core::logic_x}

    # Rows of devices, top to bottom, with sizes from the schematic
    # Each device is name, kind, w, l, fingers, strip nets from left to right and gate nets. A
    # gate list with one net serves every finger, which the generator then joins on metal1. The
    # resistors lie on their side, heads left and right, and a tap's length stands in its l.
    # The unit row reads MP1 MP2 MP3 MPX MP2 MP1 MPX' MP3 MP3' MP1 MP2 MPX MP3 MP2 MP1 between
    # two dummies, so that MP1, MP2, MP3 and MPX share their centre at XMP3b. The primes mark
    # the fractional units. Each trim finger stands beside its switch in the two rows below,
    # MP3's K and G fingers in the first and MPX's G fingers in the second. The second row also
    # ends with the low-gain parts of MP3's K fingers, which would widen the first past the logic.
    # SINK1 to SINK3 hold the fingers of XMN1 (n1), XMN2 (n2), XMNX (nxs), XMNR (nref), XMNB2
    # (VCP) and XMNB1 (npd), two to each drain, and XMPDE holds XMPD and XMPE. The power-down
    # switches stand where their nets' tracks already run: XMOFFG beside XMPB, over the G and
    # TAP_LO tracks of the channel below, and XMOFFN beside XMNCB's VCN strip.
    set rows {
        units {
            {TAPA ntap - 10 - TAP_HI -}
            {DUML pmos 10 1 1 {TAP_HI TAP_HI} TAP_HI}
            {XMP1a pmos 10 1 1 {x1 TAP_LO} G}
            {XMP2a pmos 10 1 1 {x2 TAP_LO} G}
            {XMP3a pmos 10 1 1 {x3 TAP_HI} G}
            {XMPXa pmos 10 1 1 {xs TAP_LO} G}
            {XMP2b pmos 10 1 1 {x2 TAP_LO} G}
            {XMP1b pmos 10 1 1 {x1 TAP_LO} G}
            {XMPXc pmos 9.7 1 1 {xs TAP_LO} G}
            {XMP3b pmos 10 1 1 {x3 TAP_HI} G}
            {XMP3d pmos 3.4 1 1 {x3 TAP_HI} G}
            {XMP1c pmos 10 1 1 {x1 TAP_LO} G}
            {XMP2c pmos 10 1 1 {x2 TAP_LO} G}
            {XMPXb pmos 10 1 1 {xs TAP_LO} G}
            {XMP3c pmos 10 1 1 {x3 TAP_HI} G}
            {XMP2d pmos 10 1 1 {x2 TAP_LO} G}
            {XMP1d pmos 10 1 1 {x1 TAP_LO} G}
            {DUMR pmos 10 1 1 {TAP_HI TAP_HI} TAP_HI}
        }
        fingers {
            {TAPB ntap - 1.5 - TAP_HI -}
            {XMP3k0a pmos - 1 1 {TAP_HI xk0a} G}
            {XMP3k0b pmos - 1 1 {xk0a xk0b} G}
            {XMP3k0c pmos - 1 1 {xk0b xk0} G}
            {XMSK0 pmos 1 0.13 1 {xk0 x3} SBK0}
            {XMP3k1a pmos - 1 1 {TAP_HI xk1a} G}
            {XMP3k1b pmos - 1 1 {xk1a xk1} G}
            {XMSK1 pmos 1 0.13 1 {xk1 x3} SBK1}
            {XMP3k2 pmos - 1 1 {TAP_HI xk2} G}
            {XMSK2 pmos 1 0.13 1 {xk2 x3} SBK2}
            {XMP3g1 pmos - 1 1 {TAP_HI xg1} G}
            {XMSG31 pmos 1 0.13 1 {xg1 x3} SBT1}
            {XMP3g2 pmos - 1 1 {TAP_HI xg2} G}
            {XMSG32 pmos 1 0.13 1 {xg2 x3} SBT2}
            {XMP3g3 pmos - 1 1 {TAP_HI xg3} G}
            {XMSG33 pmos 1 0.13 1 {xg3 x3} SBT3}
            {XMP3g4 pmos - 1 1 {TAP_HI xg4} G}
            {XMSG34 pmos 1 0.13 1 {xg4 x3} SBT4}
            {XMP3g5 pmos - 1 1 {TAP_HI xg5} G}
            {XMSG35 pmos 1 0.13 1 {xg5 x3} SBT5}
            {XMP3g6 pmos - 1 1 {TAP_HI xg6} G}
            {XMSG36 pmos 1 0.13 1 {xg6 x3} SBT6}
            {XMP3g7 pmos - 1 1 {TAP_HI xg7} G}
            {XMSG37 pmos 1 0.13 1 {xg7 x3} SBT7}
        }
        replica_fingers {
            {TAPX ntap - 1 - TAP_HI -}
            {XMPXg1 pmos - 1 1 {TAP_LO xx1} G}
            {XMSX1 pmos 1 0.13 1 {xx1 xs} SBT1}
            {XMPXg2 pmos - 1 1 {TAP_LO xx2} G}
            {XMSX2 pmos 1 0.13 1 {xx2 xs} SBT2}
            {XMPXg3 pmos - 1 1 {TAP_LO xx3} G}
            {XMSX3 pmos 1 0.13 1 {xx3 xs} SBT3}
            {XMPXg4 pmos - 1 1 {TAP_LO xx4} G}
            {XMSX4 pmos 1 0.13 1 {xx4 xs} SBT4}
            {XMPXg5 pmos - 1 1 {TAP_LO xx5} G}
            {XMSX5 pmos 1 0.13 1 {xx5 xs} SBT5}
            {XMPXg6 pmos - 1 1 {TAP_LO xx6} G}
            {XMSX6 pmos 1 0.13 1 {xx6 xs} SBT6}
            {XMPXg7 pmos - 1 1 {TAP_LO xx7} G}
            {XMSX7 pmos 1 0.13 1 {xx7 xs} SBT7}
            {XMP3h0 pmos - 4.8 1 {TAP_HI xh0} G}
            {XMSH0 pmos 1 0.13 1 {xh0 xk0} ST4}
            {XMP3h1 pmos - 2.3 1 {TAP_HI xh1} G}
            {XMSH1 pmos 1 0.13 1 {xh1 xk1} ST4}
            {XMP3h2 pmos - 1 1 {TAP_HI xh2} G}
            {XMSH2 pmos 1 0.13 1 {xh2 xk2} ST4}
        }
        cascodes {
            {TAPC ntap - 20 - TAP_HI -}
            {XMPC1 pmos 20 0.5 1 {x1 G} VCP}
            {XMPC2 pmos 20 0.5 1 {x2 y2} VCP}
            {XMPC3 pmos 20 0.5 1 {x3 y3} VCP}
            {XMPCX pmos 20 0.5 1 {xs nx} VCP}
            {XMPB pmos 2 3 1 {TAP_LO VCP} VCP}
            {XMOFFG pmos 1 0.13 1 {TAP_LO G} SBPD}
            {XMS2 pmos 5 0.13 2 {F y2 F} EN_MEAS}
            {XMS4 pmos 5 0.13 2 {VPARK y2 VPARK} ENB}
            {XMS1 pmos 5 0.13 2 {F y3 F} ENB}
            {XMS3 pmos 5 0.13 2 {VPARK y3 VPARK} EN_MEAS}
            {WELLS space 3.5 - - - -}
            {TAPF ntap - 8 - F -}
            {XMCG pmos 8 1 1 {VS F} VCG}
            {WELLV space 3.5 - - - -}
            {TAPV ntap - 2 - VDDA -}
            {XMPDE pmos 2 2 2 {npd VDDA VCN} npd}
        }
        nmos_cascodes {
            {TAPE ptap - 2.5 - VSSA -}
            {XMNC1 nmos 2.5 1 12 {G n1 G n1 G n1 G n1 G n1 G n1 G} VCN}
            {XMNXC nmos 2.5 1 10 {nx nxs nx nxs nx nxs nx nxs nx nxs nx} VCN}
            {XMNC2 nmos 2.5 1 10 {F n2 F n2 F n2 F n2 F n2 F} VCN}
            {XMNRC nmos 2.5 1 4 {IREF nref IREF nref IREF} VCN}
            {XMOFFN nmos 0.5 0.13 1 {VSSA VCN} PD}
            {XMNCB nmos 2 8 1 {VCN VCG} VCN}
        }
        sinks_top {
            {TAPF1 ptap - 2.5 - VSSA -}
            {SINK1 nmos 2.5 4 14
                {VSSA n1 VSSA n2 VSSA nxs VSSA n1 VSSA nxs VSSA n2 VSSA n1 VSSA}
                {IREF IREF nx nx nx nx IREF IREF nx nx nx nx IREF IREF}}
        }
        sinks_middle {
            {TAPF2 ptap - 2.5 - VSSA -}
            {SINK2 nmos 2.5 4 14
                {VSSA nxs VSSA n2 VSSA nref VSSA VCP VSSA nref VSSA n2 VSSA nxs VSSA}
                {nx nx nx nx IREF IREF IREF IREF IREF IREF nx nx nx nx}}
        }
        sinks_bottom {
            {TAPF3 ptap - 2.5 - VSSA -}
            {SINK3 nmos 2.5 4 11
                {VSSA n1 VSSA n2 VSSA n1 VSSA nxs VSSA n1 VSSA npd}
                {IREF IREF nx nx IREF IREF nx nx IREF IREF IREF}}
        }
        switches {
            {TAPG ptap - 2 - VSSA -}
            {XMRL1 nmos 2 0.13 2 {VSSA rl1 VSSA} T1B}
            {XMRL2 nmos 2 0.13 2 {VSSA rl2 VSSA} T2B}
            {XMRL3 nmos 2 0.13 2 {VSSA rl3 VSSA} T3B}
            {XMRL4 nmos 2 0.13 2 {VSSA rl4 VSSA} T4B}
            {XMRL5 nmos 2 0.13 2 {VSSA rl5 VSSA} T5B}
            {XMRL6 nmos 2 0.13 2 {VSSA rl6 VSSA} T6B}
            {XMRL7 nmos 2 0.13 2 {VSSA rl7 VSSA} T7B}
        }
        load0 {{XRL0 rppd 0.5 52.4 - {rl1 VS} -}}
        load1 {
            {XRL1 rppd 0.5 6.09 - {rl1 rl2} -}
            {XRL2 rppd 0.5 6.9 - {rl2 rl3} -}
            {XRL3 rppd 0.5 7.77 - {rl3 rl4} -}
            {XRL4 rppd 0.5 8.77 - {rl4 rl5} -}
        }
        load2 {
            {XRL5 rppd 0.5 9.99 - {rl5 rl6} -}
            {XRL6 rppd 0.5 11.18 - {rl6 rl7} -}
            {XRL7 rppd 0.5 12.72 - {rl7 VSSA} -}
        }
        gate_bias {{XRCG rppd 0.5 44.73 - {VCG VSSA} -}}
        dump {{XRDUMP rppd 1 25 - {VPARK VSSA} -}}
    }
    set rows [mirror_core::trim $rows]

    # Wells and their devices
    set wells {
        {units fingers replica_fingers}
        {TAPC XMPC1 XMPC2 XMPC3 XMPCX XMPB XMOFFG XMS2 XMS4 XMS1 XMS3}
        {TAPF XMCG}
        {TAPV XMPDE}
    }

    # Place every row and its channel, top to bottom
    set mirror_core::placed {}
    set mirror_core::tracks {}
    set mirror_core::hits {}
    set row_names [dict keys $rows]
    set y 0.0
    set above {}
    foreach name $row_names {
        set devices [dict get $rows $name]
        set y [mirror_core::channel $above [mirror_core::row_nets $devices gates] $y]
        set top [expr {$y - 0.3}]
        set y [mirror_core::place_row $devices $top]
        set y [mirror_core::tap_strip $devices $y]
        puts [format "mirror_core: row %-13s %2d devices, y %8.3f to %8.3f" \
            $name [llength $devices] $top $y]
        set above [mirror_core::row_nets $devices strips]
    }
    set y [mirror_core::channel $above {} $y]
    set mirror_core::bottom [layout::grid [expr {$y - 0.5}]]

    # Paint the n-wells
    foreach group $wells {
        set members {}
        foreach item $group {
            if {[dict exists $rows $item]} {
                foreach device [dict get $rows $item] {lappend members [lindex $device 0]}
            } else {
                lappend members $item
            }
        }
        channels::well $mirror_core::placed $members
    }

    # Wire each row to the channels above and below it, then the channels to the trunks
    set index 0
    foreach name $row_names {
        foreach device [dict get $rows $name] {
            if {[lindex $device 1] ne "space"} {
                mirror_core::connect [lindex $device 0] $index [expr {$index + 1}]
            }
        }
        incr index
    }
    mirror_core::trunks $fixed [dict get $mirror_core::placed XMP3b strips]
    mirror_core::lag_capacitor
    puts [format "mirror_core: %d tracks and %d trunks, bottom edge at y %.3f" \
        [dict size $mirror_core::hits] [llength $mirror_core::trunks] $mirror_core::bottom]
}

# Give the trim fingers their widths from trim_widths
proc mirror_core::trim {rows} {
    variable trim_widths
    dict for {name devices} $rows {
        set list {}
        foreach device $devices {
            lassign $device device_name kind w
            if {$kind ni {pmos nmos}} {
                lappend list $device
                continue
            }
            if {[dict exists $trim_widths $device_name] != ($w eq "-")} {
                error "mirror_core: $device_name and trim_widths disagree on its width"
            }
            if {$w eq "-"} {lset device 2 [dict get $trim_widths $device_name]}
            lappend list $device
        }
        dict set rows $name $list
    }
    return $rows
}

# List the nets of a row's strips or gates, in order of first use
proc mirror_core::row_nets {devices which} {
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
proc mirror_core::channel {upper lower y} {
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

# Place one row with its top at y, and return its bottom
proc mirror_core::place_row {devices y} {
    variable device_space
    variable resistor_space
    variable placed
    set half 0.0
    foreach device $devices {
        lassign $device name kind w l
        set half [expr {max($half, [half_height $kind $w $l])}]
    }
    set yc [layout::grid [expr {$y - $half}]]
    set x 0.0
    foreach device $devices {
        lassign $device name kind w l nf strips gates
        set geometry [dict create kind $kind strips {} gates {} strip_y $yc gate_y $yc]
        switch $kind {
            space {
                set x [expr {$x + $w}]
                continue
            }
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
            pmos - nmos {
                set type sg13_lv_$kind
                set joined [expr {$nf > 1 && [llength $gates] == 1}]
                lassign [generate $name $type $x $yc w $w l $l nf $nf viagate 0 \
                    conn_gates $joined] xc box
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
# Resistors are turned on their side. Returns the device's centre x and its box.
proc mirror_core::generate {name type x yc args} {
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

# Run a row's tap along its bottom edge, and return the strip's bottom
# A tap at the row's end alone leaves the middle of a long row more than 20 um from a tie (LU.a
# and LU.b). The strip meets the end tap's drop, and a via joins the two. It stops where a space
# in the row begins another well.
proc mirror_core::tap_strip {devices y} {
    variable placed
    lassign [lindex $devices 0] name kind
    if {$kind ni {ntap ptap}} {return $y}

    # End the strip at the first space, where another well begins
    set right 0.0
    foreach device $devices {
        if {[lindex $device 1] eq "space"} {break}
        set right [expr {max($right, [lindex [dict get $placed [lindex $device 0] box] 2])}]
    }
    return [channels::tap_strip $name $kind $right $y]
}

# Find a net's track in one part of a channel, and note the x that meets it
proc mirror_core::meet {channel part net x} {
    variable tracks
    variable hits
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {
            dict lappend hits [list $channel $part $net] $x
            return $y
        }
    }
    error "mirror_core: no $part track for $net in channel $channel"
}

# Wire one device's strips down to the channel below and its gates up to the channel above
# A gate gets a metal1 pad grown up from its contact, a via to metal2 and a riser. The contact
# at the other end of a lone finger is grown too, to the metal1 minimum area.
proc mirror_core::connect {name above below} {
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
# A net gets a trunk if it meets more than one track or is a port. The fixed trunks are 0.3 um
# lines to the bottom edge. TAP_LO and TAP_HI come in wide from the top edge next to the middle
# unit, so that the taps' wiring stays short. Every other trunk stands at the first free x from
# the middle of its net's connections, and VSSA gets a wide one there besides its fixed line.
# The trunks run over the rows, which use no metal4. Each port is labelled once.
proc mirror_core::trunks {fixed middle} {
    variable hits
    variable ports
    variable top_ports
    variable bottom_ports
    variable wide_nets
    variable wide_width
    variable track_width
    variable trunk_space
    variable bottom
    variable trunks

    # Count each net's tracks
    set count {}
    foreach key [dict keys $hits] {
        dict incr count [lindex $key 2]
    }

    # Set the fixed trunks, then the two taps' trunks beside the middle unit
    set trunks {}
    dict for {net x} $fixed {
        set label [expr {$net ni $top_ports && $net ni $wide_nets}]
        lappend trunks [list $net $x $track_width bottom $label]
    }
    set x [expr {([lindex $middle 0 0] + [lindex $middle 1 0]) / 2.0}]
    foreach net {TAP_LO TAP_HI} {
        set x [free_x $x $wide_width]
        lappend trunks [list $net $x $wide_width top 1]
        set x [expr {$x + $wide_width + $trunk_space}]
    }

    # Set every other trunk at the first free x from the middle of the net's connections
    set reach {}
    dict for {key xs} $hits {
        foreach x $xs {dict lappend reach [lindex $key 2] $x}
    }
    set order $ports
    foreach net [dict keys $count] {
        if {[dict get $count $net] > 1 && $net ni $order} {lappend order $net}
    }
    foreach net $order {
        if {[lsearch -index 0 $trunks $net] >= 0 && $net ne "VSSA"} {continue}
        set width [expr {$net in $wide_nets ? $wide_width : $track_width}]
        set xs [dict get $reach $net]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set x [free_x $centre $width]
        set edge ""
        if {$net in $bottom_ports} {set edge bottom}
        if {$net in $top_ports} {set edge top}
        lappend trunks [list $net $x $width $edge [expr {$edge ne ""}]]
    }
    check_trunks

    # Draw every track that something meets, out to its trunks
    set spans {}
    dict for {key xs} $hits {
        lassign $key channel part net
        set y [track_y $channel $part $net]
        set width [track_width $channel $part $net]
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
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

    # Draw the trunks out to their edges and label the ports
    foreach trunk $trunks {
        lassign $trunk net x width edge label
        if {![dict exists $spans $net]} {error "mirror_core: trunk $net meets no track"}
        set ys [dict get $spans $net]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $width / 2.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $width / 2.0}]
        if {$edge eq "bottom"} {set y1 $bottom}
        if {$edge eq "top"} {set y2 0.0}
        area metal4 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
        if {$label && $edge eq "bottom"} {layout::pin $net metal4 $x [expr {$bottom + 0.15}]}
        if {$label && $edge eq "top"} {layout::pin $net metal4 $x -0.15}
    }
}

# Give a track's y and width
proc mirror_core::track_y {channel part net} {
    variable tracks
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {return $y}
    }
}

proc mirror_core::track_width {channel part net} {
    variable tracks
    foreach track [lindex $tracks $channel] {
        lassign $track side name y width
        if {$side eq $part && $name eq $net} {return $width}
    }
}

# Place the lag capacitor XCY2 below y2's track and join its plates
# The capacitor lies over the NMOS cascodes and the upper sinks, which use no metal above
# metal4, so the core keeps its size. Its bottom plate on VSSA screens y2's top plate from the
# wires below, and y2 reaches its plate by one via stack on its own track beside the plate's
# upper edge, away from the VS, F and nx trunks on the right.
proc mirror_core::lag_capacitor {} {
    variable hits
    variable lag_capacitor

    # Find y2's track below the cascode row and a free x along it
    set key [lsearch -inline -index 2 [dict keys $hits] y2]
    set xs [dict get $hits $key]
    set y [track_y {*}$key]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set x [free_x $centre 0.4]
    if {$x > [tcl::mathfunc::max {*}$xs]} {error "mirror_core: no free x on y2's track"}

    # Place the capacitor centred on the track with its Metal5 edge 0.8 um below it
    # The stack's Metal5 pad then keeps about 0.5 um from the bottom plate, as in the hold.
    layout::device XCY2 cap_cmim $centre 0 {*}$lag_capacitor wmax 40 lmax 40
    select cell XCY2
    lassign [box values] left lower right upper
    set top [layout::grid [expr {$y - 0.8}]]
    set bottom [expr {$top - ($upper - $lower)}]
    move to $left $bottom
    select clear

    # Join the top plate to y2's track
    layout::stack $x $y 3 6
    layout::track metal6 $x $y $x [expr {$top - 1.6}] 1.64

    # Join the bottom plate to the first VSSA track under it
    foreach key [lsort -index 0 -integer [dict keys $hits]] {
        lassign $key channel part net
        if {$net ne "VSSA"} {continue}
        set y [track_y {*}$key]
        if {$y > $top - 1.0 || $y < $bottom + 1.0} {continue}
        set xs [dict get $hits $key]
        if {$x < [tcl::mathfunc::min {*}$xs] || $x > [tcl::mathfunc::max {*}$xs]} {continue}
        layout::stack $x $y 3 5
        puts [format "mirror_core: XCY2 from y %.3f to %.3f, y2 at %.3f and VSSA at %.3f, x %.3f" \
            $bottom $top [expr {$top + 0.8}] $y $x]
        return
    }
    error "mirror_core: no VSSA track under XCY2"
}
