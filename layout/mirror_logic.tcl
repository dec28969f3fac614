# Sense mirror logic

# The cell mirror_logic is 80.755 um wide and 10.03 um high, with its origin at the lower left
# corner. The procedure draws it into the cell being edited. Every port is a metal4 line 0.3 um
# wide that ends at the top edge, y 10.03, with its label at y 9.88. The x of each line's centre:
#
#   Port     Kind     x (um)        Port     Kind     x (um)
#   VSSA     supply    0.35         T4B      output  21.505
#   VDDA     supply    1.15         T5B      output  24.455
#   EN_MEAS  input     1.85         T6B      output  29.805
#   ENB      output    2.405        T7B      output  34.605
#   K0       input     3.05         PD       input   36.45
#   K1       input     4.25         SBK0     output  42.69
#   K2       input     5.45         SBK1     output  46.09
#   G2       input     6.65         SBK2     output  49.49
#   G1       input     7.85         SBT1     output  52.89
#   G0       input     9.05         SBT2     output  56.29
#   T1B      output    9.605        SBT3     output  59.69
#   T2B      output   13.205        ST4      output  61.39
#   T3B      output   17.355        SBT4     output  63.09
#                                   SBT5     output  66.49
#                                   SBT6     output  69.89
#                                   SBT7     output  73.29
#                                   SBPD     output  79.495
#                                   TAP_HI   supply  80.155
#
# Metal1 to metal4 are in use all over the cell, and metal5 and above are free. The VDDA well
# spans x 0.55 to 37.65 and the TAP_HI well x 39.55 to 80.755, both from y 3.15 to 5.9. A well
# of another net must stay 1.8 um from them, and N+ Activ 0.31 um.

namespace eval mirror_logic {
    variable track_pitch 0.41
    variable column_pitch 1.2
    variable shifter_pitch 1.7
    variable gate_offset 0.55

    # The shifters start this far right of the last logic column, so that the VDDA well and the
    # TAP_HI well stand 1.9 um apart (NW.b1 asks 1.8 um).
    variable well_gap 3.8
}

