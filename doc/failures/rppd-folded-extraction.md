# Folded rppd in Magic's extraction

## Cause

The gate bias resistor XRCG was written as two 22 um segments with one bend (b=1). Magic's rppd generator draws that form as two legs joined by a poly head, but Magic extracts the drawn resistor with both ends on one terminal, a length of 90.76 um and a width of 5.18 um. The match does not compare resistor bodies, so the error would have passed into the extracted netlist that the benches simulate.

## Fix

XRCG is drawn straight, 0.5 um wide and 44.73 um long, and the schematic writes it in that form with b=0. The kit's model gives the bent form an effective length of 2 x 22 um plus 0.727 um for the bend, which is 44.727 um, so the resistance is unchanged. Every other rppd in the sense mirror is straight already.

## Run

Magic's extraction of a two-leg rppd (22 um legs) beside a straight one of 44.73 um. The mirror_offset bench at typical gives the same levels with the bent form in the schematic, with the straight form, and on the extracted sense_mirror (V_REF 0.20029 V, gain 15.358 in all three).
