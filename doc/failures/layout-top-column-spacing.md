# Column lines beside the bias's trunks

## Cause

The first drawing of the macro top placed the bias at the left edge of the macro. Its VDDA trunk, 1 um wide, then rose into the channel 0.165 um from the IMIR line of the column left of the front end, where both run between the channel's lines. The kit's DRC deck reported one error of M4.b and one of M4.e.

## Fix

The bias moves right until its leftmost port trunk stands 1 um right of the front end's left edge, so every trunk rises under the front end and none meets a column line. The shift comes from the bias's port labels, so it follows the bias if its ports move.

## Run

`signoff run signoff/macro.toml --only drc,lvs`, before and after the change.
