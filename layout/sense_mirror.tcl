# Sense mirror

# Cell sense_mirror, with mirror_logic at the bottom and mirror_core above it. The origin lies
# at the core's left edge on the logic's lower edge, and the logic reaches out to the left of
# it. The nets that the two cells share run as straight metal4 lines from the logic's ports at
# its top edge up to the core's trunks, which stand at the same x. A channel between the two
# cells takes the ports on metal3 tracks to the left edge. TAP_HI, TAP_LO, VS and VPARK are
# metal4 pins at the top edge, where the core's trunks for them end.

namespace eval sense_mirror {
    variable gap_space 0.6
    variable track_pitch 0.7

    # The logic is some 17 um wider than the core's rows. It stands this far to the left, where
    # its VSSA line keeps 0.25 um from the front end's column of metal4 lines at the left edge,
    # and reaches past the holds above it on the right. The front end places the mirror by its
    # VS trunk, so a core change that moves VS right moves this line towards the column.
    variable logic_shift 6.2

    # Nets that mirror_logic and mirror_core share
    variable shared {
        VSSA VDDA EN_MEAS ENB T1B T2B T3B T4B T5B T6B T7B PD
        SBK0 SBK1 SBK2 SBT1 SBT2 SBT3 ST4 SBT4 SBT5 SBT6 SBT7 SBPD TAP_HI
    }

    # Logic inputs that leave the cell at its left edge
    variable inputs {K2 K1 K0 G2 G1 G0}

    # Ports on the left edge, from the top of the channel down
    variable left_ports {PD IREF VSSA VDDA EN_MEAS K2 K1 K0 G2 G1 G0}
}

# Draw the sense mirror from its logic and its analog core
proc sense_mirror {} {
    # Keep a sense mirror that another cell has drawn already
    if {[cellname list exists mirror_core] ne "0"} {
        load sense_mirror -silent
        puts "sense_mirror: drawn already"
        return
    }

    # Draw the logic and find its ports
    load mirror_logic -silent
    mirror_logic
    set logic {}
    select top cell
    set logic_top [lindex [box values] 3]
    foreach net [concat $sense_mirror::shared $sense_mirror::inputs] {
        lassign [sense_mirror::pin_at $net $logic_top] x y
        dict set logic $net [list [expr {$x - $sense_mirror::logic_shift}] $y]
    }

    # Draw the core with the shared trunks over the logic's ports
    load mirror_core -silent
    set fixed {}
    foreach net $sense_mirror::shared {
        dict set fixed $net [lindex [dict get $logic $net] 0]
    }
    mirror_core $fixed
    set core_bottom $mirror_core::bottom
    set core_trunks $mirror_core::trunks
    select top cell
    set core_left [lindex [box values] 0]

    # Place both cells
    # The channel between them holds one metal3 track for each port on the left edge.
    load sense_mirror -silent
    set count [llength $sense_mirror::left_ports]
    set gap [expr {2 * $sense_mirror::gap_space + $count * $sense_mirror::track_pitch}]
    set core_y [layout::grid [expr {$logic_top + $gap - $core_bottom}]]
    set channel_top [expr {$core_y + $core_bottom}]
    box values 0 0 0 0
    getcell mirror_logic child 0 0 parent [expr {-$sense_mirror::logic_shift}] 0
    getcell mirror_core child 0 0 parent 0 $core_y
    puts [format "sense_mirror: logic at %.3f, 0 and core at 0, %.3f" \
        [expr {-$sense_mirror::logic_shift}] $core_y]

    # Join the shared nets by straight lines
    foreach net $sense_mirror::shared {
        set x [lindex [dict get $logic $net] 0]
        layout::track metal4 $x [expr {$logic_top - 0.15}] $x [expr {$channel_top + 0.15}]
    }

    # Take the left edge's ports to their tracks
    # Logic inputs rise from the logic, the core's own ports come down from its trunks, and the
    # shared nets' lines already cross the channel.
    set y [expr {$channel_top - $sense_mirror::gap_space - $sense_mirror::track_pitch / 2.0}]
    set left [expr {min(-$sense_mirror::logic_shift, $core_left)}]
    foreach net $sense_mirror::left_ports {
        set xs {}
        if {[dict exists $logic $net]} {
            set x [lindex [dict get $logic $net] 0]
            lappend xs $x
            if {$net ni $sense_mirror::shared} {
                layout::track metal4 $x [expr {$logic_top - 0.15}] $x $y
            }
        }
        foreach trunk $core_trunks {
            lassign $trunk name x width edge
            if {$name ne $net || $edge ne "bottom"} {continue}
            if {$net ni $sense_mirror::shared || $x != [lindex [dict get $logic $net] 0]} {
                layout::track metal4 $x $y $x [expr {$channel_top + 0.15}] $width
            }
            lappend xs $x
        }
        if {[llength $xs] == 0} {error "sense_mirror: port $net meets nothing"}
        set width [expr {$net eq "VSSA" ? 0.5 : 0.3}]
        layout::track metal3 [expr {$left + $width / 2.0}] $y [tcl::mathfunc::max {*}$xs] $y $width
        foreach x $xs {layout::via via3 $x $y}
        layout::pin $net metal3 [expr {$left + 0.15}] $y
        puts [format "sense_mirror: port %-7s metal3 x %7.3f y %7.3f (left edge)" $net $left $y]
        set y [expr {$y - $sense_mirror::track_pitch}]
    }

    # Label the top edge's ports
    foreach trunk $core_trunks {
        lassign $trunk net x width edge
        if {$edge ne "top"} {continue}
        layout::rect metal4 $x [expr {$core_y - 0.25}] $width 0.5
        layout::pin $net metal4 $x [expr {$core_y - 0.15}]
        puts [format "sense_mirror: port %-7s metal4 x %7.3f y %7.3f (top edge)" $net $x $core_y]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "sense_mirror: cell %.3f by %.3f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Give the centre of a port's label in the cell being edited, which must lie at its top edge
proc sense_mirror::pin_at {net top} {
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {abs($y - $top) > 0.5} {
        error "sense_mirror: mirror_logic's port $net is not at its top edge"
    }
    return [list $x $y]
}
