# measrail datasheet

measrail is an IDDT monitor macro for IHP SG13G2. It measures the 0.5 to 9.5 mA that a 1.2 V digital domain draws, from the voltage across a segment of about 1 ohm of that domain's own supply rail, and gives a held reference value and a held measurement value to a shared ADC once every 2 us. The reading is their difference, V_MEAS - V_REF, which a production trim turns into a current.

## Function

An unbalanced PMOS mirror reads the rail segment through Kelvin taps. MP1 and MP2 sit on the load end of the segment and MP3 on the supply end, smaller than MP1 by the position code K, so the current of MP3 grows with the drop across the segment. In the reference phase the mirror passes MP2's current to its output V_S, and in the measurement phase MP3's. A fold subtracts a replica current and passes the difference into the load resistor R_L, so V_S rests near 0.2 V in the reference phase and rises with the load current in the measurement phase. Two sample-and-holds keep V_REF and V_MEAS, a transmission-gate mux picks one, and a PMOS-input Miller buffer drives the ADC's 2 pF. A constant-gm bias with a temperature-flat output feeds every block.

The bias also feeds a PTAT current into a resistor string with an upper and a lower tap, so that the difference of the taps is a resistor ratio times the absolute temperature of the die. In a temperature frame a T-switch puts the tap that TEMP_TAP selects onto the measurement hold in place of V_S, and the ADC converts it through the mux and the buffer as it converts V_MEAS.

```
 VDD pad --R_pkg--+-------- shunt 1 ohm (TopMetal1) --------+-- digital domain (0.5..9.5 mA)
                  | TAP_HI                           TAP_LO |
              +---+----------------------------------------+---+
              | sense_mirror   MP3 array (K<2:0>)   MP1  MP2   |
 bias --+---->| MN1, MPX/MN2 fold, R_L (G<2:0>)  MS1..MS4    |
        |     +----------------------+-------------------------+
        |                            | V_S
        |                +-----------+-----------+
        |                |                       |
        |         sample_hold (REF)       sample_hold (MEAS) <-- temperature_switch (EN_TEMP)
        |                |                       |                        ^ VTEMP
        |                +------- tg_mux --------+                        |
        |                            |                 temperature string, tap select (TEMP_TAP)
        |                      buffer --> VOUT -- ADC (2 pF)              ^
        +-----------------------------------------------------------------+ ITEMP, IPED
 sequencer (SystemVerilog)
   in:  TEMP_REQ PD
   out: RST_REF EN_REF RST_MEAS EN_MEAS SEL_MEAS EN_TEMP TEMP_TAP to the macro
        SC TEMP_FRAME WAKE_FRAME to the ADC and its reader
```

The three-bit gain code G scales R_L, the matching fingers of the fold replica and one MP3 finger together, so that V_REF stays near 0.2 V while the span of V_MEAS changes by 1.13 to 1.14 times a step. K moves V_MEAS against V_REF by about 7 mV a step at G code 0 and 15 mV at code 7.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground |
| TAP_HI | analog in | Kelvin tap at the supply end of the segment |
| TAP_LO | analog in | Kelvin tap at the load end of the segment |
| K2, K1, K0 | digital in | position code, static during operation |
| G2, G1, G0 | digital in | gain code, static during operation |
| RST_REF, RST_MEAS | digital in | discharge one hold capacitor before it samples |
| EN_REF | digital in | close the reference hold's sampling switch |
| EN_MEAS | digital in | put the mirror in measurement mode and close the measurement hold's sampling switch |
| SEL_MEAS | digital in | mux select, 0 passes the reference hold |
| EN_TEMP | digital in | close the temperature switch, which puts the selected tap onto the measurement hold, in place of EN_MEAS |
| TEMP_TAP | digital in | tap select of the temperature string, 1 passes the upper tap, static over a temperature frame |
| PD | digital in | power-down: every branch off, both holds reset, VOUT at VSSA. Drive it from the same line as the sequencer's PD |
| VOUT | analog out | buffer output to the ADC input |