# Draw the sense mirror's logic into the cell being edited
# The NMOS of the inverters, the G decode and the eleven level shifters form the bottom row over
# VSSA. Above it the inverters' and the decode's PMOS share an n-well on VDDA, and the shifters'
# PMOS loads sit in their own n-well on TAP_HI, 1.8 um away. Each column stacks an NMOS under a
# PMOS, so that a shared gate or drain is one metal2 line. Every net runs on its own metal3 track,
# and the tracks may pass over the rows, because the devices use metal1 and metal2 only.
proc mirror_logic {} {
    # Size and nets of every device, column by column
    # Each column holds an NMOS and a PMOS as name, w, l, source, gate and drain. The source is
    # the left strip and the drain the right one. A series device's source faces the drain of
    # the device before it. XMD3D and XMD5A stand turned, with the supply on the right, so that
    # they share that node with their neighbour's drain. The power-down inverter ends the logic,
    # and the power-down shifter ends the shifters, where the tracks are free for SPD and SBPD.
    # Its weak pull-up XMLVPD stands turned under the same rule and shares SPD with XMLPPD, so
    # that XMLRPD below it has the column's only drain line.
    set logic {
        {XMIN0 0.5 0.13 VSSA EN_MEAS ENB}    {XMIP0 1 0.13 VDDA EN_MEAS ENB}
        {XMIN1 0.5 0.13 VSSA K0 KB0}         {XMIP1 1 0.13 VDDA K0 KB0}
        {XMIN2 0.5 0.13 VSSA K1 KB1}         {XMIP2 1 0.13 VDDA K1 KB1}
        {XMIN3 0.5 0.13 VSSA K2 KB2}         {XMIP3 1 0.13 VDDA K2 KB2}
        {XMD1F 0.5 0.13 VSSA G2 T1B}         {XMD1C 1 0.13 VDDA G2 nor1b}
        {XMD1E 0.5 0.13 VSSA G1 T1B}         {XMD1B 1 0.13 nor1b G1 nor1a}
        {XMD1D 0.5 0.13 VSSA G0 T1B}         {XMD1A 1 0.13 nor1a G0 T1B}
        {XMDI1N 0.5 0.13 VSSA T1B T1}        {XMDI1P 1 0.13 VDDA T1B T1}
        {XMD2D 0.5 0.13 VSSA G2 T2B}         {XMD2B 1 0.13 VDDA G2 nor2}
        {XMD2C 0.5 0.13 VSSA G1 T2B}         {XMD2A 1 0.13 nor2 G1 T2B}
        {XMDI2N 0.5 0.13 VSSA T2B T2}        {XMDI2P 1 0.13 VDDA T2B T2}
        {XMD3F 1 0.13 VSSA G0 and3}          {XMD3C 1 0.13 VDDA G0 aoi3}
        {XMD3E 1 0.13 and3 G1 T3B}           {XMD3A 1 0.13 aoi3 G2 T3B}
        {XMD3D 0.5 0.13 T3B G2 VSSA}         {XMD3B 1 0.13 VDDA G1 aoi3}
        {XMDI3N 0.5 0.13 VSSA T3B T3}        {XMDI3P 1 0.13 VDDA T3B T3}
        {XMD4B 0.5 0.13 VSSA G2 T4B}         {XMD4A 1 0.13 VDDA G2 T4B}
        {XMD5F 1 0.13 VSSA G0 or5}           {XMD5C 1 0.13 VDDA G0 oai5}
        {XMD5D 1 0.13 or5 G2 T5B}            {XMD5B 1 0.13 oai5 G1 T5B}
        {XMD5E 1 0.13 VSSA G1 or5}           {XMD5A 1 0.13 T5B G2 VDDA}
        {XMDI5N 0.5 0.13 VSSA T5B T5}        {XMDI5P 1 0.13 VDDA T5B T5}
        {XMD6D 1 0.13 VSSA G1 nand6}         {XMD6B 1 0.13 VDDA G1 T6B}
        {XMD6C 1 0.13 nand6 G2 T6B}          {XMD6A 1 0.13 VDDA G2 T6B}
        {XMDI6N 0.5 0.13 VSSA T6B T6}        {XMDI6P 1 0.13 VDDA T6B T6}
        {XMD7F 1.5 0.13 VSSA G0 nand7b}      {XMD7C 1 0.13 VDDA G0 T7B}
        {XMD7E 1.5 0.13 nand7b G1 nand7a}    {XMD7B 1 0.13 VDDA G1 T7B}
        {XMD7D 1.5 0.13 nand7a G2 T7B}       {XMD7A 1 0.13 VDDA G2 T7B}
        {XMDI7N 0.5 0.13 VSSA T7B T7}        {XMDI7P 1 0.13 VDDA T7B T7}
        {XMIN9 0.5 0.13 VSSA PD PDB}         {XMIP9 1 0.13 VDDA PD PDB}
    }
    set shifters {
        {XMLMK0 1 0.13 VSSA KB0 SK0}         {XMLPK0 0.3 0.5 TAP_HI SBK0 SK0}
        {XMLNK0 1 0.13 VSSA K0 SBK0}         {XMLQK0 0.3 0.5 TAP_HI SK0 SBK0}
        {XMLMK1 1 0.13 VSSA KB1 SK1}         {XMLPK1 0.3 0.5 TAP_HI SBK1 SK1}
        {XMLNK1 1 0.13 VSSA K1 SBK1}         {XMLQK1 0.3 0.5 TAP_HI SK1 SBK1}
        {XMLMK2 1 0.13 VSSA KB2 SK2}         {XMLPK2 0.3 0.5 TAP_HI SBK2 SK2}
        {XMLNK2 1 0.13 VSSA K2 SBK2}         {XMLQK2 0.3 0.5 TAP_HI SK2 SBK2}
        {XMLMT1 1 0.13 VSSA T1B ST1}         {XMLPT1 0.3 0.5 TAP_HI SBT1 ST1}
        {XMLNT1 1 0.13 VSSA T1 SBT1}         {XMLQT1 0.3 0.5 TAP_HI ST1 SBT1}
        {XMLMT2 1 0.13 VSSA T2B ST2}         {XMLPT2 0.3 0.5 TAP_HI SBT2 ST2}
        {XMLNT2 1 0.13 VSSA T2 SBT2}         {XMLQT2 0.3 0.5 TAP_HI ST2 SBT2}
        {XMLMT3 1 0.13 VSSA T3B ST3}         {XMLPT3 0.3 0.5 TAP_HI SBT3 ST3}
        {XMLNT3 1 0.13 VSSA T3 SBT3}         {XMLQT3 0.3 0.5 TAP_HI ST3 SBT3}
        {XMLMT4 1 0.13 VSSA T4B ST4}         {XMLPT4 0.3 0.5 TAP_HI SBT4 ST4}
        {XMLNT4 1 0.13 VSSA G2 SBT4}         {XMLQT4 0.3 0.5 TAP_HI ST4 SBT4}
        {XMLMT5 1 0.13 VSSA T5B ST5}         {XMLPT5 0.3 0.5 TAP_HI SBT5 ST5}
        {XMLNT5 1 0.13 VSSA T5 SBT5}         {XMLQT5 0.3 0.5 TAP_HI ST5 SBT5}
        {XMLMT6 1 0.13 VSSA T6B ST6}         {XMLPT6 0.3 0.5 TAP_HI SBT6 ST6}
        {XMLNT6 1 0.13 VSSA T6 SBT6}         {XMLQT6 0.3 0.5 TAP_HI ST6 SBT6}
        {XMLMT7 1 0.13 VSSA T7B ST7}         {XMLPT7 0.3 0.5 TAP_HI SBT7 ST7}
        {XMLNT7 1 0.13 VSSA T7 SBT7}         {XMLQT7 0.3 0.5 TAP_HI ST7 SBT7}
        {XMLMPD 1 0.13 VSSA PDB SPD}         {XMLPPD 0.3 0.5 TAP_HI SBPD SPD}
        {XMLRPD 0.3 0.13 VSSA SPD SBPD}      {XMLVPD 0.3 2 SPD VDDA TAP_HI}
        {XMLNPD 1 0.13 VSSA PD SBPD}         {XMLQPD 0.3 0.5 TAP_HI SPD SBPD}
    }

    # Rows, rails and supply pins
    set vssa_y 0.25
    set nmos_y 1.15
    set pmos_y 3.65
    set rail_y 5.35
    set vssa_x 0.35
    set vdda_x 1.15
    set logic_x 2.15

    # Name the terminal under each signal port
    set ports {
        EN_MEAS {XMIN0 gate} ENB {XMIN0 drain}
        K0 {XMIN1 gate} K1 {XMIN2 gate} K2 {XMIN3 gate}
        G2 {XMD1F gate} G1 {XMD1E gate} G0 {XMD1D gate}
        T1B {XMD1D drain} T2B {XMD2C drain} T3B {XMD3E drain} T4B {XMD4B drain}
        T5B {XMD5D drain} T6B {XMD6C drain} T7B {XMD7D drain}
        SBK0 {XMLNK0 drain} SBK1 {XMLNK1 drain} SBK2 {XMLNK2 drain}
        SBT1 {XMLNT1 drain} SBT2 {XMLNT2 drain} SBT3 {XMLNT3 drain}
        ST4 {XMLMT4 drain} SBT4 {XMLNT4 drain}
        SBT5 {XMLNT5 drain} SBT6 {XMLNT6 drain} SBT7 {XMLNT7 drain}
        PD {XMIN9 gate} SBPD {XMLNPD drain}
    }

    # Place the logic columns and then the shifter columns
    # A logic column whose two gates differ moves right by the PMOS gate's offset, which keeps
    # that gate's line clear of the drain line of the column before it.
    set devices {}
    set x [expr {$logic_x - $mirror_logic::column_pitch}]
    foreach {nmos pmos} $logic {
        set x [expr {$x + $mirror_logic::column_pitch}]
        if {[lindex $nmos 4] ne [lindex $pmos 4]} {
            set x [expr {$x + $mirror_logic::gate_offset}]
        }
        lappend devices {*}[mirror_logic::column $x $nmos $pmos $nmos_y $pmos_y]
    }
    set logic_end $x
    set shifter_x [expr {$logic_end + $mirror_logic::well_gap}]
    set x $shifter_x
    set previous {}
    foreach {nmos pmos} $shifters {
        if {$previous ne ""} {
            set x [expr {$x + [mirror_logic::pitch $previous [list $nmos $pmos]]}]
        }
        lappend devices {*}[mirror_logic::column $x $nmos $pmos $nmos_y $pmos_y]
        set previous [list $nmos $pmos]
    }
    set shifter_end $x

    # Wire the strips and gates
    set terminals [mirror_logic::strips $devices $vssa_y $rail_y]
    lappend terminals {*}[mirror_logic::gates $devices]

    # Tap the VDDA rail for XMLVPD's gate
    # The rail runs on past the last logic column to a via clear of that column's lines.
    set vdda_tap [expr {$logic_end + 1.0}]
    track metal1 [expr {$logic_end + 0.3}] $rail_y $vdda_tap $rail_y
    via via1 $vdda_tap $rail_y
    lappend terminals [list VDDA $vdda_tap $rail_y rail tap]

    # Run every net on its own track
    set tracks [mirror_logic::tracks $terminals $vssa_y]
    set well_top [expr {$rail_y + 0.55}]
    set well_bottom [expr {$pmos_y - 0.5}]
    set top $well_top
    dict for {net track} $tracks {
        set top [expr {max($top, [lindex $track 0] + 0.35)}]
    }
    set pin_y [expr {$top - 0.15}]

    # Tie the substrate along the bottom to VSSA
    tap psc psd $vssa_x [expr {$shifter_end + 0.6}] $vssa_y

    # Draw the VDDA well and its tie
    mirror_logic::well [expr {$vdda_x - 0.6}] [expr {$logic_end + 0.9}] $well_bottom $well_top
    tap nsc nsd $vdda_x [expr {$logic_end + 0.3}] $rail_y

    # Draw the TAP_HI well and its tie
    # TAP_HI and VDDA are separate supplies, so the two wells stand 1.8 um apart (NW.b1).
    set tap_hi_x [expr {$shifter_end + 1.1}]
    mirror_logic::well [expr {$shifter_x - 1.0}] [expr {$tap_hi_x + 0.6}] $well_bottom $well_top
    tap nsc nsd [expr {$shifter_x - 0.3}] $tap_hi_x $rail_y

    # Bring the supplies to the top edge
    foreach {name x y} [list VSSA $vssa_x $vssa_y VDDA $vdda_x $rail_y TAP_HI $tap_hi_x $rail_y] {
        stack $x $y 1 4
        track metal4 $x $y $x $pin_y
        pin $name metal4 $x $pin_y
        puts [format "mirror_logic: port %-7s metal4 x %6.3f y %6.3f" $name $x $top]
    }

    # Bring the signal ports to the top edge
    foreach {name place} $ports {
        set x [mirror_logic::find $terminals {*}$place]
        set y [lindex [dict get $tracks $name] 0]
        via via3 $x $y
        track metal4 $x $y $x $pin_y
        pin $name metal4 $x $pin_y
        puts [format "mirror_logic: port %-7s metal4 x %6.3f y %6.3f" $name $x $top]
    }
    puts [format "mirror_logic: cell %.3f by %.3f um" [expr {$tap_hi_x + 0.6}] $top]
}

