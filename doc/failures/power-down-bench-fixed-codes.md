# Power-down bench at fixed codes

## Cause

The first power_down bench ran at G code 3 and K code 4, the chain bench's codes. At hot_high_shunt the untrimmed span at those codes is 220 mV, so V_MEAS at 9.5 mA lay near 0.36 V, past the linear limit of 0.306 V. The conversion rightly flagged every reading out of range, and the bench found no valid reading after wake.

## Fix

The bench first runs the product trim on operating points, as trim_dc does, and runs the power-down cases at the chosen G and K. It prints both codes.

## Run

`signoff sim signoff/measrail.toml power_down --corner hot_high_shunt --schematic`, which then chose G 0 and K 3 and found the first valid reading 4 frames after each wake.
