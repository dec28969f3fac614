# Gate contact of the long, narrow start-up pull-up

## Cause

The first drawing of the bias had 9 DRC errors. Eight were M1.b at the two ends of XMPU, the start-up pull-up of 0.15 um by 60 um. By default the generator lays its gate contacts along the whole gate, so the gate's metal1 pads, 0.23 um above and below the channel's centre, end 0.09 um beside the source and drain pads, which reach 0.105 um above and below it. At 0.15 um width that leaves 0.15 um between the corners, against 0.18 um. The ninth was M3.d: a channel track under a single drop whose net's trunk stood at the same x was a 0.3 um square, 0.09 um2 against 0.144 um2.

## Fix

XMPU is generated with `polycov 20`, so its gate contacts cover the middle fifth of the gate and end some 24 um from the pads. Its size is unchanged. Every channel track in the bias is at least 0.6 um long. The match passed before and after.

## Run

`signoff run signoff/bias.toml --only drc,lvs` on the first drawing of the bias and after each change.