Each tap connection must have at most 5 ohm. TAP_LO carries about 90 uA and TAP_HI about 30 uA, so the tap wires must be short and wide. The sequencer's SC, TEMP_FRAME and WAKE_FRAME outputs go to the ADC and its reader and not into the macro.

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDA | 1.08 | 1.20 | 1.32 | V |
| Monitored rail, independent of VDDA | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Load current of the monitored domain | 0.5 | | 9.5 | mA |
| ADC load on VOUT | | 2 | | pF |
| Sequencer clock | | 16 | | MHz |

The segment is TopMetal1, 2.5 um wide and 139 um long. Its resistance follows the metal's sheet resistance, line width and temperature, which the gain trim absorbs.

## Frame timing

The sequencer divides the 16 MHz clock into frames of 32 ticks of 62.5 ns. The buffer passes the reference hold in the first half of the frame and the measurement hold in the second half, while the mirror samples the other capacitor.

| Ticks | SEL_MEAS | Mirror and hold | SC |
|---|---|---|---|
| 0 to 15 | 0 | RST_MEAS 1 to 2, EN_MEAS 4 to 14 | tick 2 |
| 16 to 31 | 1 | RST_REF 17 to 18, EN_REF 20 to 30 | tick 18 |

The ADC converts at each rising edge of SC, 125 ns after a select change. The conversion at tick 18 of a frame carries its V_MEAS and the conversion at tick 2 of the next frame its V_REF, and the two make one reading. After reset the sequencer gives no SC until both holds have been sampled once, so the first frame converts nothing.

The sequencer also takes the power-down input, and it marks the first frame that converts after a release for the reader.

| Port | Direction | Function |
|---|---|---|
| PD | in | power-down, asynchronous, acts at once like reset and is released through the reset synchroniser. While it is high, RST_REF and RST_MEAS are high and every other output is low |
| WAKE_FRAME | out | to the reader, high over the first frame that converts after reset or power-down |

### Power-down

You power the macro down by raising PD, on the macro and the sequencer together. Every branch of the macro then turns off, both holds are reset and VOUT sits at VSSA. The rail feeds only leakage, also with VDDA off, because a weak pull-up gated by VDDA then sets the tap domain's power-down shifter. The characteristics table gives the currents with PD high and with VDDA off at the five corners.

PD acts on the sequencer like reset. It stops the phases at once, wherever in a frame it rises, and when it falls the sequencer starts a new frame at the third clock edge and gives no SC until both holds have been sampled again. WAKE_FRAME then marks the first frame that converts. The reader flags that frame invalid and drops any V_MEAS that still waits for its V_REF, so the first valid reading is the frame after the mark. In the power_down bench that reading comes 4 frames (8 us) after PD falls, for PD entered at ticks 0, 3, 10, 16 and 17 of a frame at every corner. Its error from the settled reading is in the characteristics table.

### Temperature frames

To read the die's temperature, you raise TEMP_REQ. The sequencer then runs a pair of temperature frames, which the reader recognises by TEMP_FRAME.

| Port | Direction | Function |
|---|---|---|
| TEMP_REQ | in | temperature request, asynchronous, taken through two registers |
| EN_TEMP | out | to the macro's EN_TEMP, high in ticks 4 to 14 of a temperature frame |
| TEMP_TAP | out | to the macro's TEMP_TAP, 1 in the first frame of a pair and 0 in the second |
| TEMP_FRAME | out | to the reader, high over the whole of a temperature frame |

A request is held as pending and starts its pair at the next frame start that allows one. A request that rises in ticks 0 to 28 starts the pair at the next frame, and one that rises in ticks 29 to 31 a frame later. In both frames of the pair EN_TEMP takes the place of EN_MEAS, which stays low, and every other phase keeps its ticks.