# Place one column, an NMOS under a PMOS
# The NMOS moves sideways so that both drains line up. The PMOS gate shares the NMOS gate's
# line when both carry one net, and otherwise takes its own line 0.55 um to the left.
proc mirror_logic::column {x nmos pmos nmos_y pmos_y} {
    set lp [lindex $pmos 2]
    set ln [lindex $nmos 2]
    set n [place sg13_lv_nmos [expr {$x + ($lp - $ln) / 2.0}] $nmos_y {*}$nmos]
    set gate_x [dict get $n gate_x]
    if {[lindex $pmos 4] ne [lindex $nmos 4]} {
        set gate_x [expr {$gate_x - $mirror_logic::gate_offset}]
    }
    set p [place sg13_lv_pmos $x $pmos_y {*}$pmos]
    dict set p gate_x $gate_x
    return [list $n $p]
}

# Place one device by the bottom of its Activ and record its terminals
# The generator gives an NMOS its gate contact on top and a PMOS its contact below, both
# towards the channel between the rows, and drops no vias, because its 0.2 um metal2 pads
# miss the minimum area. The box of the placed cell is checked against the sizes used here.
proc mirror_logic::place {type x bottom name w l source gate drain} {
    set strip [expr {$l / 2.0 + 0.19}]
    if {$type eq "sg13_lv_nmos"} {
        set height [expr {$w + 0.55}]
        set centre [expr {$bottom + $height / 2.0 - 0.18}]
        set pad [expr {$bottom + $w + 0.22}]
        set side 1
        set contacts {topc 1 botc 0}
    } else {
        set height [expr {$w + 0.68}]
        set centre [expr {$bottom + $w + 0.31 - $height / 2.0}]
        set pad [expr {$bottom - 0.22}]
        set side -1
        set contacts {topc 0 botc 1}
    }
    device $name $type $x $centre w $w l $l {*}$contacts viasrc 0 viadrn 0 viagate 0

    # Check the placed cell's box
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs(($y2 - $y1) - $height) > 0.003} {
        error "$name is [expr {$y2 - $y1}] um high, not $height um"
    }
    return [dict create name $name x $x bottom $bottom w $w l $l strip $strip pad $pad \
        side $side source $source gate $gate drain $drain \
        gate_x [expr {$x - $strip - 0.045}] landing [expr {$pad + 0.25 * $side}]]
}

