# Sequencer timing at one corner

# Read the routed sequencer
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design measrail_sequencer
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Stop on an unconstrained port, endpoint or clock
with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
  puts $problems
  error "check_setup found unchecked paths"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks for the report
# A design with no constrained path reports an infinite slack, which must
# not pass as a large one.
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e3} {
    error "no constrained path for $name"
  }
  puts "$name [format %.4f $slack]"
}
