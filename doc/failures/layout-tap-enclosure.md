# Tap strips and guard ring vias

## Cause

The first substrate and well taps of the buffer were painted as contact strips alone. Magic fills a contact strip with cuts up to its ends, so the last cuts had less than 0.07 um of Activ (Cnt.c) and 0.09 um of pSD (Cnt.g2) around them. Vias dropped by hand on the generator's 0.16 um guard rings left 0.005 um of metal1 beside the cut, against 0.01 um (V1.c) and the endcap of V1.c1.

## Fix

Each tap now paints its diffusion 0.17 um past both ends of the contact strip. The longer diffusion first left the well tap's end 0.08 um inside the n-well edge, against 0.24 um (NW.e), so the well tap was shortened and now ends 0.28 um inside the well. The guard rings of the input pair and of the nulling resistor take their metal1 to metal2 vias from the generator, and the layout script drops only metal2 to metal3 vias on them.

## Run

DRC of the buffer's analog configuration, before and after the change.
