# Held reference disturbed by a late load step

## Cause

A load step of 0.5 to 9.5 mA with a 1 ns edge moves TAP_LO by about 11 mV. The mirror gate G must follow, and the charge for every capacitance between G and a node that does not move (mostly the gate of MP3, which is referred to TAP_HI) is taken from MP1's current while G recovers. MP2 copies that shortfall into the fold, and the reference hold loses it. The hold then recovers with the time constant R_L C_H of about 80 ns, so a step that lands 20 ns before EN_REF falls is held almost whole. The first mirror, whose fold sink MN2 copied the flat bias current, held V_REF 2.3 mV low for a step 20 ns before the end of the window (step bench, typical, schematic), against the 2 mV of the specification's reference row.

## Fix

MN2 now copies MPX, a replica of MP2 with 0.83 of its width on TAP_LO, through a 1:1 NMOS mirror. A gate glitch then reaches MPX too, and 83 percent of MP2's shortfall is subtracted again at the fold. V_REF is still R_L times 0.17 I1, now a ratio of mirror units. A transient of the mirror alone with an ideal 10 uA reference and a 2 pF hold showed the error 20 ns after the step fall from 2.2 mV to 0.33 mV. The replica draws 25 uA more from TAP_LO.

## Run

step at typical, before and after the change, and a transient of the sense mirror alone with the tap step of the bench.
