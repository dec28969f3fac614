# Tie between two gain codes

## Cause
The first gain trim had two bits in steps of 1.44, 1.32 and 1.24 times, counted with the MP3 finger that each step switches. At a condition between the corners (tt, 27 C, 1.2 V on both supplies, 21 mohm/sq and -0.3 um) the spans at K code 4 were 126.6 to 131.7 mV at G 0 and 183.0 to 190.3 mV at G 1, so the trim chose G 0 with K 5 or 6. The span fell to 129.6 mV and the highest held value rose to 0.2935 V, outside the plan's budget of 135 to 175 mV and 10 mV of room.

## Fix
G has three bits, decoded into seven thermometer lines. R_L has eight straight segments, and MP3 and MPX seven fingers each behind level shifters, so each step is 1.13 to 1.14 times and a tie lands within about 146 to 165 mV. The MP3 fingers narrow with G, as the centring condition asks.

## Run
trim_dc with 8 mismatch samples at the crossing corner tie_high_shunt, before and after, and the trim sweep at typical (recorded in runs/crossings.md).
