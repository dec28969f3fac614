# Linear limit

The conversion flags a reading as out of range when its V_MEAS lies above the linear limit, 0.306 V (`LINEAR_LIMIT_V` in `measrail/trim.py`). This record gives the runs that set the limit and what they showed. The limit was first set to 0.308 V on the design with two G bits, and the run on the design with three G bits moved it to 0.306 V. CI does not run it.

## Run

`make linear-limit` runs the bench `linear_limit` of `runs/crossings.toml` at slow_cold and fast_hot, one `signoff sim runs/crossings.toml linear_limit --corner CORNER --samples 0` each. The bench (`measrail/bench_linear.py`) works on operating points of the whole macro with the phases held, as trim_dc does:

1. It runs the product trim, the G search at K 4 and then the K search at the chosen G.
2. It holds the chosen codes and sweeps the load over 0.5, 5 and 9.5 mA, then 10 to 40 mA in steps of 0.5 mA, reading V_REF and V_MEAS at the buffer output at each load.
3. It takes the line through V_MEAS at 0.5 and 9.5 mA and prints each reading's departure from it as a share of the span.
4. The linear limit is the V_MEAS at which the departure first passes 1 percent above 9.5 mA, interpolated between the two sweep points on either side.

The front end and the buffer are simulated from their extracted layouts (capacitance only) and the bias block from its schematic, without mismatch. At the time of the run the circuit had two G bits.

## Results with three G bits

`signoff sim runs/crossings.toml linear_limit --corner slow_cold,fast_hot --samples 0 -j 2` printed these figures on the design with three G bits, from the extracted front end and buffer, in 2 min 43 s on two cores.

| Figure | slow_cold | fast_hot |
|---|---|---|
| Chosen G and K | 2, 4 | 5, 4 |
| Span at the chosen codes (mV) | 151.7 | 160.6 |
| V_MEAS at 9.5 mA (V) | 0.2749 | 0.2791 |
| V_MEAS at 9.95 mA, interpolated (V) | 0.2828 | 0.2876 |
| Departure at 5 mA (percent of span) | -1.05 | -1.42 |
| Load where the departure passes 1 percent (mA) | 11.31 | 11.10 |
| V_MEAS there, the linear limit (V) | 0.3068 | 0.3093 |
| Highest V_MEAS of the sweep, at 40 mA (V) | 0.7519 | 1.0533 |
| Line reads at 12, 20, 30 and 40 mA (mA), every one out of range | 12.13, 20.93, 32.46, 37.81 | 12.15, 20.98, 33.07, 52.90 |

The trim takes the lower of the two limits, rounded down to 0.306 V, which lies 18 to 23 mV above V_MEAS at 9.95 mA at both corners' chosen codes.

## Results with two G bits

These figures were printed by `signoff sim runs/crossings.toml linear_limit --corner CORNER --samples 0 -j 1` at each corner, from the extracted front end and buffer.

| Figure | slow_cold | fast_hot |
|---|---|---|
| Chosen G and K | 1, 2 | 2, 3 |
| Span at the chosen codes (mV) | 165.7 | 160.5 |
| V_REF over the sweep (V) | 0.2112 to 0.2100 | 0.1780 to 0.1778 |
| V_MEAS at 9.5 mA (V) | 0.2773 | 0.2783 |
| V_MEAS at 9.95 mA, interpolated (V) | 0.2860 | 0.2868 |
| Departure at 5 mA (percent of span) | -1.06 | -1.43 |
| Load where the departure passes 1 percent (mA) | 11.29 | 11.10 |
| V_MEAS there, the linear limit (V) | 0.3120 | 0.3084 |
| Highest V_MEAS of the sweep, at 40 mA (V) | 0.7547 | 1.0530 |
| Load at which V_MEAS first falls | none up to 40 mA | none up to 40 mA |
| CPU time of the run, extraction included | 116 s | 95 s |

The bench also converted four loads with the trimmed line. Every one came out `out_of_range`.

| Load (mA) | slow_cold, line reads (mA) | fast_hot, line reads (mA) |
|---|---|---|
| 12 | 12.13 | 12.15 |
| 20 | 20.94 | 20.98 |
| 30 | 32.20 | 33.08 |
| 40 | 35.45 | 52.94 |

## What the figures show

At both corners V_MEAS leaves the line first by rising above it. That is the curvature of MP3, the same bow that puts the 5 mA reading 1.06 and 1.43 percent of span below the line, carried on past the trimmed range. It is not a clip. On operating points V_S and the buffer follow the load much further. At slow_cold the slope of V_MEAS stays near its in-range value of 18 mV/mA up to about 30 mA and falls to half of it near 33 mA, with V_MEAS at about 0.73 V. At fast_hot the slope keeps growing, and V_MEAS reaches 1.05 V, close to VDDA, at 40 mA. V_MEAS never falls as the load rises, so no load up to 40 mA reads back inside the range.

On the two-bit design the trim took the lower of the two limits, rounded down to 0.308 V. It lay 21 to 22 mV above V_MEAS at 9.95 mA at both corners' chosen codes, so it flags nothing there that the range check passes. Inside 0.5 to 9.5 mA it can flag nothing on a part that meets the window row, because that row holds V_MEAS at 9.5 mA to 0.3 V. It can only take part of the 5 percent margin above 9.5 mA away from a part whose V_MEAS at 9.5 mA lies above 0.308 V less 5 percent of its span, which is 0.2985 V at a span of 190 mV.

## Limits of this run

The third design review saw 30 mA read as 21.24 mA at slow_cold, G 1 and K 3, in transient, with V_S and the buffer clipping near 0.5 V. An operating point gives every hold switch unlimited time to settle, so it cannot show a clip that comes from sampling within the window, and the clip near 0.5 V does not appear here. The transient was not run for this record. Both the review's readings (19.97 mA at 20 mA and 21.24 mA at 30 mA) lie above 9.95 mA and convert to `out_of_range` with the range check alone.

The limit is a fixed voltage, while the departure that it stands for moves with where a part's range sits. The run covers the chosen codes at two corners, without mismatch, and not the other three corners of the specification. A part trimmed at 27 C and read at 125 C reads up to 18 percent of span high at 9.5 mA, which can carry V_MEAS inside the range above 0.308 V. The limit must therefore be revisited with the temperature correction before it is applied to a part that is trimmed once.
