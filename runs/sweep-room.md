# Trim sweep room

This record gives the runs of the trim sweep's least room after the temperature mode was added. The row sweep_room asks for at least 10 mV between the held values and the edges of the 0.1 to 0.3 V window at every shunt resistance of the sweep, with 8 mismatch samples at typical. It was met at 12.6 mV before the temperature mode.

## Runs

Both runs are the bench trim_sweep of `signoff/measrail.toml` at typical with 8 mismatch samples.

| Attempt | Design | Least room over the 8 samples | Other effect |
|---|---|---|---|
| 1 | the design as built, with the bias core's MP1 cascode (CI run, extracted front end) | 9.81 mV in sample 7, 10.09 to 14.93 mV in the others | none |
| 2 | MP1 without its cascode (`signoff sim ... trim_sweep --samples 8`, extracted front end) | 10.41 mV | drift at cold_low_shunt 3.19 percent of span against 3, with refitted coefficients |

In attempt 1, sample 7 misses at 0.8132 ohm, where the trim chose G 6 and K 4 for a span of 164.0 mV and held values of 0.1098 to 0.2739 V. K 5 moves both values up by about 16 mV and leaves less room at the top.

## Analysis

At a high G one K step is 15 to 16 mV, because the K fingers stay binary while R_L grows. The trim picks G for the span nearest 155 mV, and with steps of 1.13 to 1.14 times a span can lie anywhere from about 145 to 166 mV. At 164 mV the window leaves 36 mV for both ends, and the K step splits it in steps of 16 mV, so the better end can get as little as about 10 mV. Whether a sample lands above or below 10 mV then hangs on level shifts of a fraction of a millivolt, such as the bias change between the two attempts. A design that holds the row with margin needs a K step near 10 mV at every G, that is K fingers that scale with G, which is the architecture's own rule for the K step and was left open when the gain trim got three bits. The row is not on the pending list, because only two attempts are recorded.
