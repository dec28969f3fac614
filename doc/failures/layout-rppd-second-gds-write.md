# rppd cells in a second GDS file

## Cause

The first drawing of the macro top placed the bias, the front end and the buffer as the layout script had already drawn and written them. Magic then wrote the rppd cells of the bias and the front end into `measrail.gds` without their pSD layer (14/0), although the same cells carried it in `bias.gds` and `front_end.gds`. A small case shows it: an rppd cell without a guard ring loses pSD when Magic writes it into a second GDS file in one run of Magic. The buffer's nulling resistor, which has a guard ring, kept its pSD. Without pSD the kit's decks see no resistor, and the top's match found 2 rppd in the layout against 15 in the schematic.

A first fix deleted every cell but the top before drawing the blocks again. Magic refuses to delete a cell that another cell still uses, so most device cells stayed in memory, the front end was drawn again over them, and the match then found VDDA shorted to VSSA, TAP_HI and the trim inputs.

## Fix

The top clears all other cells from memory before it draws its blocks, from the top cells down, so that Magic can delete each one, and it stops with an error if a cell will not go. The blocks are then drawn anew and go into `measrail.gds` as first writes. The bias, the front end and the buffer drawn a second time in one run of Magic are identical to their first drawing, shape for shape, and each still matches its own schematic.

## Run

`signoff extract signoff/macro.toml measrail` after `make layout`, before and after each change, and an XOR in KLayout of the blocks' first and second drawings.
