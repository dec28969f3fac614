# Over-range readings

This record gives the run of the whole macro in transient with loads inside and far above the trimmed range, and the result that the product conversion gave each frame. CI does not run it.

## Run

`make overrange` runs the bench `overrange` of `runs/crossings.toml` at slow_cold and then at fast_hot, each as `signoff sim runs/crossings.toml overrange --corner CORNER --samples 0 -j 1 --out build/sim/overrange_CORNER`. The bench (`measrail/bench_overrange.py`) works in four steps:

1. It runs the product trim on operating points, the G search at K 4 and then the K search at the chosen G, as the trim_dc bench does, and keeps the chosen codes.
2. It runs one transient of the macro with its sequencer in d_cosim through the bench fixture, at the chosen codes, over nine frames. Frames 1 and 2 hold 0.5 and 9.5 mA for the trim. Frames 3 to 9 hold 0.5, 9.5, 12, 20, 30, 5 and 5 mA.
3. It fits the line through frames 1 and 2 and stores the mean of their V_REF, as the product trim does at its chosen codes.
4. It converts frames 3 to 9 with the product conversion (`Trim.convert`), each with the V_REF of the frame before it.

The codes thus come from operating points, and the line and the stored V_REF from transient frames. The front end and the buffer are simulated from their extracted layouts (capacitance only) and the bias block from its schematic, without mismatch. The front end was extracted from the three-bit layout of commit a30dc2b, drawn by `make layout`.

## Trim

| Figure | slow_cold | fast_hot |
|---|---|---|
| Chosen G and K, on operating points | 2, 4 | 5, 4 |
| Frame 1 at 0.5 mA, V_REF and V_MEAS (V) | 0.2066, 0.1230 | 0.1664, 0.1180 |
| Frame 2 at 9.5 mA, V_REF and V_MEAS (V) | 0.2070, 0.2736 | 0.1673, 0.2773 |
| Slope of the line (mV/mA) | 16.688 | 17.595 |
| Intercept of the line (V) | -0.09199 | -0.05716 |
| Stored V_REF (V) | 0.2068 | 0.1668 |
| Span (mV) | 150.6 | 159.2 |

## Frames

"Line reads" is the current that the trimmed line gives for the frame's V_MEAS - V_REF, whatever its result. The conversion gives a current only to a valid frame.

At slow_cold:

| Frame | Load (mA) | V_REF (V) | V_MEAS (V) | Line reads (mA) | Result | Current (mA) |
|---|---|---|---|---|---|---|
| 3 | 0.5 | 0.2066 | 0.1230 | 0.500 | valid | 0.500 |
| 4 | 9.5 | 0.2070 | 0.2736 | 9.499 | valid | 9.499 |
| 5 | 12 | 0.2072 | 0.3175 | 12.125 | out_of_range | none |
| 6 | 20 | 0.2077 | 0.4585 | 20.544 | out_of_range | none |
| 7 | 30 | 0.2077 | 0.5043 | 23.286 | out_of_range | none |
| 8 | 5 | 0.2068 | 0.1967 | 4.908 | valid | 4.908 |
| 9 | 5 | 0.2068 | 0.1967 | 4.908 | valid | 4.908 |

At fast_hot:

| Frame | Load (mA) | V_REF (V) | V_MEAS (V) | Line reads (mA) | Result | Current (mA) |
|---|---|---|---|---|---|---|
| 3 | 0.5 | 0.1664 | 0.1180 | 0.500 | valid | 0.500 |
| 4 | 9.5 | 0.1673 | 0.2773 | 9.499 | valid | 9.499 |
| 5 | 12 | 0.1676 | 0.3241 | 12.147 | out_of_range | none |
| 6 | 20 | 0.1686 | 0.4797 | 20.931 | out_of_range | none |
| 7 | 30 | 0.1715 | 0.6750 | 31.866 | out_of_range | none |
| 8 | 5 | 0.1668 | 0.1954 | 4.873 | valid | 4.873 |
| 9 | 5 | 0.1668 | 0.1954 | 4.871 | valid | 4.871 |

## Counts

| Figure printed | slow_cold | fast_hot |
|---|---|---|
| `over_range_frames`, frames at 12, 20 and 30 mA | 3 | 3 |
| `over_range_not_flagged`, of those not flagged out of range | 0 | 0 |
| `over_range_converted`, of those converted to a current | 0 | 0 |
| `in_range_valid` of `in_range_frames`, frames at 0.5, 9.5 and 5 mA | 4 of 4 | 4 of 4 |
| `recovery_valid`, the 5 mA frame after 30 mA | 1 | 1 |
| `largest_error_pct`, largest error of a valid frame in percent of span | 1.027 | 1.428 |
| CPU time of the run, user and system, extraction included | 288 s | 270 s |
| Wall time of the run, both corners at once on one core each | 4 min 49 s | 4 min 30 s |

## What the figures show

Every frame at 12, 20 and 30 mA is flagged out of range at both corners, and each would be flagged by either rule alone. The line reads at least 12.1 mA, above 9.95 mA, and V_MEAS lies at or above 0.3175 V, above the linear limit, 0.308 V when these runs were made and 0.306 V since the three-bit rerun of `runs/linear-limit.md`.

At slow_cold V_MEAS rises by only 46 mV from 20 to 30 mA and stops near 0.50 V, so 30 mA reads as 23.29 mA on the line. That is the clip near 0.5 V that the third design review found in transient. Without the flag it would be a plausible current well short of the load. At fast_hot nothing clips up to 30 mA, where V_MEAS reaches 0.675 V and the line reads 31.87 mA.

V_REF rises with the load, by 0.9 mV at slow_cold and 4.7 mV at fast_hot at 30 mA. Both lie well inside the 20 mV window, so the first 5 mA frame after 30 mA is valid. It reads within 0.002 mA of the second 5 mA frame, so the macro recovers within one frame. Both 5 mA frames read 1.0 and 1.4 percent of span low, which is the bow of MP3 that the linear limit record also shows at 5 mA. The frames at 0.5 and 9.5 mA after the trim read back within 0.001 mA.

## Limits of this run

The run covers two corners, the codes that the trim chose there and no mismatch. The codes come from operating points, not from the transient searches of the trim bench. Each load holds through whole frames, so a load that changes inside a sampling window is not covered. No load above 30 mA was run, and the shift of V_REF at fast_hot grows with the load, so a larger load may take the frame after it out of the window. Such a frame is then flagged invalid, not converted.
