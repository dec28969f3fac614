# Bias start-up pull-up current

## Cause

The first start-up branch held its control node high with a 0.15u/20u PMOS whose gate was tied to VSSA. With the full supply as V_SG in every state, it kept conducting after the core had started and drew 0.29 uA at tt and 27 C and about 0.5 uA at ff and -40 C through the pull-down MNX.

## Fix

The pull-up gate is now IBUFGATE, which is 0 V in the zero state and about 0.45 V once the core runs, and the device is 60 um long. It draws 11 to 87 nA across the corners while the core runs, and the start-up still leaves the zero state during the supply ramp at every corner.

## Run

Operating points of the draft cell at tt 1.2 V and ff 1.32 V, plain ngspice, reading the drain current of the pull-up.
