# Processor-current record

`make record` runs the real-number model with the sequencer in Icarus over a long synthetic record of the current that the digital domain draws. It converts every frame with the product trim, as `measrail/trim.py` does, and compares each valid reading with the true current. CI does not run it.

## How to run it

```
make record PARAMETERS=FOLDER
```

`PARAMETERS` names the folder that holds `measrail_parameters.svh` and `measrail_trim.svh`, and defaults to `rtl/bench/typical`. The model bench writes both files for its corner into its run folder. The command behind the target is `python3 -m measrail.record --parameters FOLDER`, which also takes `--frames` (default 100000) and `--seed` (default 7).

The record starts idle and then alternates idle stretches of 0.5 to 1.5 mA, about 60 us long, with bursts of about 30 us, in which the current steps every 1 to 8 us to a level between 3 and 9.5 mA. Each step is a 1 ns edge. At 40 percent of the record the monitored rail goes to 0 V with its load for ten frames, and comes back idle. The same seed draws the record and the model's noise.

The true current of a frame is the load current as its measurement hold opens, when EN_MEAS falls. A reading's error is its converted current less the true current, as a share of the 9 mA span.

## Typical corner

The parameters are the typical corner's files committed in `rtl/bench/typical/`, which `make bench-parameters` made from `signoff sim signoff/measrail.toml model --corner typical --samples 0 -j 2` (tt, VDDA 1.2 V, monitored rail 1.2 V, 27 C). That run simulated the front end and the buffer from their extracted layouts with the gain trim's three bits, and the bias from its schematic. The record run was `make record` with its defaults, seed 7, 100000 frames and 35225 level changes, on the real-number model.

| Model parameter | Value |
|---|---|
| V_REF at G 0 to 7 | 0.2014, 0.1988, 0.1969, 0.1941, 0.1912, 0.1878, 0.1844, 0.1802 V |
| V_MEAS gain at K code 0, G 0 to 7 | 9.85, 11.25, 12.76, 14.54, 16.51, 18.69, 21.15, 23.90 |
| V_MEAS level at K code 0, G 0 to 7 | 0.0751, 0.0711, 0.0684, 0.0645, 0.0607, 0.0564, 0.0524, 0.0494 V |
| Sampling time constant, G 0 to 7 | 64.4, 68.4, 76.2, 85.0, 95.0, 106.4, 119.3, 133.8 ns |
| Pedestal, G 0 to 7 | -0.41, -0.40, -0.39, -0.38, -0.37, -0.36, -0.35, -0.34 mV |
| Share of the mux output taken on at a select, reference and measurement hold | 0.66 and 0.73 percent |
| Rail on from TAP_LO | 1.009 V |
| Noise of one held V_REF and V_MEAS | 479 and 467 uV rms |
| Buffer gain, offset, time constant and noise | 0.9929, 2.1 mV, 5.36 ns, 262 uV rms |

| Trim | Value |
|---|---|
| G and K codes | 3 and 4 |
| Slope | 16.230 mV/mA |
| Intercept | -81.283 mV |
| Stored V_REF | 0.19447 V |

It printed:

```
True current: the load current as the measurement hold opens (EN_MEAS falls)
Error: converted reading less true current, as a share of the 9 mA span
readings = 100000
valid = 99988
error_mean_pct = -0.3969
error_sigma_pct = 0.6061
error_worst_pct = -2.9309 (frame 39352)
invalid = 12 (frames 1, 40002-40012)
out_of_range = 0
rail off in frames 40002-40011; the first frame has no V_REF before it
invalid_unexpected = 0
out_of_range_unexpected = 0
valid_with_rail_off = 0
```

The whole run took about 2 min 30 s. The twelve invalid readings are the first frame, which has no V_REF before it, the ten frames with the rail off, and the frame after them, whose V_REF before it was taken with the rail off. No reading taken with the rail off was valid, and no reading was out of range.

The error holds the mirror's curvature, which the two-point trim leaves in place, and the reading noise of 0.77 mV rms that the model bench estimates at typical, about 0.52 percent of the 147 mV span. Most of the record is idle near 1 mA, which sets the mean.
