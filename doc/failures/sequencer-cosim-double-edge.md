# Sequencer counted two ticks per clock in d_cosim

## Cause

The first sequencer.spice read CLK through an adc_bridge with in_low at 0.3 VDD and in_high at 0.7 VDD. Between the two thresholds the bridge reports an unknown state, so each rising clock edge reached Icarus as 0 to X and X to 1, and Verilog counts both as rising edges. The plain ngspice check of the sequencer showed EN_MEAS high for 5 ticks from tick 2 instead of 11 ticks from tick 4. A probe module that copied counter bits to the outputs confirmed that the counter advanced by two on each clock.

## Fix

Both thresholds are now at half the supply, which leaves no unknown band. The same check then gave every output at the plan's tick.
