# Macro top layout

namespace eval measrail {
    # Width of the supply lines, of the tap lines in the column and of the tap pads at the edge
    variable supply_width 1.0
    variable tap_width 4.0
    variable tap_pad 3.0

    # Space between the edges of two top-level lines, and between a block and the lines around it
    variable space 0.5
    variable margin 1.0

    # Rise of VMUX over its own metal4 before it turns towards the buffer
    # The front end's VMUX pin lies level with the temperature switch's EN_TEMP track. At the
    # height of the mux output track VMUX crosses the digital lines instead of running along one.
    variable vmux_rise 5.6

    # Lines of the channel between the bias and the front end, bottom up, each net with its width
    variable channel {IBUF 0.3 PD 0.3 IMIR 0.3 IPED 0.3 ITEMP 0.3 VDDA 1.0 VSSA 1.0}

    # Front end ports at its left edge that run on to the macro's left edge
    variable digital {G0 G1 G2 K0 K1 K2 PD RST_MEAS EN_MEAS EN_TEMP SEL_MEAS RST_REF EN_REF}
}

# Give the centre of an instance's port label
proc measrail::at {instance port} {
    return [rows::terminal $instance $port]
}

# Clear every cell but the top from memory
# Magic drops the pSD layer of an rppd with no guard ring once its cell has gone into an earlier
# GDS file, and the kit's decks then see no resistor. The top therefore draws its blocks anew
# after their own files are written. Magic deletes only a cell that no other cell uses, so the
# clearing runs from the top cells down.
proc measrail::clear {top} {
    while {1} {
        set cells [lsearch -all -inline -not -exact [cellname list topcells] $top]
        if {![llength $cells]} {return}
        foreach cell $cells {cellname delete $cell}
        if {[lsearch -all -inline -not -exact [cellname list topcells] $top] eq $cells} {
            error "measrail: cannot clear the cells $cells"
        }
    }
}

# Draw a via between two wide lines where they cross
proc measrail::joint {type x y} {
    layout::rect $type $x $y 0.6 0.6
}

