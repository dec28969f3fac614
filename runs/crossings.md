# Crossing runs

These figures were printed by `make crossings`, which runs the shortest bench of each block once at each crossing corner of `runs/crossings.toml`, without mismatch. CI does not run them.

## Three-bit gain trim

These runs use the design with three G bits. The front end and the buffer are simulated from their extracted layouts and the bias block from its schematic. Operating points see no difference between the extracted and the schematic front end, because the extraction adds capacitance only.

`signoff sim runs/crossings.toml trim_dc --corner slow_hot_low_supply,fast_hot_high_supply,fast_cold_low_supply --samples 0` printed:

| Figure | Limit | slow_hot_low_supply | fast_hot_high_supply | fast_cold_low_supply |
|---|---|---|---|---|
| trim_dc span (mV) at the chosen codes | 120 to 190 | 150.5 (G 0, K 4) | 158.9 (G 0, K 6) | 156.2 (G 7, K 3) |
| trim_dc lowest held value (V) | at least 0.1 | 0.128 | 0.122 | 0.120 |
| trim_dc highest held value (V) | at most 0.3 | 0.279 | 0.281 | 0.276 |

The other blocks did not change, so their crossing figures below still stand.

### The tie between two gain codes

The corner tie_high_shunt is the condition between the corners where the two-bit gain trim landed on a tie (tt, 27 C, 1.2 V on both supplies, 21 mohm/sq and -0.3 um). `signoff sim runs/crossings.toml trim_dc --corner tie_high_shunt --samples 8` printed G 1 or 2, K 4 or 5, spans of 147.0 to 164.1 mV and held values from 0.115 to 0.280 V over the eight mismatch samples. The plan's budgets (135 to 175 mV, 10 mV of room, K never 0 or 7) hold there. The two-bit design gave spans down to 129.6 mV and a highest held value of 0.2935 V at the same condition.

### Trim sweep at the five corners

`signoff sim signoff/measrail.toml trim_sweep --corner typical,slow_cold,fast_hot,cold_low_shunt,hot_high_shunt --samples 0` ran the product trim over the shunt resistances of each corner, stepped by 1 percent of the corner's own shunt, wherever the span at G code 3 and K code 4 lay between 90 and 230 mV. CI runs the same bench at typical only, with 8 mismatch samples.

| Corner | Points | Least and largest span (mV) | Least room (mV) | K codes | G codes |
|---|---|---|---|---|---|
| typical | 90 | 145.2 to 164.7 | 14.6 | 3 to 5 | 0 to 7 |
| slow_cold | 74 | 145.3 to 163.2 | 15.3 | 3 to 5 | 0 to 7 |
| fast_hot | 92 | 147.0 to 166.5 | 12.5 | 3 to 6 | 0 to 7 |
| cold_low_shunt | 71 | 145.6 to 164.5 | 13.3 | 3 to 5 | 3 to 7 |
| hot_high_shunt | not finished | | | | |

At hot_high_shunt the bench did not finish within its time limit. Every point of its DC sweeps fell back to gmin and source stepping, so one sweep of 108 resistances took 3.4 minutes where typical takes seconds, and the sixteen sweeps of the gain search ran past the limit. The trim_dc rows, which read the same circuit on operating points, pass at that corner. The failure note trim-sweep-hot-convergence describes it.

### Cascode headroom

`signoff sim runs/crossings.toml cascodes --corner slow_cold --schematic --samples 0` prints V_DS less V_DSAT of each mirror cascode on operating points of the whole macro at slow_cold, where the monitored rail is 1.08 V, at G codes 0 and 7, K codes 0 and 7, 0.5 and 9.5 mA and in both modes. It runs the schematic, whose device names it reads. Every cascode stays saturated.

| Cascode | Least room (mV) | Where |
|---|---|---|
| MPC1 | 229.8 | every case within 3 mV |
| MPC2 | 68.2 | G 0, reference mode, 9.5 mA |
| MPC3 | 59.6 | G 0, K 7, measurement mode, 9.5 mA |
| MPCX | 328.7 | G 7, 9.5 mA |
| MNC1 | 260.4 | 9.5 mA |
| MNC2 | 259.4 | G 7, K 0, measurement mode, 0.5 mA |

## Five-corner design with the two-bit gain trim

The figures of this section were printed for the design with two G bits. The front end and the buffer are simulated from their extracted layouts, and the bias block, the holds and the mux of the hold bench from their schematics.

| Corner | Process and passives | VDDA and rail | Temperature | Shunt |
|---|---|---|---|---|
| slow_hot_low_supply | ss, bcs | 1.08 V, 1.08 V | 125 C | 21 mohm/sq, -0.3 um |
| fast_hot_high_supply | ff, wcs | 1.32 V, 1.32 V | 125 C | 21 mohm/sq, -0.3 um |
| fast_cold_low_supply | ff, wcs | 1.08 V, 1.08 V | -40 C | 15 mohm/sq, +0.1 um |