| Ticks | SEL_MEAS | Mirror and hold | SC |
|---|---|---|---|
| 0 to 15 | 0 | RST_MEAS 1 to 2, EN_TEMP 4 to 14 | tick 2 |
| 16 to 31 | 1 | RST_REF 17 to 18, EN_REF 20 to 30 | tick 18 |

The conversion at tick 18 of the first frame carries the upper tap and that of the second frame the lower tap. V_REF is sampled and converted in both frames as usual. A pair starts no sooner than 64 frames after the start of the one before, so a request held high gives at most two temperature frames in every 64. Reset drops a pending request, and the first frame after reset is always a normal frame.

## Trim

You trim each part once, at 27 C, with the load forced to 0.5 mA and then 9.5 mA.

1. Set K to 4 and read V_MEAS at each G at both currents. Choose the G whose span (V_MEAS at 9.5 mA less V_MEAS at 0.5 mA) lies nearest 155 mV. On a tie within 0.1 mV, take the lower G.
2. At that G, read all eight K codes at both currents. Choose the code whose held values leave the most room inside 0.1 to 0.3 V, and the lower code on a tie.
3. Fit the line of V_MEAS - V_REF against current through the two points at the chosen codes, and store its slope, its intercept and V_REF (the mean of the two V_REF readings).

Read every point (one G, one K and one current) 16 times and take the mean. The trim refuses a point with fewer readings, because one reading scatters by 0.67 to 0.82 mV rms (the noise table below) and a line through single readings would carry that into every later reading of the part. Only the noiseless ngspice benches enter one reading per point.

The trim is `measrail/trim.py`. `python3 -m measrail.trim RECORD --out TRIM.json` averages a record of raw readings, trims it and writes the result. A record names its source on a line `source NAME`, opens each point with `point G K CURRENT_MA`, and lists that point's readings below it, one `VREF_V VMEAS_V` a line. The trim refuses a point with fewer than 16 readings, a repeated point, a missing code, a value that is not a number and a garbled line, and then writes nothing.

V_REF is not near 0.2 V everywhere. At the trimmed codes it lies between 0.127 and 0.239 V over the five corners with 8 mismatch samples each (trim_dc in the same run, extracted front end), and it falls with G at cold_low_shunt, where the trim picks the top G. The trim stores each part's own V_REF, so only the window matters, and both held values stay at least 12 mV inside it.

Trimmed on the noisy real-number model with 16 readings a point, every one of 200 parts at each of the five corners stays within 2 percent of span at ten currents, with a worst error of 1.54 percent at fast_hot. With one reading a point, 96.5 percent of the parts at fast_hot and 98.5 percent at hot_high_shunt do (model bench in the same run).

## Converting a reading

A reading converts to a current as

```
I = (V_MEAS - V_REF - intercept) / slope
```

A reading is valid only when its own V_REF and the V_REF of the frame before both lie within 20 mV of the stored V_REF. A monitored rail that is off holds both values near 0 V, and their zero difference would otherwise convert to a plausible current near 5 mA. A rail that is still rising gives a V_MEAS taken about 1 us before its own V_REF, which the check of the previous frame catches. A frame that WAKE_FRAME marks is invalid as well. The reader restarts there, since the first conversion after a release is a V_REF, and you drop any V_MEAS that still waits for its V_REF at that point. Discard an invalid reading.

A valid reading is out of range when it converts to more than 5 percent of span below 0.5 mA or above 9.5 mA (below 0.05 mA or above 9.95 mA), or when its V_MEAS lies above 0.306 V. Above that voltage V_MEAS leaves the trimmed line by more than 1 percent of span, and far above the range V_S and the buffer clip, so a large load would otherwise read as a smaller one. Treat an out-of-range reading as a load outside the monitor's range, not as a fault of the rail. `Trim.convert` in `measrail/trim.py` applies both checks, takes the WAKE_FRAME level at the frame's V_MEAS conversion as `wake`, and returns the status `valid`, `invalid` or `out_of_range`, with a current only for a valid reading.

### Converting a reading with temperature

