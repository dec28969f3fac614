# rppd without EXTBlock

## Cause

Magic wrote the buffer's nulling resistor without the EXTBlock layer (111/0), although the kit's Magic technology has an output rule for it. Without that layer the kit's decks see no resistor, and the buffer's match refused the layout before any comparison.

## Fix

`make layout` adds EXTBlock after Magic has written each GDS. It covers every rppd body and the poly heads that touch it, 0.18 um wider on every side, which is the margin of the kit's own Magic rule. The fix serves any cell that the layout script draws.

## Run

The buffer's extraction and match, before and after the change.
