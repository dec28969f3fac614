# Sequencer constraints

# Clock at 16 MHz
create_clock -name clk -period 62.5 [get_ports clk]

# Leave the reset port untimed
# rst_n is asynchronous. Its release reaches the phase registers only through
# the two-register synchroniser, whose own recovery and removal paths start at clk.
# The input delay only tells OpenSTA that the port is constrained.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Leave the power-down port untimed
# pd is asynchronous as well. It shares the reset synchroniser with rst_n and
# reaches RST_REF and RST_MEAS through gates alone, and neither path has a clock
# edge to meet. The input delay again only marks the port as constrained.
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# Time the temperature request into its synchroniser
# temp_req is asynchronous and reaches the phase registers only through its
# own two registers, so this check only bounds the wire into the first one.
# A false path would leave that register's input an unconstrained endpoint.
set_input_delay -max 20.0 -clock clk [get_ports temp_req]
set_input_delay -min 0.0 -clock clk [get_ports temp_req]

# Give the outside a third of the tick at each output
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