# Give the distance from one shifter column to the next
# Columns stand shifter_pitch apart. A long load moves its neighbours further off, so that the
# metal2 lines keep their pitch and the Activ of the two columns keeps 0.21 um (Act.b).
proc mirror_logic::pitch {left right} {
    variable shifter_pitch
    lassign [reach {*}$left] - drain - edge
    lassign [reach {*}$right] gate - other_edge
    set pitch [expr {max($shifter_pitch, $drain - $gate + 0.51, $edge - $other_edge + 0.21)}]
    return [expr {ceil($pitch / 0.005 - 1e-6) * 0.005}]
}

# Give a column's reach from its x: its leftmost line, its drain line and its Activ edges
# The offsets follow column and place.
proc mirror_logic::reach {nmos pmos} {
    variable gate_offset
    set ln [lindex $nmos 2]
    set lp [lindex $pmos 2]
    set centre [expr {($lp - $ln) / 2.0}]
    set gate [expr {$centre - $ln / 2.0 - 0.235}]
    if {[lindex $pmos 4] ne [lindex $nmos 4]} {set gate [expr {$gate - $gate_offset}]}
    set drain [expr {$lp / 2.0 + 0.19}]
    set left [expr {min(-$lp / 2.0, $centre - $ln / 2.0) - 0.34}]
    set right [expr {max($lp / 2.0, $centre + $ln / 2.0) + 0.34}]
    return [list $gate $drain $left $right]
}

