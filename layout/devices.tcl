# Layout helpers

# Every coordinate is in um on the 5 nm grid.
namespace eval layout {
    namespace export device strip gate rect track tap via vias stack pin
    variable via_size 0.2
    variable track_width 0.3
}

# Round to the 5 nm grid
proc layout::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint a rectangle from its centre and size
proc layout::rect {layer x y width height} {
    set x1 [grid [expr {$x - $width / 2.0}]]
    set y1 [grid [expr {$y - $height / 2.0}]]
    set x2 [grid [expr {$x + $width / 2.0}]]
    set y2 [grid [expr {$y + $height / 2.0}]]
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Place a generated device centred at (x, y)
# The kit's generator puts the lower left corner at the box, so the device moves once it exists.
proc layout::device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]] [grid [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Give the x of a finger's source or drain strip
# Strip 0 is the leftmost of nf + 1 strips. The generator puts each contact 0.19 um from its
# gate, so the finger pitch is l + 0.38 um.
proc layout::strip {x l nf index} {
    return [grid [expr {$x + ($index - $nf / 2.0) * ($l + 0.38)}]]
}

# Give the x of a finger's gate
proc layout::gate {x l nf index} {
    return [grid [expr {[strip $x $l $nf $index] + ($l + 0.38) / 2.0}]]
}

# Draw a straight wire between two points
# The ends run on by half the width, so a via at an end keeps its enclosure.
proc layout::track {layer x1 y1 x2 y2 {width ""}} {
    variable track_width
    if {$width eq ""} {set width $track_width}
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid [expr {$x1 - $half}]] [grid [expr {$y1 - $half}]] \
        [grid [expr {$x2 + $half}]] [grid [expr {$y2 + $half}]]
    paint $layer
}

# Draw a substrate or well tap along a row
# The diffusion runs on past the contact strip, which keeps the contacts' enclosure at its ends.
proc layout::tap {contact diffusion x1 x2 y} {
    track $diffusion [expr {$x1 - 0.1}] $y [expr {$x2 + 0.1}] $y 0.44
    track $contact $x1 $y $x2 $y
}

# Drop one via or contact at a point
proc layout::via {type x y} {
    variable via_size
    rect $type $x $y $via_size $via_size
}

# Drop vias at every x of a list
proc layout::vias {type xs y} {
    foreach x $xs {via $type $x $y}
}

# Stack vias from one metal up to another
# Each metal gets a 0.4 um square pad, which meets its minimum area. TopVia1 is larger and
# needs a TopMetal1 pad of the metal's minimum width.
proc layout::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level $x $y 0.4 0.4
        if {$level == 5} {
            rect via5 $x $y 0.62 0.62
            rect metal6 $x $y 1.64 1.64
        } else {
            via via$level $x $y
        }
    }
}

