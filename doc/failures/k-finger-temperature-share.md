# Temperature share of the narrow K fingers

## Cause

After the K fingers were split for the trim sweep's room, the drift row missed at fast_hot (3.34 percent of span) and cold_low_shunt (3.19 percent), where it had read 2.73 and 2.59. Both trim to G code 6. The drift bench with the K code forced at fast_hot read 2.92, 3.34, 2.64 and 3.03 percent at codes 2 to 5, so each code drifted its own way, and the codes that hold K0 drifted 0.4 percent more. An operating point of single fingers against a 10 um by 1 um unit at the mirror's gate voltage showed why. The share of the unit current that a 0.3 um by 1.2 um finger carries moved by +4.4 and -6.0 percent between 27 C and -40 or 125 C at ff, and a 0.54 um finger by +1.4 and -2.5 percent, while a 1.18 um finger moved by under 1 percent. The conversion corrects each G, but it cannot know how a code drifts.

## Fix

K0 and K1 are now stacks of 1 um long devices, three of 0.86 um and two of 1.17 um, whose share moves by under 1 percent at ff, as K2's does. With the earlier coefficients the drift read 2.58 percent at fast_hot and 2.42 percent at cold_low_shunt. With coefficients fitted again it read 2.75 and 2.60 percent. The low-gain parts stay single long fingers, whose share moves by up to 9.5 percent at ff, because they conduct only below G code 4, where the corners drift by at most 1.32 percent (CI run of commit 4fb7660).

## Run

`signoff sim signoff/measrail.toml drift --corner fast_hot,cold_low_shunt --samples 0` on the extracted front end, before and after the change, and an operating-point deck of single fingers at tt, ff and ss.
