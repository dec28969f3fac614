# Held reference moving with the load at hot_high_shunt

## Cause

At hot_high_shunt (ss, VDDA 1.32 V, rail 1.08 V, 125 C) the held V_REF was 203.3 mV at 0.5 mA and 199.9 mV at 9.5 mA, a static shift of 3.4 mV that made the step bench print 3.66 mV against the 2 mV of the reference row. An operating point of the macro at both currents, printing each device's current, V_DS and saturation voltage, showed the reference path's cascode MPC2 in its linear region, with V_SD 0.096 V against a saturation voltage of 0.24 V. The steering switch MS2 (2 um, 0.13 um) dropped 0.23 V at 36 uA, because its gate sat at VSSA with its source near 0.76 V, which is a weak switch at ss and 125 C. With the fold node at 0.53 V, MP2 was left with V_SD 0.222 V against 0.208 V. As TAP_LO fell by 18 mV over the step, MP2's current fell by 0.4 percent while MPX, whose cascode feeds a diode at 0.39 V, kept its own. The fold passed the difference into R_L.

## Fix

The four steering switches MS1 to MS4 are now 10 um wide in two fingers, which drops about 50 mV at 36 uA in the same corner, and keeps MPC2 and MPC3 in saturation down to a rail of 1.06 V at TAP_LO. The static shift fell to 0.55 mV. The step bench now prints 1.59 mV at hot_high_shunt, which is the step's own glitch in the frame of the edge plus the static part, and 0.60 to 1.00 mV at the other four corners.

## Run

An operating point of the trim_dc deck at hot_high_shunt with the device currents and saturation voltages printed, before and after the change, then `signoff sim signoff/measrail.toml step --corner typical,slow_cold,fast_hot,cold_low_shunt,hot_high_shunt --samples 0` on the schematic.
