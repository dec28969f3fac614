# Contact pads of narrow fingers

## Cause

The trim fingers XMP3k0 (0.33 um) and XMP3g3 (0.3 um) get source and drain contact pads of 0.3 by 0.21 um from the generator, 0.063 um2 against the Metal1 minimum area of 0.09 um2 (M1.d). The kit's DRC deck reported 4 errors, one on each pad.

## Fix

The layout script grows the outer metal1 pads of every finger narrower than 0.45 um by 0.15 um away from the gate, which gives 0.095 um2. Growing them towards the gate would have brought them within 0.18 um of the gate contact's pad.

## Run

DRC of mirror_core alone, before and after the change.
