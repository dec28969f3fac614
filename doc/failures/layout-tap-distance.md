# Tap distance in long rows

## Cause

The first drawing of the sense mirror's core tied each row's well or substrate through one tap column at the row's left end. The unit array and the trim fingers are about 43 um long and the NMOS sink rows about 62 um, so their middle lay more than 20 um from a tie. The kit's DRC deck reported 22 errors of LU.a (P+ Activ in an n-well) and 3 of LU.b (N+ Activ in the p-substrate).

## Fix

Each row's tap now runs on along the row's bottom edge, under every device, and a via joins it to the end column's drop to its supply track. The strip stops where a space in the row begins another well. A first version ran the strip across the whole row that holds the common gate's well (F) and the bias diodes' well (VDDA), and joined their taps, which the match reported as F shorted to VDDA.

## Run

DRC and LVS of mirror_core alone, before and after the change.
