# Model span above the transient trim

## Cause

The first real-number model let each hold keep its value exactly until the mux selected it. In the macro the mux output still carries the other hold's value at each select, and the newly selected hold shares charge with it and takes the pass gates' step, which the hold bench shows as a step of 1.45 mV at fast_hot. Without that term the model's trimmed span read 0.6 to 1.0 percent above the span of the transistors' transient trim at the same codes.

## Fix

The model now has a share and a select step for each hold, and the model bench measures them in its hold transient at G 0 and G 3 with the buffer's input capacitance on VMUX. The model's span then lies within 0.2 percent of the transient trim's at the four corners compared (typical, fast_hot, cold_low_shunt, hot_high_shunt).