A part trimmed once at 27 C drifts over temperature, because the shunt's metal rises by 3700 ppm/K and the mirror cancels only part of that. You therefore correct each reading with the die's own temperature.

The trim adds a temperature point at 27 C. You read 16 pairs of temperature frames there, and the trim stores the mean difference of the taps as D27. In operation the reader takes the tick-18 conversion of every frame with TEMP_FRAME high as a tap, the upper tap from the first frame of a pair and the lower tap from the second. Their difference D is proportional to absolute temperature, and the offsets of the hold, the mux, the buffer and the ADC cancel in it. A temperature frame gives no current reading.

A current reading uses the mean difference of the last eight complete pairs before it that are not stale, so that the noise of one pair, near 1.9 C in the model, falls by about three times. A garbled pair clears the pairs before it. The reading then converts in three steps.

| Step | Result |
|---|---|
| Raw temperature | T_raw = 300.15 K x D / D27 - 273.15 |
| Die temperature | T = T_raw + c(T_raw), where c has terms of powers 1 to 3 in (T_raw - 27) |
| Current | I = (I_app - b(T, G) x 9 mA) / g(T, G), where I_app is the current of the 27 C line and g and b are polynomials of powers 1 to 3 in (T - 27) whose terms each have a share per gain code G |

The range check applies to the corrected current and the linear limit to V_MEAS. The V_REF check comes first, then the temperature checks in the order below, and then the range check.

| Status | Condition | Current |
|---|---|---|
| `valid`, `invalid`, `out_of_range` | as in the conversion at 27 C, with the range check on the corrected current | converted only when valid |
| `temperature_invalid` | the latest pair is garbled: a tap that is not finite or lies outside 0 to 1.2 V, an upper tap not followed by a lower tap in the next frame, a lower tap first, two upper taps in a row, or T_raw outside -60 to 160 C | none |
| `temperature_missing` | no complete pair yet | none |
| `temperature_stale` | the pair's lower tap lies more than 1024 frames (2 ms) before the reading | none |
| `temperature` | the frame is itself a temperature frame | none |

A garbled pair hides the good pair before it until a new good pair arrives, so no current is ever corrected with a guessed temperature. The stale limit is far longer than the 64-frame request period and short against the die's thermal time constant. `TemperatureConversion` in `measrail/temperature.py` holds the conversion. You give it the trim with its temperature point and the coefficients, and then pass it each frame in turn.

One set of coefficients serves every part. `make temperature-coefficients` fits them and writes `measrail/temperature_coefficients.toml`. The fit was made at the processes tt, ss and ff with typical supplies, passives and shunt, on the extracted front end. The five corners of the sign-off share their processes with the fit, so the drift rows show how far the supplies, the passives, the shunt and mismatch move a part from the characterised shape, and not how far another process would.

## Electrical characteristics

