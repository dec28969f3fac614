# Trim sweep room

This record gives the runs of the trim sweep's least room after the temperature mode was added. The row sweep_room asks for at least 10 mV between the held values and the edges of the 0.1 to 0.3 V window at every shunt resistance of the sweep, with 8 mismatch samples at typical. It was met at 12.6 mV before the temperature mode.

## Runs

All three runs are the bench trim_sweep of `signoff/measrail.toml` at typical with 8 mismatch samples. The CI run of commit 4fb7660 printed the same figures as attempt 3.

| Attempt | Design | Least room over the 8 samples | Other effect |
|---|---|---|---|
| 1 | the design as built, with the bias core's MP1 cascode (CI run, extracted front end) | 9.81 mV in sample 7, 10.09 to 14.93 mV in the others | none |
| 2 | MP1 without its cascode (`signoff sim ... trim_sweep --samples 8`, extracted front end) | 10.41 mV | drift at cold_low_shunt 3.19 percent of span against 3, with refitted coefficients |
| 3 | the K fingers split into a main part and a low-gain part that conducts only below G code 4, K0 and K1 as stacks, with the cascode (`signoff sim signoff/measrail.toml trim_sweep --corner typical --samples 8`, extracted front end) | 11.52 mV in sample 7, 11.52 to 14.68 mV in all 8 | K codes 1 to 6, spans 143.3 to 166.4 mV |

In attempt 1, sample 7 misses at 0.8132 ohm, where the trim chose G 6 and K 4 for a span of 164.0 mV and held values of 0.1098 to 0.2739 V. K 5 moves both values up by about 16 mV and leaves less room at the top.

## K step at every G

An operating-point deck of the whole macro at typical, on the schematic without mismatch, set every G and K and read V_MEAS at 0.5 mA. It was run on the design of attempt 1 and on the split fingers of attempt 3.

| G code | K step, binary fingers (mV) | K step, split fingers (mV) |
|---|---|---|
| 0 | 5.23 to 8.31 | 8.34 to 8.56 |
| 1 | 5.85 to 9.30 | 9.32 to 9.57 |
| 2 | 6.55 to 10.42 | 10.43 to 10.71 |
| 3 | 7.33 to 11.66 | 11.67 to 11.99 |
| 4 | 8.21 to 13.07 | 10.15 to 10.48 |
| 5 | 9.21 to 14.65 | 11.38 to 11.75 |
| 6 | 10.32 to 16.43 | 12.75 to 13.17 |
| 7 | 11.55 to 18.39 | 14.27 to 14.75 |

With binary fingers the step from K 3 to K 4 was the smallest, because the widest finger carried only 3.5 times the current of the narrowest, and the other steps were correspondingly larger. The split fingers are trimmed for equal steps as well, and K0 and K1 are stacks of 1 um long devices, as the failure note on the K fingers' temperature share explains.

## Analysis

At a high G one K step is 15 to 16 mV, because the K fingers stay binary while R_L grows. The trim picks G for the span nearest 155 mV, and with steps of 1.13 to 1.14 times a span can lie anywhere from about 145 to 166 mV. At 164 mV the window leaves 36 mV for both ends, and the K step splits it in steps of 16 mV, so the better end can get as little as about 10 mV. Whether a sample lands above or below 10 mV then hangs on level shifts of a fraction of a millivolt, such as the bias change between the two attempts. A design that holds the row with margin needs a K step near 10 mV at every G, that is K fingers that scale with G, which is the architecture's own rule for the K step and was left open when the gain trim got three bits. Attempt 3 builds that design with two levels of the K step, split at G code 4, which the G decode already provides as T4.