| Figure | Limit | slow_hot_low_supply | fast_hot_high_supply | fast_cold_low_supply |
|---|---|---|---|---|
| trim_dc span (mV) at the chosen codes | 120 to 190 | 149.4 (G 0, K 3) | 158.7 (G 0, K 6) | 153.1 (G 3, K 4) |
| trim_dc lowest held value (V) | at least 0.1 | 0.121 | 0.122 | 0.123 |
| trim_dc highest held value (V) | at most 0.3 | 0.271 | 0.281 | 0.276 |
| hold droop (mV) | at most 1 | 0.046 | 0.263 | 0.013 |
| buffer_step settling (ns) | at most 100 | 36.5 | 39.9 | 41.9 |
| buffer_loop phase margin, worse of 0.1 and 0.3 V (deg) | at least 55 | 73.7 | 76.5 | 75.9 |
| startup bias current, 1 and 100 us ramps (uA) | at least 2 | 11.93 | 8.22 | 8.14 |
| bias_loop phase margin (deg) | at least 55 | 92.4 | 92.9 | 91.1 |

Every block works and meets its row at the three crossings. The transient trim, the step bench and the mirror offset were not run there.

## Rail off and rail ramping

`make rail` (that is `signoff sim runs/crossings.toml rail --corner typical`) runs the whole macro with its sequencer at K code 4. The run below was made with the two-bit design at its G code 1, which has the gain of the present G code 3, and it was not repeated for the three-bit design. It first stores V_REF from a run with the rail up at 0.5 mA, as the trim does, then converts frames with the monitored rail held at 0 V while VDDA is up, and with the rail ramping from 0 to 1.2 V over three frames. The domain is a resistor that draws 0.5 mA at the full rail. A frame is valid only when its own V_REF and the V_REF of the frame before lie within 20 mV of the stored 0.2010 V. The front end and the buffer are extracted, and the bias is a schematic.

| Case and frame | Rail at V_MEAS (V) | V_MEAS (V) | Rail at V_REF (V) | V_REF (V) | Flag |
|---|---|---|---|---|---|
| off, frames 1 to 3 | 0.000 | 0.0123 | 0.000 | 0.0125 | invalid |
| ramp, frame 1 | 0.184 | 0.0123 | 0.384 | 0.0125 | invalid |
| ramp, frame 2 | 0.584 | 0.0124 | 0.784 | 0.1468 | invalid |
| ramp, frame 3 | 0.984 | 0.1243 | 1.184 | 0.2011 | invalid |
| ramp, frames 4 to 6 | 1.200 | 0.1261 | 1.200 | 0.2010 | valid |

It printed `frames = 9` and `invalid_frames = 6`. With the rail at 0 V both held values sit near 12 mV, and their zero difference would have converted to a plausible current. Frame 3 took its V_REF after the rail had settled but its V_MEAS at 0.98 V, 1.8 mV low. The V_REF of frame 2 fails the rule, so frame 3 is flagged as well.

## Earlier crossings, before the gain trim

These figures were printed before the gain trim and the line width delta by `make crossings`, which runs the shortest bench of each block once at each crossing corner of `runs/crossings.toml`, without mismatch. They come from the schematic. CI does not run them.

| Corner | Process | VDDA | Temperature | rsh_shunt |
|---|---|---|---|---|
| slow_hot | ss, wcs | 1.08 V | 125 C | 18 mohm/sq |
| fast_cold_low | ff, bcs | 1.08 V | -40 C | 18 mohm/sq |
| shunt_low_cold | tt, typ | 1.20 V | -40 C | 15 mohm/sq |
| shunt_high_hot | tt, typ | 1.20 V | 125 C | 21 mohm/sq |

| Figure | Limit | slow_hot | fast_cold_low | shunt_low_cold | shunt_high_hot |
|---|---|---|---|---|---|
| trim_dc span (mV) at the chosen code | 120 to 190 | 178.8 (code 2) | 119.3 (code 6), missed | 107.7 (code 6), missed | 201.4 (code 1), missed |
| trim_dc lowest held value (V) | at least 0.1 | 0.111 | 0.136 | 0.144 | 0.099, missed |
| trim_dc highest held value (V) | at most 0.3 | 0.290 | 0.255 | 0.252 | 0.3004, missed |
| hold droop (mV) | at most 1 | 0.038 | 0.019 | 0.008 | 0.094 |
| buffer_step settling (ns) | at most 100 | 43.1 | 32.1 | 36.0 | 36.1 |
| buffer_loop phase margin (deg) | at least 55 | 76.3 | 74.4 | 75.7 | 75.4 |
| startup bias current (uA) | at least 2 | 9.48 | 10.12 | 9.95 | 9.86 |

The span misses at three crossings, and at shunt_high_hot no code keeps both held values in the window. The cause and the fix in reserve are described under "Span outside its row at the shunt crossings" in the failure notes. The transient trim, the step bench and the mirror offset were not run at the crossings.
