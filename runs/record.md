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

The parameters are the typical corner's files committed in `rtl/bench/typical/`, which `make bench-parameters` made from `signoff sim signoff/measrail.toml model --corner typical --samples 0` (tt, VDDA 1.2 V, monitored rail 1.2 V, 27 C, front end and buffer extracted). The run was `make record` with its defaults, seed 7, 100000 frames and 35225 level changes.

| Model parameter | Value |
|---|---|
| V_REF at G 0 to 3 | 0.2015, 0.2014, 0.1943, 0.1922 V |
| V_MEAS gain at K code 0, G 0 to 3 | 9.85, 14.23, 18.84, 23.43 |
| V_MEAS level at K code 0, G 0 to 3 | 0.0751, 0.0712, 0.0639, 0.0484 V |
| Sampling time constant, G 0 to 3 | 64.4, 83.5, 107.0, 131.8 ns |
| Pedestal, G 0 to 3 | -0.42, -0.38, -0.36, -0.34 mV |
| Share of the mux output taken on at a select, reference and measurement hold | 0.66 and 0.72 percent |
| Rail on from TAP_LO | 1.009 V |
| Noise of one held V_REF and V_MEAS | 477 and 462 uV rms |
| Buffer gain, offset, time constant and noise | 0.9929, 2.1 mV, 5.36 ns, 262 uV rms |

| Trim | Value |
|---|---|
| G and K codes | 1 and 4 |
| Slope | 15.880 mV/mA |
| Intercept | -82.654 mV |
| Stored V_REF | 0.20168 V |

It printed:

```
True current: the load current as the measurement hold opens (EN_MEAS falls)
Error: converted reading less true current, as a share of the 9 mA span
readings = 100000
valid = 99988
error_mean_pct = -0.3950
error_sigma_pct = 0.6120
error_worst_pct = -2.9509 (frame 39352)
invalid = 12 (frames 1, 40002-40012)
rail off in frames 40002-40011; the first frame has no V_REF before it
invalid_unexpected = 0
valid_with_rail_off = 0
```

The whole run took 3 min 21 s, beside a sign-off run on the same machine, and an earlier run with the same two files alone took 2 min 45 s and printed the same figures. The twelve invalid readings are the first frame, which has no V_REF before it, the ten frames with the rail off, and the frame after them, whose V_REF before it was taken with the rail off. No reading taken with the rail off was valid.

The error holds the mirror's curvature, which the two-point trim leaves in place (the transient trim bench gives a residual of 1.0 percent of span at typical on the transistors), and the reading noise of 0.76 mV rms that the model bench estimates at typical, about 0.53 percent of the 143 mV span. Most of the record is idle near 1 mA, which sets the mean.
