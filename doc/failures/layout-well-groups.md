# Well groups in the sense mirror's core

## Cause

The core's first n-well was one box over the unit array, the trim fingers and the cascode row. The common gate XMCG (well on F) and the bias diodes XMPD and XMPE (well on VDDA) stand at the right end of the cascode row, and the box covered them, so the match reported the ports VDDA and TAP_HI as shorted.

## Fix

The script paints one well for each group of devices. The unit array and the trim fingers share one well on TAP_HI, as the plan asks, the cascodes and steering switches have a second well on TAP_HI, and XMCG and the diodes each have their own, 2.8 um from the others (NW.b1 asks 1.8 um).

## Run

LVS of mirror_core alone, before and after the change.
