# Top of the range past the linear limit when hot

## Cause
The trim places the held values inside 0.1 to 0.3 V at 27 C. A part read at 125 C has a span about 17 percent larger, so V_MEAS at 9.4 to 9.5 mA rises to 0.306 to 0.308 V, just past the linear limit of 0.306 V, and the conversion flags those readings out of range although their load lies inside the range. The drift bench on the extracted front end flagged one reading this way at slow_cold (V_MEAS 0.307 V at 125 C), and `make record` flagged 25 readings at 9.4 to 9.5 mA with the die above about 110 C.

## Fix
Not found yet. Since the K fingers were split, no reading crosses the limit in these runs: the drift bench's highest V_MEAS is 0.302 V at typical, and `make record` flags none, because the trims now pick codes with lower held values. That leaves 4 mV, and a part whose levels land higher can still cross. The trim could choose K for the room over -40 to 125 C with the characterised coefficients instead of the room at 27 C, which moves the window down by about one K step at the cost of room at -40 C. The drift bench prints the highest V_MEAS and the number of such readings, and the record counts them.

## Run
drift at the five corners in the CI runs of commits 6ad75e4 and 4fb7660, and `make record` on the typical parameters before and after the split (runs/record.md).