# Draw one n-well from its edges
proc mirror_logic::well {left right bottom top} {
    rect nwell [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}] \
        [expr {$right - $left}] [expr {$top - $bottom}]
}

# Wire every source and drain strip, and list the drains that need a track
# A strip on a supply runs on metal1 to its rail. Where a device's source faces the drain of the
# device before it on its side with the same net, the two strips join on metal1 and form one
# node. A node takes a via on its drain, and so a track, when a gate uses its net or the net has
# other nodes. A series node that nothing else touches needs no track.
proc mirror_logic::strips {devices vssa_y rail_y} {
    set supplies {VSSA VDDA TAP_HI}

    # Join each series source to the drain beside it
    set joined {}
    foreach side {1 -1} {
        set previous ""
        foreach device $devices {
            if {[dict get $device side] != $side} continue
            set source [dict get $device source]
            if {$previous ne "" && $source ni $supplies && [dict get $previous drain] eq $source} {
                dict with device {
                    set middle [expr {$bottom + $w / 2.0}]
                    set left [expr {$x - $strip}]
                }
                set neighbour [expr {[dict get $previous x] + [dict get $previous strip]}]
                rect metal1 [expr {($left + $neighbour) / 2.0}] $middle [expr {$left - $neighbour}] 0.26
                lappend joined [dict get $device name]
            }
            set previous $device
        }
    }

    # Count the nodes of each net, and find the nets that a gate uses
    set nodes {}
    set gated {}
    foreach device $devices {
        dict with device {
            lappend gated $gate
            if {$drain ni $supplies} {dict incr nodes $drain}
            if {$source ni $supplies && $name ni $joined} {dict incr nodes $source}
        }
    }

    set terminals {}
    foreach device $devices {
        dict with device {
            set middle [expr {$bottom + $w / 2.0}]
            set left [expr {$x - $strip}]
            set right [expr {$x + $strip}]
            set rail [expr {$side > 0 ? $vssa_y : $rail_y}]

            # Run a supply strip to its rail
            foreach net [list $source $drain] sx [list $left $right] {
                if {$net in $supplies} {
                    rect metal1 $sx [expr {($middle + $rail) / 2.0}] 0.26 [expr {abs($rail - $middle)}]
                }
            }

            # Refuse a source that stands alone, because its via would meet the gate's line
            if {$source ni $supplies && $name ni $joined} {
                error "$name has no drain beside its source $source"
            }

            # Drop a via on the drain, on a pad where the strip is short
            if {$drain ni $supplies && ($drain in $gated || [dict get $nodes $drain] > 1)} {
                set y $middle
                if {$w < 0.46} {
                    set y [expr {$side > 0 ? $bottom + $w - 0.245 : $bottom + 0.245}]
                    rect metal1 $right $y 0.26 0.4
                }
                via via1 $right $y
                lappend terminals [list $drain $right $y $name drain]
            }
        }
    }
    return $terminals
}

