# Select step counted as droop

## Cause

The first hold bench followed the plan's frame exactly, so the mux connected each hold to the buffer one tick after its EN fell, inside the 2 us window. With the buffer's first schematic (a 24 um x 2 um input pair) in place, the window then held the charge sharing with the buffer input (2.4 mV from about 24 fF on the mux output) and the kickback through the pair's gate capacitance (17 mV for about 50 ns). The bench printed droop_mv = 17.0 at typical (`signoff sim signoff/measrail.toml hold --corner typical`), a figure that no longer described leakage.

## Fix

Each hold is now reset and sampled while the mux already selects it, so the window from 20 ns after EN falls sees only leakage and the switching of the other hold. The select step is measured apart, as select_step_mv, from just before the mux moves to REF to the tick at which SC would convert it. It is a linear error in V_MEAS - V_REF that the trim removes, and it is 1.1 to 1.5 mV at a 0.2 V difference with the buffer's present 8 um x 1 um pair.