# Draw the macro top
# The bias lies along the bottom with its ports on its top edge under the front end, and a
# channel of metal3 lines above it carries the bias currents, PD and both supplies. The front
# end stands above the channel with its left edge pins facing a column of wires, and the
# temperature path sits in that column above the front end's control pins, so that VTEMP drops a
# few um onto its line. The buffer stands right of the front end with its VIN at the height of
# the mux output, so that VMUX runs straight across on metal5. Every port of the macro is
# labelled at its left edge, except VOUT at the right edge.
proc measrail {} {
    variable measrail::supply_width
    variable measrail::tap_width
    variable measrail::tap_pad
    variable measrail::space
    variable measrail::margin
    variable measrail::vmux_rise
    variable measrail::channel
    variable measrail::digital

    # Draw the subcells
    measrail::clear measrail
    lassign [front_end::subcell bias] bias_width bias_height
    lassign [front_end::subcell front_end] front_width front_height
    lassign [front_end::subcell buffer] buffer_width buffer_height
    lassign [front_end::subcell temperature] temperature_width temperature_height
    load measrail -silent

    # Set the column left of the front end
    # The temperature path stands at its left edge, and four lines run between it and the front
    # end, VSSA and VDDA up to the temperature path, PD and IMIR up to the front end's lower pins.
    set temperature_x 0.5
    set x [expr {$temperature_x + $temperature_width + $margin + $supply_width / 2.0}]
    dict set column VSSA $x
    set x [expr {$x + $supply_width + $space}]
    dict set column VDDA $x
    set x [expr {$x + $supply_width / 2.0 + $space + 0.15}]
    dict set column PD $x
    set x [expr {$x + 0.3 + $space}]
    dict set column IMIR $x
    set front_x [layout::grid [expr {$x + $margin}]]

    # Set the channel lines above the bias and the front end above them
    set y [expr {$bias_height + $margin}]
    foreach {net width} $channel {
        set y [expr {$y + $width / 2.0}]
        dict set lines $net [layout::grid $y]
        set y [expr {$y + $width / 2.0 + $space}]
    }
    set front_y [layout::grid [expr {$y + $margin}]]

    # Place the bias with its ports right of the column, and the front end
    # The bias ports rise into the channel under the front end, clear of the column's lines.
    front_end::place bias bias 0 0
    set left $front_x
    foreach net {VSSA VDDA IMIR IPED ITEMP IBUF PD} {
        set left [expr {min($left, [lindex [measrail::at bias $net] 0] - $supply_width)}]
    }
    select cell bias
    move to [layout::grid [expr {$front_x - $left}]] 0
    select clear
    front_end::place front_end front $front_x $front_y

    # Set the tap lines of the column, which widen away from each other
    set middle [expr {([lindex [measrail::at front TAP_LO] 1] + [lindex [measrail::at front TAP_HI] 1]) / 2.0}]
    foreach net {TAP_LO TAP_HI} sign {-1 1} {
        set inner [expr {$middle + $sign * $space / 2.0}]
        dict set taps $net [layout::grid [expr {$inner + $sign * $tap_width / 2.0}]]
    }

    # Place the temperature path above the front end's upper pins and the TAP_HI line
    set top [expr {[dict get $taps TAP_HI] + $tap_width / 2.0}]
    foreach port {RST_MEAS EN_MEAS EN_TEMP SEL_MEAS VTEMP RST_REF EN_REF} {
        set top [expr {max($top, [lindex [measrail::at front $port] 1] + 0.15)}]
    }
    set temperature_y [layout::grid [expr {$top + $margin}]]
    front_end::place temperature temperature $temperature_x $temperature_y

    # Place the buffer right of the front end with VIN level with the VMUX line
    # Left of the buffer stand the IBUF, VSSA and VDDA lines and the stacks of VMUX and VFB.
    lassign [measrail::at front VMUX] vmux_x vmux_pin_y
    set vmux_y [layout::grid [expr {$vmux_pin_y + $vmux_rise}]]
    set front_right [expr {$front_x + $front_width}]
    set x [expr {$front_right + $margin + 0.15}]
    dict set right IBUF $x
    set x [expr {$x + 0.15 + $space + $supply_width / 2.0}]
    dict set right VSSA $x
    set x [expr {$x + $supply_width + $space}]
    dict set right VDDA $x
    set stack_x [layout::grid [expr {$x + $supply_width / 2.0 + $space + 0.2}]]
    set buffer_x [layout::grid [expr {$stack_x + 0.2 + $margin}]]
    front_end::place buffer buffer $buffer_x 0
    set buffer_y [expr {$vmux_y - [lindex [measrail::at buffer VIN] 1]}]
    select cell buffer
    move to $buffer_x $buffer_y
    select clear
    set buffer_top [expr {$buffer_y + $buffer_height}]
    set right_edge [expr {$buffer_x + $buffer_width + $margin}]

    # Raise the bias ports into the channel
    foreach net {VSSA VDDA IMIR IPED ITEMP IBUF PD} {
        lassign [measrail::at bias $net] x y
        set width [expr {$net in {VDDA VSSA} ? $supply_width : 0.3}]
        set line_y [dict get $lines $net]
        track metal4 $x $y $x $line_y $width
        if {$width > 0.3} {measrail::joint via3 $x $line_y} else {via via3 $x $line_y}
        dict lappend reach $net $x
    }

    # Take both supplies from the macro's left edge to the column and to the buffer's lines
    foreach net {VSSA VDDA} {
        set line_y [dict get $lines $net]
        foreach x [list [dict get $column $net] [dict get $right $net]] {
            measrail::joint via3 $x $line_y
        }
        track metal3 [expr {$supply_width / 2.0}] $line_y [dict get $right $net] $line_y $supply_width
        pin $net metal3 0.5 $line_y
    }

    # Run the supply column up to the front end's supply pins and the temperature path
    foreach net {VSSA VDDA} {
        set x [dict get $column $net]
        lassign [measrail::at temperature $net] pin_x top_y
        track metal4 $x [dict get $lines $net] $x $top_y $supply_width
        track metal3 $pin_x $top_y $x $top_y
        via via3 $x $top_y
        lassign [measrail::at front $net] pin_x y
        track metal3 $x $y $pin_x $y
        via via3 $x $y
    }

    # Join IMIR to the front end's IREF
    set x [dict get $column IMIR]
    lassign [measrail::at front IREF] pin_x y
    track metal4 $x [dict get $lines IMIR] $x $y
    via via3 $x [dict get $lines IMIR]
    via via3 $x $y
    track metal3 $x $y $pin_x $y
    dict lappend reach IMIR $x

    # Take the front end's control pins to the macro's left edge
    foreach net $digital {
        lassign [measrail::at front $net] pin_x y
        track metal3 0.15 $y $pin_x $y
        pin $net metal3 0.3 $y
    }

    # Drop PD from its pin's line into the channel, to the bias and on to the buffer
    set x [dict get $column PD]
    set y [lindex [measrail::at front PD] 1]
    track metal4 $x [dict get $lines PD] $x $y
    via via3 $x $y
    via via3 $x [dict get $lines PD]
    dict lappend reach PD $x
    lassign [measrail::at buffer PD] x y
    track metal4 $x [dict get $lines PD] $x $y
    via via3 $x [dict get $lines PD]
    dict lappend reach PD $x

    # Drop ITEMP and IPED from the temperature path into the channel
    foreach net {ITEMP IPED} {
        lassign [measrail::at temperature $net] x y
        track metal4 $x [dict get $lines $net] $x $y
        via via3 $x [dict get $lines $net]
        dict lappend reach $net $x
    }

    # Raise IBUF beside the front end's right edge and over the buffer's top into IBIAS
    # The IBIAS pin lies inside the buffer, boxed in on metal3 by VDDA, so the line runs on along
    # the pin's own metal3 for 6 um and rises to the top there, clear of the buffer's own metal4.
    set x [dict get $right IBUF]
    set over [expr {$buffer_top + $margin}]
    lassign [measrail::at buffer IBIAS] pin_x pin_y
    set drop_x [expr {$pin_x + 6.0}]
    track metal4 $x [dict get $lines IBUF] $x $over
    via via3 $x [dict get $lines IBUF]
    track metal4 $x $over $drop_x $over
    track metal4 $drop_x $over $drop_x $pin_y
    via via3 $drop_x $pin_y
    track metal3 $pin_x $pin_y $drop_x $pin_y
    dict lappend reach IBUF $x

    # Draw the channel lines between the points that they reach
    foreach {net width} $channel {
        if {$net in {VDDA VSSA}} {continue}
        set xs [lsort -real [dict get $reach $net]]
        set y [dict get $lines $net]
        track metal3 [lindex $xs 0] $y [lindex $xs end] $y
    }

    # Raise the buffer's supplies from the channel and join them at its left edge
    foreach net {VSSA VDDA} {
        set x [dict get $right $net]
        lassign [measrail::at buffer $net] pin_x y
        track metal4 $x [dict get $lines $net] $x $y $supply_width
        via via3 $x $y
        track metal3 $x $y $pin_x $y
    }

    # Run VMUX from the mux output to the buffer's VIN on metal5
    lassign [measrail::at buffer VIN] pin_x pin_y
    via via4 $vmux_x $vmux_pin_y
    track metal5 $vmux_x $vmux_pin_y $vmux_x $vmux_y
    track metal5 $vmux_x $vmux_y $stack_x $vmux_y
    stack $stack_x $vmux_y 3 5
    track metal3 $stack_x $pin_y $pin_x $pin_y

    # Close the buffer's loop from VOUT to VFB on metal5 and take VOUT to the right edge
    lassign [measrail::at buffer VOUT] out_x out_y
    lassign [measrail::at buffer VFB] pin_x pin_y
    set over [expr {$buffer_top + $margin + 0.3 + $space}]
    track metal4 $out_x $out_y $out_x $over
    via via4 $out_x $pin_y
    track metal5 $out_x $pin_y $stack_x $pin_y
    stack $stack_x $pin_y 3 5
    track metal3 $stack_x $pin_y $pin_x $pin_y
    track metal4 $out_x $over [expr {$right_edge - 0.15}] $over
    pin VOUT metal4 [expr {$right_edge - 0.3}] $over

    # Join VTEMP from the temperature path to the front end
    lassign [measrail::at temperature VTEMP] x top_y
    lassign [measrail::at front VTEMP] pin_x y
    track metal4 $x $y $x $top_y
    via via3 $x $y
    track metal3 $x $y $pin_x $y

    # Take TEMP_TAP to the macro's left edge
    lassign [measrail::at temperature TEMP_TAP] pin_x y
    track metal3 0.15 $y $pin_x $y
    pin TEMP_TAP metal3 0.3 $y

    # Take the taps to the macro's left edge on wide metal5 and turn down to metal4 pads
    # Each line meets the front end's own tap line over its last 0.5 um. The vias stand clear of
    # the pad's end at the edge, where the label lies.
    foreach net {TAP_LO TAP_HI} {
        set pin_x [lindex [measrail::at front $net] 0]
        set y [dict get $taps $net]
        layout::rect metal5 [expr {$pin_x / 2.0}] $y $pin_x $tap_width
        layout::rect metal4 [expr {$tap_pad / 2.0}] $y $tap_pad $tap_width
        layout::rect via4 [expr {$tap_pad / 2.0 + 0.5}] $y [expr {$tap_pad - 1.4}] [expr {$tap_width - 0.4}]
        pin $net metal4 0.3 $y
    }

    # Report where the blocks stand and the macro's size
    foreach instance {bias front buffer temperature} {
        select cell $instance
        puts [format "measrail: %-11s from %8.3f %8.3f to %8.3f %8.3f" $instance {*}[box values]]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "measrail: cell %.3f by %.3f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
}
