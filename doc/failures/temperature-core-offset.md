# Temperature error from the core pair's offset

## Cause
The temperature value is R_A / R_B times the bias core's PTAT voltage, U_T ln 8, about 54 mV at 27 C. The threshold difference of the core pair MN1 (5u/0.5u) and MN2 (40u/0.5u) adds to it, divided by n, and with MN1 at 2.5 um2 its sigma is about 2 mV, near 4 percent of the PTAT voltage. The PMOS mirror and the copy add smaller offsets of the same kind. A one-point trim at 27 C takes any such offset for a gain, so the error grows with the distance from 27 C. The drift bench with 8 mismatch samples at typical read temperature errors up to 7.58 C on the extracted front end (3 of 8 samples outside 3 C), while the five corners without mismatch stay within 2.22 C.

## Fix
Not found yet. A core pair four times the area at 2 um length lowered MN1's threshold until its diode held only about 67 mV of V_DS at ff and 125 C, and a PMOS mirror four times the area at 4 um length bent the curve in the same way, so both gave larger errors. A fix needs a far larger core pair at a V_DS that its diode keeps, for example behind a low-voltage cascode, or a dynamic swap of the pair's units. The row temperature_error_mismatch stays on the pending list with its best figure.

## Run
drift with 8 mismatch samples at typical, on the schematic front end for the three attempts and on the extracted front end for the design as built. The samples are in runs/temperature.md.
