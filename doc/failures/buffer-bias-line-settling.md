# Buffer settling tail from the bias line

## Cause

With 4 um x 1 um fingers in the PMOS bias mirror, the step response of the buffer had a tail of about 0.6 mV that decayed with a time constant near 14 ns. Each output step couples into the bias gate line through the drain overlap of the 60 um second-stage source. The line carries about 0.5 pF of gate capacitance and is restored only by the 45 uS of the 4 uA diode, so the tail and second-stage currents stayed disturbed long after the main response had settled. Settling to 0.16 mV took 62 ns at typical and 66 ns at slow_cold.

## Fix

The diode, the tail and the second-stage source now use 2 um x 0.5 um fingers. The width over length is unchanged, so the bias point is unchanged, while the gate capacitance falls by four and the drain overlap by two. Settling fell to 42 ns at typical with the same compensation.

## Run

buffer_step at typical and slow_cold, with the bias fed by an ideal 4 uA sink scaled with absolute temperature, before and after the change.
