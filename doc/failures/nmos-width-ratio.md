# Mirror ratios from unequal NMOS widths

## Cause

The first sense mirror set its ratios by width alone, with a 5 um reference diode, a 15 um MN1 and a 2.5 um bias sink, all 4 um long. The kit's NMOS current does not scale with width in proportion, so MN1 carried 38 uA instead of 30 uA, and the 2.5 um sink 4.4 uA instead of 5 uA (operating point of the mirror alone at typical, with an ideal 10 uA reference).

## Fix

Every NMOS in the mirror is now built from fingers of 2.5 um with `ng`, so that each ratio is a count of equal fingers. MN1 then carries 31 uA for 10 uA in.

## Run

Operating point of the sense mirror alone at typical, printing each device's drain current.