# Land every gate on metal2 beside its contact, and list the gates
# The landing sits 0.25 um past the contact, clear of the strips, and its via sits over the
# source side, so that the gate's line keeps clear of the drain's.
proc mirror_logic::gates {devices} {
    set terminals {}
    foreach device $devices {
        dict with device {
            set half [expr {max(0.13, $l / 2.0 - 0.02)}]
            set left [expr {min($gate_x - 0.15, $x - $half)}]
            set right [expr {max($gate_x + 0.15, $x + $half)}]
            rect metal1 [expr {($left + $right) / 2.0}] $landing [expr {$right - $left}] 0.26
            rect metal1 $x [expr {($pad + $landing) / 2.0}] [expr {2.0 * $half}] \
                [expr {abs($landing - $pad)}]
            via via1 $gate_x $landing
            lappend terminals [list $gate $gate_x $landing $name gate]
        }
    }
    return $terminals
}

# Give every net a metal3 track and run each terminal's metal2 line to it
# Nets are packed onto tracks from the left, and a track may hold several nets that do not
# overlap. The tracks are 0.2 um wide and run 0.15 um past their last via. Two lines of
# different nets closer than one line pitch stop the drawing.
proc mirror_logic::tracks {terminals first} {
    variable track_pitch

    # Find each net's span
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }

    # Pack the spans onto tracks
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set tracks {}
    foreach entry $order {
        lassign $entry net low high
        set high [expr {max($high, $low + 0.45)}]
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.51 > $low} {incr index}
        if {$index == [llength $ends]} {lappend ends $high} else {lset ends $index $high}
        set y [expr {$first + $index * $track_pitch}]
        dict set tracks $net [list $y $low $high]
        track metal3 [expr {$low - 0.05}] $y [expr {$high + 0.05}] $y 0.2
    }
    puts "mirror_logic: [dict size $tracks] nets on [llength $ends] tracks"

    # Run the terminals' lines
    # A line shorter than 0.25 um runs on past its track, which keeps the metal2 minimum area.
    set lines {}
    foreach terminal $terminals {
        lassign $terminal net x y
        set track_y [lindex [dict get $tracks $net] 0]
        set end $track_y
        if {abs($end - $y) < 0.25} {set end [expr {$y + ($end < $y ? -0.25 : 0.25)}]}
        track metal2 $x $y $x $end
        via via2 $x $track_y
        lappend lines [list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    }

    # Check that lines of different nets keep apart
    foreach one $lines {
        lassign $one net x low high
        foreach other $lines {
            lassign $other other_net other_x other_low other_high
            if {$other_net eq $net || abs($other_x - $x) >= 0.51} continue
            if {$high + 0.51 > $other_low && $other_high + 0.51 > $low} {
                error "lines of $net and $other_net meet at x $x"
            }
        }
    }
    return $tracks
}

# Give the x of a device's gate or drain line
proc mirror_logic::find {terminals device kind} {
    foreach terminal $terminals {
        if {[lindex $terminal 3] eq $device && [lindex $terminal 4] eq $kind} {
            return [lindex $terminal 1]
        }
    }
    error "no $kind line for $device"
}
