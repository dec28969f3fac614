# Crossing runs

These figures were printed by `make crossings`, which runs the shortest bench of each block once at each crossing corner of `runs/crossings.toml`, without mismatch. They come from the schematic. CI does not run them.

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
