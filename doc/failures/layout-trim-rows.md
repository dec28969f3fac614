# Resistor rows and short taps in the trim rows

## Cause

The first drawing of the three-bit gain trim had 7 DRC errors in the sense mirror's core. XRL1 to XRL7 stand in two rows of short segments, 0.5 um apart like the transistors. Each segment's EXTBlock reaches 0.61 um past its body, so neighbouring blocks stood 0.14 um apart, against 0.31 um (EXTB.b, 5 errors). The two finger rows kept the 2 um well tap of the former finger row, which was longer than their widest finger. The tap then set the row's height, and its diffusion ended 0.16 um from the tap strip along the row's bottom, against 0.21 um (Act.b, 2 errors).

## Fix

Resistors in one row now stand 0.8 um apart, which leaves 0.44 um between their EXTBlocks. The taps of the two finger rows are 1.5 and 1 um long, shorter than the fingers beside them. The layout script now stops with an error when a row's end tap comes nearer its tap strip than the Activ spacing.

## Run

DRC and LVS of the front end with `signoff run signoff/front_end.toml --only drc,lvs`, before and after the change. The match passed both times.