Every figure below comes from one whole sign-off run, `signoff run signoff/measrail.toml` in the CI run of this design on a clean clone at commit 4c6a822. That run ended in `SIGNOFF OPEN`, because the row temperature_error_mismatch missed, and that row stands on the pending list (see below). Minimum and maximum are taken over the five corners of the specification and every mismatch sample or condition that a row holds. Where a row holds several values at the typical corner (mismatch samples, both ends of the buffer's input window, or both supply ramps), the typical column gives their range. The Netlist column says what the row's bench simulated. The temperature string and the top level are schematics in every bench, and the bias, the front end and the buffer are simulated from their extracted layouts wherever a bench holds them. The noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- begin: generated by make datasheet (measrail/datasheet.py) -->

### Characteristics over the five corners

| Characteristic | Minimum | Typical | Maximum | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|
| Whole chain at K code 4, V_MEAS span from 0.5 to 9.5 mA | 147.5 | 147.5 | 147.5 | mV | at least 120 and at most 190 | extracted bias, front end and buffer |
| Whole chain at K code 4, 5 mA reading against the line through 0.5 and 9.5 mA, share of span | 0.7371 | 1.031 | 1.263 | % | at most 5 | extracted bias, front end and buffer |
| Supply current of the macro, taps included, averaged over a frame | 237.1 | 237.1 | 237.1 | uA | at most 400 | extracted bias, front end and buffer |
| Held V_REF movement over a 0.5 to 9.5 mA load step | 0.2619 | 0.5443 | 1.107 | mV | at most 2 | extracted bias, front end and buffer |
| First full sample after a 0.5 to 9.5 mA step with 1 ns edges, error from settled, share of span | 0.001051 | 0.001356 | 0.003204 | % | at most 2 | extracted bias, front end and buffer |
| Span of V_MEAS from 0.5 to 9.5 mA at the trimmed code | 147.5 | 147.5 | 159.3 | mV | at least 120 and at most 190 | extracted bias, front end and buffer |
| Span at the trimmed code, mismatch samples, operating points | 146.3 | 146.3 to 151 | 162.7 | mV | at least 120 and at most 190 | extracted bias, front end and buffer |
| Lowest held value at the trimmed code | 0.1165 | 0.126 | 0.1271 | V | at least 0.1 | extracted bias, front end and buffer |
| Highest held value at the trimmed code | 0.2704 | 0.2735 | 0.2808 | V | at most 0.3 | extracted bias, front end and buffer |
| Lowest held value at the trimmed code, mismatch samples, operating points | 0.1158 | 0.1195 to 0.1298 | 0.1315 | V | at least 0.1 | extracted bias, front end and buffer |
| Highest held value at the trimmed code, mismatch samples, operating points | 0.2673 | 0.2673 to 0.2793 | 0.2858 | V | at most 0.3 | extracted bias, front end and buffer |
| Residual error after trim at ten evenly spaced currents, share of span | 0.7238 | 1.018 | 1.397 | % | at most 2 | extracted bias, front end and buffer |
| Held value droop over 2 us | 0.00228 | 0.01153 | 0.2822 | mV | at most 1 | schematic holds and mux, extracted bias and buffer |
| Input-referred offset of the sense pair, sigma | 0.4137 | 0.4137 | 0.4137 | mV | at most 1 | schematic mirror, extracted bias |
| Buffer settling to 0.1 percent of a full-span step into 2 pF | 35.25 | 38.25 | 47.8 | ns | at most 100 | extracted bias and buffer |
| Buffer phase margin at both ends of the input window | 73.75 | 74.96 to 76.15 | 78.61 | deg | at least 55 | extracted bias and buffer |
| Bias reference current after a supply ramp from 0 V | 8.052 | 9.835 to 9.835 | 12.02 | uA | at least 2 | extracted bias |
| Phase margin of the bias block's feedback loop | 90.54 | 90.81 | 91.67 | deg | at least 55 | extracted bias and buffer |
| Trimmed span of the model against the transistors | 0.742 | 0.8607 | 1.803 | % | at most 3 | model against extracted bias, front end and buffer |
| Failed checks of the self-checking sequencer bench | 0 | 0 | 0 |  | at most 0 | RTL and model in Icarus |
| Checks made by the self-checking sequencer bench | 5.025e+05 | 5.025e+05 | 5.025e+05 |  | at least 50 | RTL and model in Icarus |
| Unknown outputs after reset in Icarus | 0 | 0 | 0 |  | at most 0 | RTL and model in Icarus |
| Routing violations of the sequencer | 0 | 0 | 0 |  | at most 0 | routed sequencer |
| Worst setup slack of the sequencer, slow and fast corners, 5 percent derate | 41.36 | 41.36 | 41.36 | ns | at least 0 | routed sequencer |
| Worst hold slack of the sequencer, slow and fast corners, 5 percent derate | 0.123 | 0.123 | 0.123 | ns | at least 0 | routed sequencer |
| Least trimmed span over the trim sweep | 143.2 | 143.2 to 147 | 147 | mV | at least 135 | extracted bias, front end and buffer |
| Largest trimmed span over the trim sweep | 160.6 | 160.6 to 164.9 | 164.9 | mV | at most 175 | extracted bias, front end and buffer |
| Least room of the held values inside 0.1 to 0.3 V over the trim sweep | 12.35 | 12.35 to 15.44 | 15.44 | mV | at least 10 | extracted bias, front end and buffer |
| Lowest K code that the trim chose over the trim sweep | 1 | 1 to 4 | 4 |  | at least 1 | extracted bias, front end and buffer |
| Highest K code that the trim chose over the trim sweep | 3 | 3 to 6 | 6 |  | at most 6 | extracted bias, front end and buffer |
| Share of 200 parts trimmed on the noisy model, 16 readings a point, within 2 % of span of the quiet model | 1 | 1 | 1 |  | at least 0.997 | model against extracted bias, front end and buffer |
| Least converted temperature tap from -40 to 125 C at every G | 0.1049 | 0.1181 | 0.1324 | V | at least 0.1 | schematic temperature string, extracted bias, front end and buffer |
| Largest converted temperature tap from -40 to 125 C at every G | 0.267 | 0.2792 | 0.2922 | V | at most 0.3 | schematic temperature string, extracted bias, front end and buffer |
| Least slope of the tap difference from -40 to 125 C | 0.4094 | 0.4146 | 0.4201 | mV/K | at least 0.4 | schematic temperature string, extracted bias, front end and buffer |
| Least PTAT current of the temperature string from -40 to 125 C | 3.211 | 3.686 | 4.168 | uA | at least 3 | schematic temperature string, extracted bias, front end and buffer |
| Least converted temperature tap with mismatch | 0.1125 | 0.1125 to 0.1238 | 0.1238 | V | at least 0.1 | schematic temperature string, extracted bias, front end and buffer |
| Largest converted temperature tap with mismatch | 0.2747 | 0.2747 to 0.2884 | 0.2884 | V | at most 0.3 | schematic temperature string, extracted bias, front end and buffer |
| Least slope of the tap difference with mismatch | 0.4055 | 0.4055 to 0.4164 | 0.4164 | mV/K | at least 0.4 | schematic temperature string, extracted bias, front end and buffer |
| Largest change of the corrected reading from its 27 C value, -40 to 125 C, 0.5 to 9.5 mA | 0.9523 | 0.9523 | 2.748 | % | at most 3 | schematic temperature string, extracted bias, front end and buffer |
| Largest change of the corrected reading from its 27 C value, with mismatch | 0.7901 | 0.7901 to 1.97 | 1.97 | % | at most 3 | schematic temperature string, extracted bias, front end and buffer |
| Drift of the corrected reading within the stretch budget | 0.9523 | 0.9523 | 2.748 | % | at most 2 | schematic temperature string, extracted bias, front end and buffer |
| Largest error of the temperature reading after the 27 C point | 1.391 | 1.391 | 2.238 | C | at most 3 | schematic temperature string, extracted bias, front end and buffer |
| Largest error of the temperature reading, with mismatch | 0.9505 | 0.9505 to 10 | 10 | C | at most 3 | schematic temperature string, extracted bias, front end and buffer |
| Current from VDDA with PD high, whole macro | 0.003111 | 0.007814 | 0.4916 | uA | at most 1 | schematic temperature string, extracted bias, front end and buffer |
| Current from each tap with PD high | 0.00223 | 0.005901 | 0.3643 | uA | at most 0.5 | schematic temperature string, extracted bias, front end and buffer |
| Current from each tap with VDDA off and the rail on | 0.0003266 | 0.009017 | 0.3702 | uA | at most 0.5 | schematic temperature string, extracted bias, front end and buffer |
| Frames from PD falling to the first valid reading, PD entered at ticks 0, 3, 10, 16 and 17 | 4 | 4 | 4 |  | at most 10 | schematic temperature string, extracted bias, front end and buffer |
| Largest error from settled of a valid reading after wake, share of span | 1.762e-07 | 6.439e-07 | 7.437e-07 | % | at most 2 | schematic temperature string, extracted bias, front end and buffer |

### Span drift at the typical corner's codes

| Corner | Span (mV) | Against typical |
|---|---|---|
| typical | 147.5 | +0.0 % |
| slow_cold | 171.4 | +16.2 % |
| fast_hot | 124.8 | -15.4 % |
| cold_low_shunt | 95.2 | -35.5 % |
| hot_high_shunt | 221.0 | +49.8 % |

### Noise of one reading

| Corner | Noise of one reading (uV rms) |
|---|---|
| typical | 744 |
| slow_cold | 718 |
| fast_hot | 776 |
| cold_low_shunt | 668 |
| hot_high_shunt | 824 |

### Temperature figures at the five corners

| Figure | Unit | typical | slow_cold | fast_hot | cold_low_shunt | hot_high_shunt | Bench |
|---|---|---|---|---|---|---|---|
| Least converted temperature tap, every G | V | 0.1181 | 0.1266 | 0.1092 | 0.1049 | 0.1324 | temperature |
| Largest converted temperature tap, every G | V | 0.2792 | 0.283 | 0.2731 | 0.267 | 0.2922 | temperature |
| Least slope of the tap difference | mV/K | 0.4146 | 0.4094 | 0.4201 | 0.4166 | 0.4177 | temperature |
| Least PTAT current of the temperature string | uA | 3.686 | 3.211 | 4.168 | 3.372 | 4.007 | temperature |
| Largest change of the corrected reading from its 27 C value | % of span | 0.9523 | 1.333 | 2.748 | 2.597 | 0.9604 | drift |
| Largest error of the corrected reading against the load | % of span | 1.028 | 2.034 | 2.819 | 2.609 | 1.222 | drift |
| Largest error of the temperature reading | C | 1.391 | 2.229 | 2.238 | 1.788 | 2.014 | drift |
| Largest change of the uncorrected reading from its 27 C value | % of span | 17.04 | 17 | 14.81 | 14.3 | 16.94 | drift |
| Highest V_MEAS of the drift readings | V | 0.302 | 0.3006 | 0.294 | 0.2972 | 0.2943 | drift |
| Drift readings that the conversion flags |  | 0 | 0 | 0 | 0 | 0 | drift |

<!-- end: generated by make datasheet -->

The span drift table holds the chain bench's span at G 3 and K 4, the codes that the trim picks at the typical corner, at each of the five corners. The span follows the shunt metal's resistance, which rises by 3700 ppm/K, so a part trimmed once at 27 C no longer holds its span at the ends of the temperature range unless you trim it again or correct for temperature. At the other four corners the table shows 15 to 50 percent. The corners also move the process, the supplies and the shunt's sheet resistance and width, which a single part does not see after its trim, so the table bounds the drift rather than giving it for one part.

The noise of one reading is the rms noise of V_MEAS - V_REF as the model bench estimates it from `.noise`. It adds the track-mode noise of each hold, taken on the hold's own node with the hold capacitor on it and so including its kT/C, and the buffer's output noise for each of the two conversions. ngspice has no periodic noise analysis, so this is an estimate and not a simulated sampled noise.

The temperature figures table holds what the temperature and drift benches print at each corner without mismatch. The temperature bench reads both taps through the measurement hold, the mux and the buffer on operating points at every G and at -40, 27 and 125 C. The drift bench trims the part at 27 C and 1.2 V, then reads 0.5, 5 and 9.5 mA and both taps at -40, 27 and 125 C at the corner's supplies, and converts every reading with the temperature correction. The drift and error figures are shares of the 9 mA span. The flagged readings are those that the conversion would refuse, above the linear limit or outside the range once corrected, which the drift figures still include.

The temperature error with mismatch misses its row. With 8 mismatch samples at typical, the drift bench in that CI run gave a worst temperature error of 10.0 C against the limit of 3 C, with 6 of the 8 samples outside (extracted bias, front end and buffer). The best of the recorded attempts gave 7.46 C in the CI run of commit 4fb7660, with the bias simulated from its schematic. The attempts to reduce it are in the temperature mode record, section Temperature error with mismatch: attempts. The threshold offset of the bias block's core pair adds a term to the PTAT voltage that is not proportional to absolute temperature, and the single point at 27 C takes it for a gain, so the error grows with the distance from 27 C. The row stays on `signoff/pending`, which CI prints.

## Curves

![Held V_MEAS and V_REF against load current at the trimmed codes, and the residual error after trim, at the five corners. Generated by make datasheet.](datasheet/transfer.png)

![Held V_REF and V_MEAS across 0.5 to 9.5 mA load steps with 1 ns edges, at the five corners. Generated by make datasheet.](datasheet/step.png)

![Buffer output for a 160 mV input step into 2 pF at the five corners. Generated by make datasheet.](datasheet/buffer_settling.png)

![Reading error of the real-number model over a long synthetic processor-current record. Generated by make datasheet.](datasheet/record.png)

![Error of the reading against the load at 0.5, 5 and 9.5 mA from -40 to 125 C after one trim at 27 C, through the 27 C line alone (left) and corrected with the die's temperature (right), in percent of the 9 mA span, at the five corners. Drift bench, extracted bias, front end and buffer, schematic temperature string. Generated by make datasheet.](datasheet/drift.png)

![Error of the temperature reading from -40 to 125 C after the 27 C point, at the five corners. Drift bench, extracted bias, front end and buffer, schematic temperature string. Generated by make datasheet.](datasheet/temperature_error.png)

## Real-number model

`rtl/measrail_model.sv` models the macro with its pins for system simulation, with TAP_HI, TAP_LO, VDDA, VSSA and VOUT as real values. It reads the parameters of one corner from `measrail_parameters.svh` on the include path, which the model bench writes into its run folder at each corner (`signoff sim signoff/measrail.toml model --corner CORNER`). The typical corner's file and its trim result sit in `rtl/bench/typical/`. At the five corners the model's trimmed span lies within 2.0 percent of the span of the whole macro's operating points at the same codes, against a limit of 3 percent. Over a synthetic record of 100,000 readings at the typical corner (`make record`, recorded in `runs/record.md`) the reading error was -0.16 percent of span on average with a sigma of 0.68 percent and a worst case of 3.55 percent, with the model parameters of the CI run of commit 15f86c9.

## Layout

The front end (sense mirror, both holds, the mux and the temperature switch) is 83.8 um by 262.6 um, the buffer 47.9 um by 23.15 um with its power-down switch, and the bias 178.06 um by 40.64 um, as wide as its 176 um R_2. All three are drawn by `make layout` and pass DRC and LVS in their own sign-off configurations. The figures above come from the CI run of commit 4c6a822, which simulated the bias, the front end and the buffer from their extracted layouts.

The macro top places the three with the temperature path and measures 196.8 um by 312.2 um (61434 um2). Every pin lies on its left edge except VOUT on its right edge, the supplies and control inputs on metal3 and the taps and VOUT on metal4. `make lef` writes its LEF abstract. On the extracted whole macro at typical, the chain's span at position code 4 and gain code 3 is 147.3 mV, from `signoff run signoff/macro.toml` at commit 43a55af.

![measrail macro top layout](layout/measrail.png)

![front_end layout](layout/front_end.png)

![buffer layout](layout/buffer.png)

![bias layout](layout/bias.png)

## Making this datasheet

`make datasheet` redraws every plot and the generated tables from the last whole sign-off run under `build/signoff/measrail/` and the last `make record` under `build/record/`. The drift and temperature error plots and the temperature figures come from the drift and temperature benches of that run, the plots from each corner's `drift.json`. It fails when a run output that it needs is missing.
