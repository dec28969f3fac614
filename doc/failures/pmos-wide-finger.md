# Wide single-finger PMOS

## Cause

A single-finger sg13_lv_pmos of 32 um needs more V_SG for the same current than an 8 um finger of the same length (0.52 V against 0.46 V at 8 uA, L = 0.5 um, typical). The model's width dependence, not the layout, gives this result, so a wide single finger gives a wrong bias point.

## Fix

Keep the finger width of PMOS devices at 8 um or less by setting ng. Every PMOS in the buffer uses fingers of 2 to 4 um.

## Run

DC sweep of single devices at typical, slow_cold and fast_hot, used while sizing the buffer's input pair.
