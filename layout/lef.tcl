# Macro LEF abstract

# Ports that are no digital input, with their direction and use
set special {
    VDDA {inout power}
    VSSA {inout ground}
    TAP_HI {input analog}
    TAP_LO {input analog}
    VOUT {output analog}
}
set gds build/layout/measrail.gds
set lef build/lef/measrail.lef

# Read the drawn top with its blocks
if {![file exists $gds]} {
    puts stderr "lef: $gds is missing, run make layout"
    exit 1
}
gds read $gds
if {[cellname list exists measrail] eq "0"} {
    puts stderr "lef: $gds holds no cell measrail"
    exit 1
}
load measrail
select top cell

# Set each port's direction and use
set count 0
set index [port first]
while {$index ne "" && $index >= 0} {
    set name [port $index name]
    if {[dict exists $special $name]} {
        lassign [dict get $special $name] direction use
    } else {
        lassign {input signal} direction use
    }
    port $name class $direction
    port $name use $use
    puts "lef: port $name $direction $use"
    incr count
    set next [port $index next]
    if {$next == $index} {break}
    set index $next
}
if {$count == 0} {
    puts stderr "lef: measrail has no ports"
    exit 1
}

# Write the abstract with every shape but the pins hidden as obstruction
file mkdir [file dirname $lef]
lef write $lef -hide
puts "lef: $count ports written to $lef"
quit -noprompt
