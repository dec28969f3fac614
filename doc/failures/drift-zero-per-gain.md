# Zero drift that grows with the gain code

## Cause
The first temperature correction had one gain and one offset polynomial for every part, fitted at tt, ss and ff with typical supplies, passives and shunt, where each process trims to G 3 or 4. A part on the low shunt trims to G 6, and its zero drifts about twice as far, because R_L is longer and the MP3 fingers that G switches in carry their own temperature coefficient. The drift bench on the schematic front end then read 3.17 percent of span at fast_hot and 3.07 percent at cold_low_shunt, both at 0.5 mA and -40 C, against the row's 3 percent. The temperature reading itself was within 1.1 C at both.

## Fix
The gain and offset polynomials each gained terms in proportion to the part's own G, taken about G 3.5. The characterisation trims each process again at two G beside its own, at the typical shunt, each with its own code search and 27 C line, and fits all twelve terms at once. The same two corners then read 2.73 and 2.59 percent.

## Run
drift at the five corners without mismatch on the schematic front end, before and after the per-code terms, with the coefficients of `make temperature-coefficients SIM_OPTIONS=--schematic`. The per-corner figures are in runs/temperature.md.