# Label a port on metal
proc layout::pin {name layer x y} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] \
        [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# Row scheme shared by the hold and the mux
# Single-finger devices stand in one row with their gate contacts at the bottom. Below the row,
# each signal net has a horizontal metal3 track, and every terminal drops to its net's track:
# a source or drain on metal2, a gate on metal1. A track list must put every net that a device
# reaches by a source or drain above every net that it reaches by its gate, so that a gate's via
# lies below its own strips' drops. Supply terminals rise on metal1 to the tap row above.
namespace eval rows {}

# Give the centre of a device's terminal label
proc rows::terminal {device pin} {
    findlabel $device/$pin
    lassign [box values] x1 y1 x2 y2
    return [list [layout::grid [expr {($x1 + $x2) / 2.0}]] [layout::grid [expr {($y1 + $y2) / 2.0}]]]
}

# Place a device centred on x with the bottom of its outline at y
proc rows::place {name type x y args} {
    layout::device $name $type $x $y {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to $x1 $y
    select clear
}

# Place a row of single-finger devices and wire it
# Each entry reads name, type, width, length, x and the nets of the left strip, gate and right
# strip. A strip that rises to a tap gets no via, because a lone metal2 strip is below the
# metal2 minimum area. Returns each signal net's list of x, from which the caller draws the tracks.
proc rows::build {devices y tracks taps} {
    set reach [dict create]
    foreach {name type width length x nets} $devices {
        lassign $nets left gate right
        set vias [list viadrn [expr {[dict exists $taps $left] ? 0 : 100}] \
            viasrc [expr {[dict exists $taps $right] ? 0 : 100}]]
        place $name $type $x $y w $width l $length nf 1 topc 0 botc 1 viagate 0 {*}$vias
        foreach pin {D G S} net $nets {
            lassign [terminal $name $pin] px py
            if {[dict exists $taps $net]} {
                layout::track metal1 $px $py $px [dict get $taps $net] 0.2
                continue
            }
            set track_y [dict get $tracks $net]
            if {$pin eq "G"} {
                # Start below the label, which keeps the strap off the strips (M1.b)
                layout::track metal1 $px [expr {$py - 0.03}] $px $track_y 0.2
                layout::stack $px $track_y 1 3
            } else {
                # Grow the strip's metal1 to its minimum area, and run the drop past its via
                layout::track metal1 $px $py $px [expr {$py + 0.3}] 0.2
                layout::track metal2 $px $py $px [expr {$track_y - 0.1}] 0.2
                layout::via via2 $px $track_y
            }
            dict lappend reach $net $px
        }
    }
    return $reach
}

# Draw each net's track over the x that it reaches
proc rows::tracks {tracks reach} {
    dict for {net y} $tracks {
        set xs [lsort -real [dict get $reach $net]]
        layout::track metal3 [lindex $xs 0] $y [lindex $xs end] $y
    }
}

# Tie a row's PMOS well to the VDDA track above it
proc rows::well_tie {well_x1 well_x2 row_y tap_y supply_y} {
    box values $well_x1 $row_y $well_x2 [expr {$tap_y + 0.5}]
    paint nwell
    set x [expr {$well_x1 + 0.6}]
    layout::tap nsc nsd $x [expr {$well_x2 - 0.6}] $tap_y
    layout::stack $x $tap_y 1 2
    layout::track metal2 $x [expr {$tap_y - 0.1}] $x [expr {$supply_y + 0.1}] 0.2
    layout::via via2 $x $supply_y
}

# Run both supplies across a row cell on metal3, VSSA on the tap row and VDDA above it
proc rows::supplies {width tap_y supply_y} {
    foreach y [list $tap_y $supply_y] {
        layout::track metal3 0.15 $y [expr {$width - 0.15}] $y
    }
}

# Bring nets from their tracks to one edge of a row cell on metal4, each with its label
proc rows::exits {tracks nets xs edge_y label_y} {
    foreach net $nets x $xs {
        layout::track metal4 $x [dict get $tracks $net] $x $edge_y
        layout::via via3 $x [dict get $tracks $net]
        layout::pin $net metal4 $x $label_y
    }
}

# Helpers of the row and channel cells
# The sense mirror core and the bias draw their devices in rows with channels of tracks
# between them and trunks across them. Each keeps its own placed devices and trunks, and
# these helpers reach the trunks of the cell's namespace that calls them.
namespace eval channels {}

# Give a device's half height in its row
proc channels::half_height {kind w l} {
    switch $kind {
        pmos - nmos {return [expr {$w / 2.0 + 0.52}]}
        rppd {return [expr {$w / 2.0 + 0.3}]}
        ntap - ptap {return [expr {$l / 2.0 + 0.3}]}
        cap {return [expr {$l / 2.0 + 0.6}]}
        default {return 0.0}
    }
}

# Give the diffusion and contact layers of a tap
proc channels::tap_layers {kind} {
    return [expr {$kind eq "ntap" ? {nsd nsc} : {psd psc}}]
}

# Draw a vertical well or substrate tap
proc channels::tap_column {kind x yc length} {
    lassign [tap_layers $kind] diffusion contact
    set y1 [expr {$yc - $length / 2.0}]
    set y2 [expr {$yc + $length / 2.0}]
    layout::track $diffusion $x [expr {$y1 - 0.1}] $x [expr {$y2 + 0.1}] 0.44
    layout::track $contact $x $y1 $x $y2
    layout::via via1 $x $y1
}

# Paint a rectangle from two corners
proc channels::area {layer x1 y1 x2 y2} {
    box values [layout::grid [expr {min($x1, $x2)}]] [layout::grid [expr {min($y1, $y2)}]] \
        [layout::grid [expr {max($x1, $x2)}]] [layout::grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Join a track to a trunk with as many vias as their crossing holds
proc channels::crossing {x y size} {
    set count [expr {max(1, int(($size - 0.1) / 0.42))}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            layout::via via3 [expr {$x + ($i - ($count - 1) / 2.0) * 0.42}] \
                [expr {$y + ($j - ($count - 1) / 2.0) * 0.42}]
        }
    }
}

# Give the first x from start where a trunk of this width keeps clear of the caller's trunks
proc channels::free_x {start width} {
    namespace upvar [uplevel 1 {namespace current}] trunks trunks
    set x [layout::grid $start]
    foreach trunk [lsort -real -index 1 $trunks] {
        lassign $trunk net tx twidth
        if {abs($x - $tx) < ($width + $twidth) / 2.0 + 0.25} {
            set x [layout::grid [expr {max($x, $tx + ($width + $twidth) / 2.0 + 0.25)}]]
        }
    }
    return $x
}

# Stop if two of the caller's trunks stand closer than the metal4 spacing
proc channels::check_trunks {} {
    set cell [uplevel 1 {namespace current}]
    namespace upvar $cell trunks trunks
    set list [lsort -real -index 1 $trunks]
    for {set index 1} {$index < [llength $list]} {incr index} {
        lassign [lindex $list [expr {$index - 1}]] a xa wa
        lassign [lindex $list $index] b xb wb
        if {$xb - $xa - ($wa + $wb) / 2.0 < 0.21} {
            error "[namespace tail $cell]: trunks $a and $b stand too close"
        }
    }
}

# Draw a row's tap strip from its end tap to right, and return the strip's bottom
# The caller gives the strip's right end. Stop if the end tap's diffusion comes nearer the
# strip's than the Activ spacing (Act.b).
proc channels::tap_strip {name kind right y} {
    set cell [uplevel 1 {namespace current}]
    namespace upvar $cell placed placed
    set geometry [dict get $placed $name]
    set x [lindex [dict get $geometry strips] 0 0]
    set ys [layout::grid [expr {$y - 0.4}]]

    set gap [expr {[dict get $geometry strip_y] - 0.32 - ($ys + 0.22)}]
    if {$gap < 0.21 - 1e-6} {
        error [format "%s: tap %s ends %.2f um from its strip, shorten it" \
            [namespace tail $cell] $name $gap]
    }

    lassign [tap_layers $kind] diffusion contact
    layout::track $diffusion [expr {$x - 0.1}] $ys [expr {$right - 0.1}] $ys 0.44
    layout::track $contact $x $ys [expr {$right - 0.27}] $ys
    layout::via via1 $x $ys
    lassign [dict get $geometry box] x1 y1 x2 y2
    dict set placed $name box [list $x1 [expr {$ys - 0.22}] [expr {max($x2, $right)}] $y2]
    return [expr {$ys - 0.4}]
}

# Paint one n-well over the placed devices of a group
proc channels::well {placed members} {
    set box {}
    foreach name $members {
        if {![dict exists $placed $name]} {continue}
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
