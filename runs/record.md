# Processor-current record

`make record` runs the real-number model with the sequencer in Icarus over a long synthetic record of the current that the digital domain draws. It converts every frame with the product trim and the temperature correction, as `measrail/temperature.py` does, and compares each valid reading with the true current and each temperature pair with the die temperature. CI does not run it.

## How to run it

```
make record PARAMETERS=FOLDER
```

`PARAMETERS` names the folder that holds `measrail_parameters.svh` and `measrail_trim.svh`, and defaults to `rtl/bench/typical`. The model bench writes both files for its corner into its run folder. The command behind the target is `python3 -m measrail.record --parameters FOLDER`, which also takes `--frames` (default 100000) and `--seed` (default 7).

The record starts idle and then alternates idle stretches of 0.5 to 1.5 mA, about 60 us long, with bursts of about 30 us, in which the current steps every 1 to 8 us to a level between 3 and 9.5 mA. Each step is a 1 ns edge. At 40 percent of the record the monitored rail goes to 0 V with its load for ten frames, and comes back idle. The same seed draws the record and the model's noise.

The die starts at 27 C, rises to 125 C at 30 percent of the record, falls to -40 C at 80 percent and returns to 27 C at the end, in steps every 32 frames. The taps follow the shunt's tap line at the die temperature. A temperature request rises every 64 frames, so a pair of temperature frames follows every 64 frames. Every frame is converted with the temperature correction of `measrail/temperature.py`, the committed coefficients and the trim's temperature point D27.

The true current of a frame is the load current as its measurement hold opens, when EN_MEAS falls, and the true temperature of a pair is the die temperature as its lower tap's hold opens. A reading's error is its corrected current less the true current, as a share of the 9 mA span. The uncorrected error is that of the 27 C line alone, over the frames that it flags valid.

## Typical corner

The parameters are the typical corner's files committed in `rtl/bench/typical/`, copied from the model bench at typical (tt, VDDA 1.2 V, monitored rail 1.2 V, 27 C) of the CI run of commit 15f86c9. That bench simulated the bias, the front end and the buffer from their extracted layouts, with capacitance only, and the temperature string from its schematic. The record run was `make record` with its defaults, seed 7, 100000 frames and 35225 level changes, on the real-number model.

| Model parameter | Value |
|---|---|
| V_REF at G 0 to 7 | 0.1997, 0.1971, 0.1952, 0.1924, 0.1896, 0.1861, 0.1828, 0.1786 V |
| V_MEAS gain at K code 0, G 0 to 7 | 9.83, 11.15, 12.73, 14.41, 16.54, 18.76, 21.15, 23.95 |
| V_MEAS level at K code 0, G 0 to 7 | 0.0744, 0.0706, 0.0676, 0.0640, 0.0692, 0.0662, 0.0634, 0.0615 V |
| Sampling time constant, G 0 to 7 | 64.3, 68.3, 76.6, 85.3, 95.3, 106.8, 119.7, 134.3 ns |
| Pedestal, G 0 to 7 | -0.417, -0.415, -0.412, -0.412, -0.411, -0.411, -0.409, -0.404 mV |
| Share of the mux output taken on at a select, reference and measurement hold | 0.66 and 0.72 percent |
| Rail on from TAP_LO | 1.009 V |
| Noise of one held V_REF and V_MEAS | 454 and 463 uV rms |
| Buffer gain, offset, time constant and noise | 0.9930, 2.1 mV, 5.54 ns, 257 uV rms |
| Upper tap at 27 C, slope and curvature | 0.23860 V, 0.4058 mV/K, 0.15 uV/K^2 |
| Lower tap at 27 C, slope and curvature | 0.11784 V, -0.0137 mV/K, 0.03 uV/K^2 |
| Change of the gain of V_MEAS - V_REF at G 3 | -0.169 percent/K, 4.0e-6 /K^2 |

| Trim | Value |
|---|---|
| G and K codes | 3 and 4 |
| Slope | 16.234 mV/mA |
| Intercept | -73.986 mV |
| Stored V_REF | 0.19282 V |
| D27, 16 pairs of the quiet model | 119.004 mV |

It printed:

```
True current: the load current as the measurement hold opens (EN_MEAS falls)
True temperature: the die temperature as the lower tap's hold opens (EN_TEMP falls)
Error: corrected reading less true current, as a share of the 9 mA span
readings = 100000
valid = 96864
error_mean_pct = -0.1555
error_sigma_pct = 0.6781
error_worst_pct = 3.5502 (frame 34004)
temperature_pairs = 1563
temperature_error_mean_c = 0.2519
temperature_error_sigma_c = 1.1446
temperature_error_worst_c = 3.6188
uncorrected_error_mean_pct = -0.1058
uncorrected_error_worst_pct = 16.6305
valid = 96864
invalid = 10 (frames 1, 40004-40012)
out_of_range = 0
temperature_invalid = 0
temperature_missing = 0
temperature_stale = 0
temperature = 3126
rail off in frames 40004-40011; the first frame has no V_REF before it
invalid_unexpected = 0
out_of_range_unexpected = 0
temperature_missing_unexpected = 0
temperature_garbled_or_stale = 0
valid_with_rail_off = 0
```

`make record` exited with status 0. Icarus took 2973 s, at the lowest priority beside a whole CI run, so that time says little about the record's own cost.

The ten invalid readings are the first frame, which has no V_REF before it, and the frames with the rail off and the one after them. Every current reading after the first pair had a temperature. No pair was garbled or stale, so the conversion never had to clear its pairs.

No frame was out of range. The run before the K fingers were split, with G 3 and K 5, flagged 25 frames around the 125 C peak at 30 percent of the record, where the die was above about 110 C, the load at 9.4 to 9.5 mA and the uncorrected V_MEAS past the linear limit of 0.306 V. The trim now picks K 4, and the line's intercept lies 4.9 mV lower, which keeps the hot top of the range below that limit.

Each temperature is now the mean D of the last eight pairs, which spans about 1 ms at one request in 64 frames. The temperature error has a sigma of 1.14 C and a worst of 3.62 C, against 1.88 C and -6.11 C for one pair per temperature in the earlier run. Averaging cuts the noise of one pair by about three times, but the die in the record ramps about 330 K in 200 ms, far faster than a real die, and eight pairs lag that ramp by about 0.8 C. The lag reads low while the die heats and high while it cools. As the record spends about as long on each at about the same rate, the lag largely cancels in the mean of +0.25 C and shows in the sigma instead. On a real die, which moves far more slowly, the lag would be much smaller.

The temperature error moves the corrected current through the gain correction, and together with the reading noise it gives a mean corrected error of -0.16 percent of span, a sigma of 0.68 percent and a worst of 3.55 percent. The worst lies in frame 34004, on the way down from the hot end of the ramp. The 27 C line alone reads up to 16.6 percent of span off over the ramp.
