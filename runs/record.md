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

The parameters are the typical corner's files committed in `rtl/bench/typical/`, which `make bench-parameters SIM_OPTIONS=--schematic` made from `signoff sim signoff/measrail.toml model --corner typical --samples 0 -j 2 --schematic` (tt, VDDA 1.2 V, monitored rail 1.2 V, 27 C). That run simulated the bias, the front end and the buffer from their schematics, because the front end's layout is being redrawn. The files are to be remade on the extracted front end once the layout lands. The record run was `make record` with its defaults, seed 7, 100000 frames and 35225 level changes, on the real-number model.

| Model parameter | Value |
|---|---|
| V_REF at G 0 to 7 | 0.1998, 0.1972, 0.1953, 0.1925, 0.1897, 0.1862, 0.1829, 0.1787 V |
| V_MEAS gain at K code 0, G 0 to 7 | 9.83, 11.20, 12.74, 14.41, 16.40, 18.60, 20.97, 23.77 |
| V_MEAS level at K code 0, G 0 to 7 | 0.0745, 0.0705, 0.0676, 0.0641, 0.0602, 0.0561, 0.0521, 0.0489 V |
| Sampling time constant, G 0 to 7 | 64.5, 67.0, 74.4, 83.4, 93.1, 104.2, 116.7, 130.8 ns |
| Pedestal, G 0 to 7 | -0.39, -0.38, -0.36, -0.34, -0.32, -0.30, -0.28, -0.25 mV |
| Share of the mux output taken on at a select, reference and measurement hold | 0.56 and 0.57 percent |
| Rail on from TAP_LO | 1.009 V |
| Noise of one held V_REF and V_MEAS | 476 and 464 uV rms |
| Buffer gain, offset, time constant and noise | 0.9930, 2.1 mV, 5.16 ns, 262 uV rms |
| Upper tap at 27 C, slope and curvature | 0.23872 V, 0.4068 mV/K, 0.16 uV/K^2 |
| Lower tap at 27 C, slope and curvature | 0.11789 V, -0.0133 mV/K, 0.03 uV/K^2 |
| Change of the gain of V_MEAS - V_REF at G 3 | -0.168 percent/K, 4.0e-6 /K^2 |

| Trim | Value |
|---|---|
| G and K codes | 3 and 5 |
| Slope | 16.363 mV/mA |
| Intercept | -69.019 mV |
| Stored V_REF | 0.19298 V |
| D27, 16 pairs of the quiet model | 119.264 mV |

It printed:

```
True current: the load current as the measurement hold opens (EN_MEAS falls)
True temperature: the die temperature as the lower tap's hold opens (EN_TEMP falls)
Error: corrected reading less true current, as a share of the 9 mA span
readings = 100000
valid = 96822
error_mean_pct = -0.2198
error_sigma_pct = 0.8268
error_worst_pct = 4.0364 (frame 79512)
temperature_pairs = 1563
temperature_error_mean_c = 0.2931
temperature_error_sigma_c = 1.8837
temperature_error_worst_c = -6.1058
uncorrected_error_mean_pct = -0.1911
uncorrected_error_worst_pct = 16.0087
valid = 96822
invalid = 10 (frames 1, 40004-40012)
out_of_range = 42 (frames 28127-28128, 28376-28379, 28553, 28681-28682, 29167-29168, 29170, 29662-29665, 29810, 29812, 29865-29866, 30238-30239, 31083-31084, 31275, 31509-31510, 31681, 32105-32106, 32289-32291, 32306-32308, 32541, 32547, 33084, 33086, 33587, 34004)
temperature_invalid = 0
temperature_missing = 0
temperature_stale = 0
temperature = 3126
rail off in frames 40004-40011; the first frame has no V_REF before it
invalid_unexpected = 0
out_of_range_unexpected = 42
temperature_missing_unexpected = 0
temperature_garbled_or_stale = 0
valid_with_rail_off = 0
```

The whole run took about 3 min 5 s, and `make record` exited with status 1 because of the 42 out-of-range frames.

The ten invalid readings are the first frame and the frames with the rail off and the one after them. Every current reading after the first pair had a temperature, and no pair was garbled or stale.

The 42 out-of-range frames all lie while the die is above about 110 C, at loads of 9.4 to 9.5 mA. There the uncorrected V_MEAS rises past the linear limit of 0.306 V (0.3060 to 0.3073 V), so the conversion flags them as it should. The record's check expects out-of-range frames only next to the rail being off, and so counts them as unexpected. Whether the linear limit or the record's expectation should change is open.

Each pair is one temperature reading, and its D carries the noise of two held values and two conversions, about 0.75 mV rms on 119 mV. That is about 1.9 C rms at 27 C, the sigma of the temperature error. Through the gain correction it also moves the corrected current, and together with the reading noise it gives the worst corrected error of 4.0 percent of span. The 27 C line alone reads up to 16 percent of span off over the ramp.
