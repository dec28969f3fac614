# measrail

measrail is an IDDT monitor macro for IHP SG13G2. It measures the 0.5 to 9.5 mA that a 1.2 V digital domain draws, from the voltage across a 1 ohm segment of that domain's own supply rail, and its own temperature, from a PTAT resistor string, so that one trim at 27 C holds the reading from -40 to 125 C. An unbalanced PMOS mirror reads the segment through Kelvin taps and turns the drop into a voltage V_S near ground. Two sample-and-holds keep a reference value and a measurement value, a transmission-gate mux picks one, and a PMOS-input Miller buffer drives a shared ADC, which converts both values once every 2 us. The reading is V_MEAS - V_REF. A production trim picks the gain code G and the position code K, fits slope and intercept, and stores V_REF, so that a reading from a rail that is off is flagged instead of converted.

```
 VDD pad --R_pkg--+-------- shunt 1 ohm (TopMetal1) --------+-- digital domain (0.5..9.5 mA)
                  | TAP_HI                           TAP_LO |
              +---+----------------------------------------+---+
              | sense_mirror   MP3 array (K<2:0>)   MP1  MP2   |
 bias ------->| MN1, MPX/MN2 fold, R_L (G<2:0>)  MS1..MS4    |
              +----------------------+-------------------------+
                                     | V_S
                         +-----------+-----------+
                  sample_hold (REF)       sample_hold (MEAS)
                         +------- tg_mux --------+     temperature string (ITEMP, IPED)
                                     |                  taps --TEMP_TAP--> VTEMP --EN_TEMP--> MEAS hold
                               buffer --> VOUT -- ADC (2 pF)
 sequencer (SystemVerilog): RST_REF EN_REF RST_MEAS EN_MEAS SEL_MEAS SC, EN_TEMP TEMP_TAP TEMP_FRAME, WAKE_FRAME
```

## How it works

MP1 is a diode on TAP_LO fed by the cascoded sink MN1 (I1 = 30 uA). MP2 equals MP1 and also sits on TAP_LO, so its current is I1 whatever the load draws. MP3 sits on TAP_HI and is smaller than MP1 by K, so its current grows with the shunt drop. All three share an n-well tied to TAP_HI. Between sampling windows and while EN_REF is high, MP2 feeds the fold node and V_S rests at V_REF. While EN_MEAS is high, MP3 feeds it instead. The copy that is not in use goes to a dump node near 0.2 V, which is also the park level of the hold switches, so the tap currents never change.

The fold sink MN2 copies MPX, a replica of MP2 with about 0.8 of its width. Only the difference, 2 to 7 uA, passes through a PMOS common-gate device into R_L, so V_REF is R_L times that share of I1, near 0.2 V. A load step moves TAP_LO, and with it the currents of MP2 and MPX alike, but MN2's copy of MPX arrives through the gate node of the MNX mirror and so comes late. A 2 pF capacitor on MP2's side of the steering switches delays MP2's current into the fold by about as much, so the two disturbances meet at the fold together and the reference hold keeps little of them wherever in the EN_REF window the step lands. The bias current of the mirror is flat over temperature and scales with 1/R of rppd, so the levels are resistor and unit ratios, and gm/I of MP3 falls with temperature while the shunt metal's resistance rises. The gain from shunt drop to V_S is near 17 at G code 3.

The span still follows the shunt's sheet resistance, line width and temperature, so the three-bit gain trim G scales it. G is decoded into seven thermometer lines, and each line switches an R_L segment, an MPX finger and an MP3 finger together. R_L runs from about 27 kohm at G code 0 to 60 kohm at code 7 in eight straight segments, MPX grows so that R_L times the current share and with it V_REF stay near 0.2 V, and the MP3 finger keeps the K code that centres V_MEAS near the middle of its range. The MP3 fingers narrow from 0.5 um at the first step to 0.3 um at the last, because the centring slope falls as R_L grows. The fourth is wider, 0.63 um, because it also takes over the share of code 3.5 that the K fingers' low-gain parts give up from that step on. Each step scales the span by 1.13 to 1.14 times, 2.43 times over the eight codes (trim_dc at typical on the schematic printed spans of 100.6 to 244.1 mV at K code 4). Each K finger is split in two, and its low-gain part conducts only below G code 4, so that the K step stays near 10 mV while R_L more than doubles. K moves V_MEAS by 8.3 to 12.0 mV a step below G code 4 and by 10.2 to 14.8 mV from code 4 on (operating points of every G and K at typical on the schematic, recorded in runs/sweep-room.md). The low-gain parts' switches take ST4, the other side of the T4 shifter, as their gate. K0 and K1 are stacks of 1 um long devices, because a narrow finger's share of the unit current changes with temperature, and each K code would then drift its own way. Every finger switch on TAP_HI or TAP_LO takes its gate from a cross-coupled level shifter supplied by TAP_HI, so an off finger stays off with VDDA at 1.08 V under a rail at 1.32 V.

The temperature path is a cell of its own, temperature. The bias gives it ITEMP, a cascoded copy of five PTAT units of its core (about 4.7 uA at 27 C), and IPED, six CTAT units (about 9 uA). ITEMP crosses R_A from the upper tap to the lower tap, and both currents cross R_P to VSSA. The difference of the taps is R_A / R_B times U_T ln 8, a resistor ratio times absolute temperature, near 120 mV at 27 C and 0.42 mV/K, and the pedestal holds the lower tap near 0.12 V, so both taps stay inside the buffer's 0.1 to 0.3 V. TEMP_TAP selects a tap onto the line VTEMP, and in a temperature frame EN_TEMP closes a T-switch in front_end that puts VTEMP onto the measurement hold in place of V_S. The bias core's MP1 is cascoded, so that the core current no longer follows VDDA.

PD turns every branch off. The bias holds its PMOS gate lines at VDDA and its NMOS gate lines at VSSA, holds its start-up node low and opens R_B and R_2 at their ground ends, so that no branch sees the whole supply across a single off device. IMIR goes to VSSA, which turns the mirror's sinks off, and IBUF to VDDA, which turns the buffer's sources off, and a switch takes VOUT to VSSA. In the mirror, VCN goes to VSSA and the mirror gate G to TAP_LO through a switch driven by a power-down level shifter on TAP_HI, so MP1, MP2, MP3 and MPX are off and no node of the tap domain floats. With VDDA off that shifter's inputs are both low, and a weak pull-up gated by VDDA sets it to the power-down state, so the rail still feeds only leakage. The sequencer holds both hold resets high while PD is high.

The sequencer runs from the 16 MHz bench clock in frames of 32 ticks (2 us). The buffer passes the reference in ticks 0 to 15 and the measurement in ticks 16 to 31, and SC asks the ADC to convert 125 ns after each select change.

| Ticks | SEL_MEAS | Mirror and hold | SC |
|---|---|---|---|
| 0 to 15 | 0 | RST_MEAS 1 to 2, EN_MEAS 4 to 14 | tick 2 |
| 16 to 31 | 1 | RST_REF 17 to 18, EN_REF 20 to 30 | tick 18 |

After reset the sequencer gives no SC until both holds have been sampled once.

The sequencer also runs temperature frames on request, and it follows the power-down input. These ports go to the temperature path of the macro and to the ADC's reader.

| Port | Direction | Function |
|---|---|---|
| TEMP_REQ | in | temperature request, asynchronous, taken through two registers |
| PD | in | power-down, asynchronous, acts at once like reset and is released through the reset synchroniser. While it is high, RST_REF and RST_MEAS are high and every other output is low |
| EN_TEMP | out | closes the measurement hold onto a temperature tap in ticks 4 to 14 of a temperature frame, in place of EN_MEAS |
| TEMP_TAP | out | tap of the temperature frame, 1 for the upper tap and 0 for the lower, static over the frame |
| TEMP_FRAME | out | high over the whole of a temperature frame, so that the reader takes the conversion at tick 18 as a tap |
| WAKE_FRAME | out | high over the first frame that converts after reset or power-down, so that the reader restarts there and flags that frame invalid |

A request sets a pending flag, and a pending request starts a pair of temperature frames at the next frame start that allows one. The first frame of the pair converts the upper tap in its V_MEAS slot and the second the lower tap, and both convert V_REF as usual. EN_MEAS stays low in both, and every other phase keeps its ticks. A request that rises in ticks 0 to 28 of a frame starts its pair at the next frame, and one that rises in ticks 29 to 31 starts it a frame later. A pair starts no sooner than 64 frames after the start of the one before, so a request held high gives two temperature frames in every 64. Reset drops a pending request, the first frame after reset is always a normal frame, and a request still high after reset gives a pair in frames 1 and 2.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V analog supply and ground |
| TAP_HI, TAP_LO | analog in | Kelvin taps at the supply end and the load end of the shunt, each connected through at most 5 ohm |
| K[2:0] | digital in | trim code of the MP3 array, static during operation |
| G[2:0] | digital in | gain trim code of R_L, MPX and MP3, static during operation |
| RST_REF, RST_MEAS | digital in | discharge one hold capacitor before it samples |
| EN_REF, EN_MEAS | digital in | close that hold's sampling switch; EN_MEAS also puts the mirror in measurement mode |
| SEL_MEAS | digital in | mux select (0 passes the reference hold) |
| EN_TEMP | digital in | close the temperature switch onto the measurement hold, in place of EN_MEAS in a temperature frame |
| TEMP_TAP | digital in | tap of the temperature string on VTEMP, 1 for the upper tap |
| PD | digital in | power-down: every branch off, both holds reset, VOUT at VSSA |
| VOUT | analog out | buffer output to the ADC input |

TAP_LO carries about 90 uA and TAP_HI about 30 uA, so the tap wires must be short and wide. Every bench puts 5 ohm in series with each tap.

## Trim

The trim forces 0.5 and 9.5 mA. It reads V_MEAS at every G with K at code 4 and picks the G whose span lies nearest 155 mV, then reads all eight K codes at that G and picks the code that leaves the most room inside 0.1 to 0.3 V. It fits the line of V_MEAS - V_REF against current through the two points and stores V_REF. The trim is `measrail/trim.py`, and `tests/test_trim.py` holds its tests with synthetic readings.

The bench `trim_sweep` runs this trim on operating points of the whole macro at shunt resistances between the corners. It steps the shunt by 1 percent of its typical value wherever the span at G code 3 and K code 4 lies between 90 and 230 mV, which covers the untrimmed extremes of the five corners (94 and 220 mV), and so puts a point within 0.5 percent of every change of G. It prints the least and largest trimmed span, the least room of the held values inside 0.1 to 0.3 V, and the lowest and highest K. CI runs it at typical with 8 mismatch samples, against the plan's budgets of 135 to 175 mV, 10 mV of room and K codes 1 to 6.

Each point that the trim reads (one G, one K and one current) is the mean of 16 readings, and the trim refuses a point with fewer. A point carries its count and its source. The ngspice benches enter one reading per point with the source `ngspice`, because ngspice's devices make no noise, and no other source may enter fewer than 16.

To trim from a record of raw readings, run `python3 -m measrail.trim RECORD --out TRIM.json`. It averages each point, trims, and writes the chosen codes, the line, the stored V_REF, the span and the held values' extremes as JSON. When it refuses the record it exits with status 1 and writes nothing. A record is plain text, and `#` starts a comment:

| Line | Meaning |
|---|---|
| `source NAME` | the source of every reading, given once before the first point |
| `point G K CURRENT_MA` | opens the point at gain code G, position code K and the forced current |
| `VREF_V VMEAS_V` | one raw reading of the open point |
| `temperature` | opens the temperature point at 27 C, once |
| `UPPER_V LOWER_V` | one temperature reading of that point, the upper tap of one frame and the lower tap of the next |

A record is refused when it names no source or two, holds a reading before the first point, a point with no readings, a point that repeats an earlier one, a field that is not a finite number, or a point of fewer than 16 readings from any source but `ngspice`. The temperature point follows the same rules, and a tap value must also lie within 0 to 1.2 V with the upper tap above the lower. A record with no temperature lines still trims the current, and its JSON result then gives null for `temperature_difference_v` and `temperature_count`.

Each reading converts to one of three results:

| Status | Condition | Current |
|---|---|---|
| `valid` | its own V_REF and the V_REF of the frame before lie within 20 mV of the stored value, the frame carries no wake mark, and the reading is in range | converted |
| `invalid` | either V_REF lies outside that window, WAKE_FRAME marks the frame, or V_MEAS is not a number | none |
| `out_of_range` | a valid reading that converts to more than 5 percent of span outside the trimmed range (below 0.05 mA or above 9.95 mA), or whose V_MEAS lies above the linear limit of 0.306 V | none |

A rail that is off holds both values near 12 mV, and a rail that is still rising gives a V_MEAS taken about 1 us before its V_REF, so both are flagged invalid. Pass the WAKE_FRAME level at the frame's V_MEAS conversion as `wake` to `Trim.convert`. The first SC after a release converts a V_REF, and a V_MEAS that still waits for its V_REF there was held before the release and is dropped. A load far above the range clips V_S and the buffer and would otherwise convert to a wrong current that looks plausible. The linear limit is where V_MEAS leaves the trimmed line by 1 percent of span on operating points at slow_cold and fast_hot, found by `make linear-limit` and recorded in `runs/linear-limit.md`. `make overrange` reads loads of 12, 20 and 30 mA through the whole macro in transient at slow_cold and fast_hot, and `runs/overrange.md` gives the result of each frame.

## Temperature correction

A part trimmed once at 27 C drifts over temperature, because the shunt's metal rises by 3700 ppm/K and the mirror cancels only part of it. At 9.5 mA the reading is about 14 percent of span low at -40 C and 17 percent high at 125 C. The conversion therefore corrects each reading with the die's own temperature.

On request the sequencer runs two consecutive temperature frames, marked for the reader by temp_frame high. The V_MEAS slot of the first carries the upper tap of a PTAT resistor string (temp_tap 1), and that of the second the lower tap (temp_tap 0). Their difference D is proportional to absolute temperature, and the hold, mux, buffer and ADC offsets cancel in it. V_REF is converted in every frame as usual. The trim stores D at 27 C as D27, the mean of 16 temperature readings.

A current reading in frame n takes the complete pairs before it, each the upper tap in frame f and the lower tap in frame f + 1, and uses the mean D of the last eight of them that are not stale. One pair carries about 0.75 mV rms of noise on D in the model, near 1.9 C, and eight pairs at one request in 64 frames span about 1 ms. A garbled pair clears the pairs before it. The conversion then works in three steps.

| Step | Result |
|---|---|
| Raw temperature | T_raw = 300.15 K x D / D27 - 273.15 |
| Die temperature | T = T_raw + c(T_raw), where c has terms of powers 1 to 3 in (T_raw - 27) and none of power 0 |
| Current | I = (I_app - b(T, G) x 9 mA) / g(T, G), where I_app is the current of the 27 C line, g(T, G) = 1 + sum (g_k + (G - 3.5) h_k) (T - 27)^k and b(T, G) = sum (b_k + (G - 3.5) c_k) (T - 27)^k for k = 1 to 3, with G the part's own gain code |

The range flag applies to the corrected current, and the linear limit to V_MEAS. `measrail/temperature.py` holds the conversion. Give it the trim with its temperature point and the coefficients, then pass it each frame in turn.

```
from measrail.temperature import Frame, TemperatureConversion, load_coefficients
conversion = TemperatureConversion(trim, load_coefficients())
result = conversion.convert(Frame(vref_v, vmeas_v, temp_frame, temp_tap, wake_frame))
```

Each current reading converts to one of six results. The V_REF check comes first, then the temperature checks in the order of the table, then the range check.

| Status | Condition | Current |
|---|---|---|
| `valid` | as in the 27 C conversion, on the corrected current | converted |
| `invalid` | as in the 27 C conversion | none |
| `out_of_range` | as in the 27 C conversion, on the corrected current | none |
| `temperature_invalid` | the latest pair is garbled: a tap value that is not finite or lies outside 0 to 1.2 V, an upper tap not followed by a lower tap in the next frame, a lower tap first, two upper taps in a row, or T_raw outside -60 to 160 C | none |
| `temperature_missing` | no complete pair yet | none |
| `temperature_stale` | the pair's lower tap lies more than 1024 frames before the reading | none |

A temperature frame itself gives the status `temperature` and no current. The result carries `temperature_c` whenever the frame has a pair that is neither garbled nor stale. A garbled pair hides the good pair before it until a new good pair arrives, so no current is ever corrected with a guessed temperature. The stale limit of 1024 frames is 2 ms. That is far longer than the request period of 64 frames, and short against the die's thermal time constant. A trim without a temperature point gives no temperature-corrected conversion at all.

One set of coefficients serves every part. They live in `measrail/temperature_coefficients.toml`, which `make temperature-coefficients` writes. It runs the characterisation bench `characterise` of `runs/characterisation.toml` at the corners typical, slow_typical and fast_typical (tt, ss and ff at typical supplies, passives and shunt), then fits the points with `python3 -m measrail.characterise fit`. At each process the bench trims at 27 C and 1.2 V, trims again at the two gain codes two steps beside the chosen one, and reads every trim at eight temperatures from -40 to 125 C and five currents. The zero of a part drifts more at a high G, so the gain and offset terms each have a share per gain code. The file is generated and committed, and its header names the command and target that wrote it. It holds these keys.

| Key | Value |
|---|---|
| `temperature` | t1, t2, t3 of the temperature correction c |
| `gain` | g1, g2, g3 of the gain g |
| `offset` | b1, b2, b3 of the offset b, in shares of span |
| `gain_per_code` | h1, h2, h3, the change of the gain terms per gain code |
| `offset_per_code` | c1, c2, c3, the change of the offset terms per gain code |
| `corners` | the processes of the fit |
| `points` | the number of points in the fit |

The loader refuses a file with a missing or unknown key, a list that does not hold three terms, a term that is not a finite number, or a gain that reaches zero between -60 and 160 C. The bench calls `fit_coefficients` with one point per reading, each with its process, gain code, true temperature, true current, apparent current from the part's own 27 C trim, D and D27. The fit returns the terms by least squares with the worst residuals through the whole conversion, and `coefficients_text` writes them with the header. The fit refuses points that do not fix every term, so it needs at least three temperatures besides 27 C, two currents and two gain codes.

The five corners of the sign-off judge the coefficients in the drift rows. They share their processes with the fit, so the drift rows show how far supplies, passives, shunt and mismatch move a part from the characterised shape, and not how far another process would.

`tests/test_temperature.py` tests the conversion on synthetic frames, and `make record` runs it over the real-number model with the die moving (see `runs/record.md`).

## Model, sequencer and flow

`rtl/measrail_model.sv` is a real-number SystemVerilog model of the macro with its pins, for records too long for ngspice. V_REF and V_MEAS are functions of the tap drop at each G, with one term per K bit, a hold settles towards V_S through R_L with its own time constant and opens with a pedestal, the mux shares charge between the holds at each select, and the buffer has its gain, offset and settling. Each held sample and each conversion draws a seeded noise term whose size comes from `.noise`. PD resets both holds and pulls VOUT to VSSA, and V_S and the taps stay at VSSA until the bias starts 1 us after PD falls (the parameter `STARTUP_NS`, the start-up that the review of the revised plan found at ss and -40 C). The model bench (`measrail/bench_model.py`) simulates the mirror, the holds and the buffer each alone at the corner it runs at, with the front end and the buffer extracted, writes the parameters into its run folder, runs the product trim on the model in Icarus, and compares the model's trimmed span with the whole macro's operating points at the codes that the trim chose. It then trims 200 parts on the noisy model as the product does, once with 16 readings a trim point and once with one, and checks each part's line against the quiet model at ten currents from 0.5 to 9.5 mA. The row trim_yield asks that at least 99.7 percent of the parts trimmed with 16 readings stay within 2 percent of span, and the share with one reading, trim_yield_1, is printed only.

The model also follows the die temperature, which its real input TEMPERATURE_C gives in C. In a temperature frame EN_TEMP takes the place of EN_MEAS, and the measurement hold tracks the tap that TEMP_TAP selects with the same time constant, reset, pedestal and noise as for V_S. Each tap is a quadratic in T - 27 C through the front end's taps at -40, 27 and 125 C. The readings change from their values at the corner's temperature T_c by quadratics in T - T_c, taken at K code 4 at every G from the same block simulations, and are unchanged when the die sits at T_c.

| Parameter | Meaning |
|---|---|
| `corner_temperature_c` | T_c, the temperature of every other parameter |
| `reference_drift_v[G]` | change of V_REF, slope and curvature |
| `gain_drift[G]` | relative change of the gain of V_MEAS - V_REF, slope and curvature |
| `level_drift_v[G]` | change of the level of V_MEAS - V_REF after the gain, slope and curvature |
| `tap_v[TAP]` | tap at 27 C, lower tap first |
| `tap_slope_v_per_c[TAP]`, `tap_curvature_v_per_c2[TAP]` | slope and curvature of each tap |

V_MEAS - V_REF at temperature T is (1 + dgain(T)) times its value at T_c plus dlevel(T), and V_REF moves by dref(T). The shunt lies outside the model, so the trim result carries the tap line's change with temperature as `tap_intercept_drift_v` and `tap_slope_drift_v_per_ma`, and a bench that moves the die moves the taps with it. The trim result also holds the temperature point, `temperature_difference_v` and `temperature_count`, which the model bench reads from 16 pairs of the quiet model at 27 C. The bench then reads both taps of the model and of the whole macro's operating points at -40, 27 and 125 C and prints the worst difference of D as a share of D, `temperature_model_error_pct`. The model's D carries the measurement hold's share of the mux output at each select, about 0.7 percent, which operating points do not have, and which the ratio D / D27 cancels.

`rtl/measrail_sequencer.sv` makes the phases. Reset asserts at once and is released through a two-register synchroniser, so the first frame starts at the third clock edge after rst_n rises. `rtl/bench/measrail_tb.sv` checks the phases, the conversion points and the converted readings of the model at the typical corner, and `rtl/bench/measrail_reset_tb.sv` is the reset test with unknown inputs at power-up and a reset in the middle of a frame. Both enter power-down at every tick of a frame, and the sequencer bench converts every frame after each wake. Both run in Icarus through the bench `logic`. The typical corner's parameters and trim that they use sit beside them in `rtl/bench/typical/` and are remade by `make bench-parameters`.

`flow/run.sh` takes the sequencer through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with its 16 MHz clock, repairs it at the slow and fast corners, and times the routed design with OpenSTA at each corner alone with a 5 percent derate. The bench `flow` prints its routing violations and worst slacks.

## Results

Every figure below, except the rows that name a later run, was printed by the CI run of this design on a clean clone at commit 4fb7660 (`.ci/run`, which runs `signoff run` on `signoff/measrail.toml`, `signoff/front_end.toml` and `signoff/buffer.toml`). `signoff/front_end.toml` and `signoff/buffer.toml` ended in `SIGNOFF PASS`. `signoff/measrail.toml` ended in `SIGNOFF OPEN`, because its one missed row, the temperature error with mismatch, stands on the pending list (see below), so the run passed. It took 1950 s on 8 cores. The front end and the buffer are simulated from their extracted layouts (capacitance only), and the bias block and the temperature string from their schematics, wherever a bench holds them. The hold bench uses the schematics of sample_hold and tg_mux, and the mirror offset bench the schematic of sense_mirror, because those benches instantiate the blocks directly. The netlist column names what each row's bench simulates. `signoff run --release` has not been run on this design; `runs/release.md` records the release runs of the two-bit design.

| Row | Limit | typical | slow_cold | fast_hot | cold_low_shunt | hot_high_shunt | Bench and netlist |
|---|---|---|---|---|---|---|---|
| Span at G 3, K 4 | 120 to 190 mV at typical | 147.2 |  |  |  |  | chain, extracted |
| 5 mA reading against the end-point line | at most 5 % | 1.03 | 1.01 | 1.26 | 0.74 | 1.13 | chain, extracted |
| Supply current, taps included | at most 400 uA at typical | 237.7 |  |  |  |  | chain, extracted |
| Held V_REF move over a load step | at most 2 mV | 0.54 | 0.39 | 1.11 | 0.26 | 1.08 | step, extracted, CI run of commit 4c6a822 |
| First full sample after a step | at most 2 % of span | 0.0014 | 0.0012 | 0.0032 | 0.0011 | 0.0014 | step, extracted, CI run of commit 4c6a822 |
| Trimmed span (chosen G, K) | 120 to 190 mV | 147.2 (3, 4) | 150.9 (2, 4) | 159.3 (5, 4) | 153.6 (7, 3) | 148.6 (0, 3) | trim, extracted |
| Lowest held value | at least 0.1 V | 0.126 | 0.127 | 0.122 | 0.117 | 0.123 | trim, extracted |
| Highest held value | at most 0.3 V | 0.273 | 0.278 | 0.281 | 0.270 | 0.272 | trim, extracted |
| Residual error after trim | at most 2 % of span | 1.02 | 1.02 | 1.39 | 0.72 | 1.19 | trim, extracted |
| Trimmed span, 8 mismatch samples | 120 to 190 mV | 145.6 to 152.9 | 149.7 to 156.9 | 147.6 to 164.2 | 153.4 to 163.4 | 148.0 to 153.3 | trim_dc, extracted |
| Chosen G and K codes, 8 samples |  | G 3, K 3 to 5 | G 2, K 3 to 5 | G 4 or 5, K 3 to 5 | G 7, K 1 to 5 | G 0, K 2 to 4 | trim_dc, extracted |
| V_REF at the chosen codes, 8 samples |  | 0.182 to 0.200 V | 0.194 to 0.213 V | 0.154 to 0.175 V | 0.117 to 0.156 V | 0.216 to 0.227 V | trim_dc, extracted |
| Lowest held value, 8 samples | at least 0.1 V | 0.120 | 0.120 | 0.115 | 0.112 | 0.120 | trim_dc, extracted |
| Highest held value, 8 samples | at most 0.3 V | 0.277 | 0.281 | 0.288 | 0.285 | 0.278 | trim_dc, extracted |
| Hold droop over 2 us | at most 1 mV | 0.012 | 0.002 | 0.282 | 0.012 | 0.058 | hold, schematic |
| Mirror offset, sigma of 30 samples | at most 1 mV | 0.401 | | | | | mirror_offset, schematic |
| Buffer settling to 0.1 % into 2 pF | at most 100 ns | 37.5 | 46.9 | 34.5 | 42.7 | 34.7 | buffer_step, extracted |
| Buffer phase margin, worse of 0.1 and 0.3 V | at least 55 deg | 75.0 | 75.5 | 73.9 | 75.7 | 73.7 | buffer_loop, extracted |
| Bias current after a 1 or 100 us ramp | at least 2 uA | 9.84 | 9.59 | 10.16 | 8.06 | 12.02 | startup, schematic |
| Bias loop phase margin | at least 55 deg | 91.3 | 91.0 | 92.4 | 91.0 | 91.9 | bias_loop, schematic |
| Model's trimmed span against the transistors' | at most 3 % | 0.87 | 0.74 | 0.99 | 1.98 | 0.81 | model, extracted blocks and the model |
| Model's trimmed span (chosen G, K) |  | 147.0 (3, 4) | 150.9 (2, 4) | 159.1 (5, 4) | 153.5 (7, 3) | 148.5 (0, 3) | model, real-number model |
| Share of 200 parts within 2 % of span, 16 readings a trim point | at least 0.997 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | model, noisy real-number model |
| Mean and worst error of those parts, % of span |  | 1.04, 1.30 | 1.02, 1.25 | 1.30, 1.55 | 0.56, 0.76 | 1.16, 1.42 | model, noisy real-number model |
| Share within 2 % with one reading a trim point |  | 1.000 | 1.000 | 0.965 | 1.000 | 0.985 | model, noisy real-number model |
| Noise of one reading in mV rms, estimate from .noise |  | 0.76 | 0.73 | 0.80 | 0.68 | 0.85 | model, extracted blocks |
| Model's tap difference against the transistors' |  | 0.94 % | 0.72 % | 1.87 % | 1.89 % | 1.53 % | model, extracted blocks and the model |

The temperature mode's rows are the project's own, in `signoff/measrail.toml`. The temperature bench reads both taps through the hold, mux and buffer at every G, at -40 and 125 C, at each corner's process and supplies. The drift bench trims at 27 C and 1.2 V on both supplies, then reads at -40, 27 and 125 C at 0.5, 5 and 9.5 mA with the supplies at the corner's values. The coefficients it uses were fitted at tt, ss and ff with typical supplies, passives and shunt, so the five corners share their processes with the fit.

| Row | Limit | typical | slow_cold | fast_hot | cold_low_shunt | hot_high_shunt | Bench and netlist |
|---|---|---|---|---|---|---|---|
| Lowest converted tap | at least 0.1 V | 0.118 | 0.127 | 0.109 | 0.105 | 0.133 | temperature, extracted |
| Highest converted tap | at most 0.3 V | 0.280 | 0.283 | 0.274 | 0.268 | 0.292 | temperature, extracted |
| Slope of the tap difference | at least 0.4 mV/K | 0.415 | 0.410 | 0.424 | 0.421 | 0.418 | temperature, extracted |
| PTAT current of the string, least | at least 3 uA | 3.69 | 3.21 | 4.17 | 3.37 | 4.01 | temperature, schematic bias |
| Taps with 8 mismatch samples | 0.1 to 0.3 V, 0.4 mV/K | 0.112 to 0.287 V, at least 0.410 mV/K | | | | | temperature, extracted |
| Drift of the corrected reading | at most 3 % of span | 0.94 | 1.32 | 2.75 | 2.60 | 0.95 | drift, extracted |
| Drift, 8 mismatch samples | at most 3 % of span | 0.95 to 2.84 | | | | | drift, extracted |
| Drift within the stretch budget | at most 2 %, stretch | 0.94 | 1.32 | 2.75, missed | 2.60, missed | 0.95 | drift, extracted |
| Temperature error after the 27 C point | at most 3 C | 1.391 | 2.229 | 2.238 | 1.788 | 2.014 | drift, extracted, CI run of commit 2799859 |
| Temperature error, 8 mismatch samples | at most 3 C | 0.35 to 7.46, unmet, pending | | | | | drift, extracted |
| Total error, drift and 27 C residual | | 1.03 | 2.02 | 2.82 | 2.62 | 1.22 | drift, extracted |
| Drift of the 27 C line alone | | 17.1 | 17.0 | 14.9 | 14.5 | 16.9 | drift, extracted |
| Highest V_MEAS over the drift readings | | 0.302 V | 0.301 V | 0.295 V | 0.298 V | 0.294 V | drift, extracted |
| Readings that the conversion would flag | | 0 | 0 | 0 | 0 | 0 | drift, extracted |

The temperature error with mismatch misses its row. The bias core pair's threshold offset adds a term to the PTAT voltage that is not proportional to absolute temperature, and the one 27 C point takes it for a gain, so the error grows away from 27 C. Three attempts and their figures are in `runs/temperature.md`. No drift reading lies past the linear limit of 0.306 V. The highest, 0.302 V at typical, leaves 4 mV, so a part trimmed at 27 C reads its top current at 125 C close to the limit. Some operating points of the temperature bench converged only through ngspice's transient fallback (at slow_cold, hot_high_shunt and two mismatch samples), and their values agree with those of their neighbours at the other G codes to a few microvolts.

The trim sweep runs at typical only, with 8 mismatch samples, over 87 to 91 shunt resistances each (trim_sweep, extracted front end). Its least room is 11.52 mV, in sample 7. With binary K fingers it had missed the row at 9.81 mV, because a K step of about 16 mV at G 6 and 7 left a span near the top of its G about 10 mV at the better end. The split K fingers hold the step at 10.2 to 14.8 mV from G code 4 on. The runs are recorded in `runs/sweep-room.md`.

| Row | Limit | Figure over 8 samples |
|---|---|---|
| Least trimmed span | at least 135 mV | 143.3 |
| Largest trimmed span | at most 175 mV | 166.4 |
| Least room inside 0.1 to 0.3 V | at least 10 mV | 11.5 (11.5 to 14.7 over the samples) |
| Lowest and highest K | 1 to 6 | 1 and 6 |

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the sequencer bench and the reset test | 0 | 0 | logic, Icarus |
| Checks made | at least 50 | 453596 | logic, Icarus |
| Unknown outputs after reset | 0 | 0 | logic, Icarus |
| Routing violations of the sequencer | 0 | 0 | flow, ORFS |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 41.62 ns | flow, OpenSTA on the routed design |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.125 ns | flow, OpenSTA on the routed design |

The trim sweep, the averaged trim, the yield and the temperature rows are the project's own, in `signoff/measrail.toml`, and the rest are the specification's. The CI run takes the mirror offset at typical only, and it was not run at the other corners for this design. The model's figures come from the real-number model with parameters from block simulations at each corner, and its transistor span from operating points of the whole macro. The logic rows come from Icarus and the flow rows from the kit's stock OpenROAD flow, at no corner of their own.

### Power-down, drawn bias and macro top

The rows below were printed by the CI run of commit 4c6a822 on a clean clone with an empty HOME, in which the bias, the front end and the buffer were simulated from their extracted layouts and the temperature string and the top level from their schematics. The table above keeps the figures of the run of commit 4fb7660 except where a row names a later run. Its rows ran again in the later runs and all met their limits, except the temperature error with mismatch, which stands on the pending list (see below).

| Row | Limit | typical | slow_cold | fast_hot | cold_low_shunt | hot_high_shunt | Bench and netlist |
|---|---|---|---|---|---|---|---|
| Current from VDDA with PD high | at most 1 uA | 0.008 | 0.003 | 0.492 | 0.005 | 0.054 | power_down, extracted |
| Current from TAP_HI with PD high | at most 0.5 uA | 0.000 | 0.001 | 0.142 | 0.000 | 0.020 | power_down, extracted |
| Current from TAP_LO with PD high | at most 0.5 uA | 0.006 | 0.002 | 0.364 | 0.003 | 0.050 | power_down, extracted |
| Current from each tap with VDDA off | at most 0.5 uA | 0.009 | 0.000 | 0.370 | 0.003 | 0.061 | power_down, extracted |
| Frames from PD falling to the first valid reading | at most 10 | 4 | 4 | 4 | 4 | 4 | power_down, extracted |
| Error of valid readings after wake from settled | at most 2 % of span | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 | power_down, extracted |
| Codes of the run (G, K) |  | 3, 4 | 2, 4 | 5, 4 | 7, 3 | 0, 3 | power_down, operating-point trim |
| Bias current after a 1 or 100 us ramp | at least 2 uA | 9.84 | 9.59 | 10.12 | 8.05 | 12.02 | startup, extracted bias |
| Bias loop phase margin | at least 55 deg | 90.8 | 90.7 | 91.7 | 90.5 | 91.3 | bias_loop, extracted bias |
| Chain span at G 3, K 4 | 120 to 190 mV at typical | 147.3 |  |  |  |  | chain, extracted whole macro (`signoff/macro.toml`) |

The power-down rows are the project's own, in `signoff/measrail.toml`. PD entered at ticks 0, 3, 10, 16 and 17 of a frame at every corner, and in each case the first valid reading came in the second frame after the one that WAKE_FRAME marks, 4 frames after PD fell. `signoff/bias.toml` holds the start-up row on the extracted bias alone, and `signoff/macro.toml` DRC, LVS, extraction and the LEF abstract of the macro top with the chain's span on the extracted whole. All four analog configurations ended in `SIGNOFF PASS` in that run, and `signoff/measrail.toml` in `SIGNOFF OPEN`.

V_REF is not near 0.2 V everywhere. At the trimmed codes it lies between 0.117 and 0.227 V over the five corners and their mismatch samples, and it falls with G at cold_low_shunt, where the trim picks the top code. Both held values still stay inside the window with at least 12 mV to spare.

The drawn cells' configurations and the macro top's end in `SIGNOFF PASS`, with zero DRC errors and an LVS match. The planted faults are caught, as the CI run of commit 4c6a822 printed, except the power-down fault, which runs only with `--release`:

| Fault | Caught by |
|---|---|
| Buffer with its VIN and VFB labels swapped in the layout | LVS of `signoff/buffer.toml` |
| The bias's IMIR and IBUF ports swapped onto each other's lines in the macro top | LVS of `signoff/macro.toml` |
| Bias loop's compensation capacitor drawn on the wrong node | row bias_stability, 54.1 deg at cold_low_shunt, one corner outside |
| Buffer bias drawn as one unit instead of four, which also moves the model bench's buffer settling | row settling, 167.4 ns at slow_cold, four corners outside |
| EN_MEAS window one tick too long | row logic_failures, 5386 failed checks |
| Out-of-range flag dropped from the conversion | `tests/test_trim.py`, which prints that a 30 mA reading is flagged valid |
| Temperature copy drawn from the CTAT gate line | row temperature_slope, -0.337 mV/K at cold_low_shunt, five corners outside |
| The bias's PD input left on VSSA at the top level | row power_down_vdda, 112 to 185 uA at the five corners, in the faults check of a whole `signoff run signoff/measrail.toml` on this design before the fault was marked for releases only |

The three faults of the bias are layout patches, because every bench that holds the bias simulates its extraction. The compensation fault misses its row by less than one degree at one corner, because the drawn drive node carries about 23 fF of wiring, which the schematic lacked and which compensates the loop in part. The power-down fault reruns the power_down bench at the five corners one after another, about ten minutes a corner, so it runs only with `--release`.

A trial fault with the G bits crossed between the top level and the front end was caught by the row model_span in the two-bit design (31.1 percent at fast_hot). It was run once as a [[fault]] and left out of CI, because it reruns the model bench at every corner.

The plan's trim budgets hold at every corner and mismatch sample of trim_dc and over the trim sweep: the span lies within 135 to 175 mV, both held values sit inside the window, and the chosen K code is never 0 or 7.

Outside CI, `make crossings` runs the shortest bench of each block at the three remaining crossing corners, `make rail` runs the whole chain with the monitored rail at 0 V and ramping, the trim sweep was run at the five corners without mismatch, and the cascode headroom was printed at slow_cold. All are recorded in `runs/crossings.md` and come from the design before the temperature mode. `make temperature-frame` runs a pair of temperature frames in transient at typical and hot_high_shunt, and `make temperature-coefficients` fits the correction, both recorded in `runs/temperature.md`. `make record` ran the model over a synthetic record of 100,000 readings with the die ramped from -40 to 125 C, recorded in `runs/record.md`.

`signoff/pending`, which CI prints, lists the temperature error with mismatch, unmet after three attempts, and the stretch row of the drift, which gates nothing.

## Getting started

You need the tools of the `chip` machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, KLayout's Python module, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and OpenSTA, Python 3 and make. `scripts/setup` checks them and installs pytest and matplotlib from PyPI. You also need `signoff`, the project's sign-off command. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is on the pending list.

To run the whole chain at the typical corner and print the held readings at 0.5, 5 and 9.5 mA, run this in a fresh clone:

```
bash scripts/setup && make chain
```

To run the tests of the trim, the model and the bench readers:

```
bash scripts/setup && make test
```

`make chain CORNER=slow_cold` runs another corner. `make layout` draws the front end, the buffer, the bias and the macro top into `build/layout/`, `make lef` writes the macro's LEF abstract to `build/lef/measrail.lef`, and `make pictures` renders the layout pictures. `signoff sim signoff/measrail.toml BENCH --corner CORNER` runs any one bench, and `make signoff` runs the whole sign-off of the macro. `signoff run signoff/front_end.toml`, `signoff run signoff/buffer.toml` and `signoff run signoff/bias.toml` run DRC, LVS, extraction and the row of each drawn cell, and `signoff run signoff/macro.toml` does the same for the drawn macro top, with the chain's span on the extracted whole macro.

Outside CI, `make record` runs the model over the long synthetic record, `make linear-limit` sweeps the load to 40 mA at slow_cold and fast_hot, `make flow` takes the sequencer through the OpenROAD flow into `build/flow/`, `make bench-parameters` remakes the typical corner's model parameters in `rtl/bench/typical/`, and `make datasheet` redraws the datasheet's plots and tables from the last whole sign-off run and record. The datasheet is `doc/datasheet.md`.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the top level `measrail.spice` and the shunt model |
| `layout/` | the Magic script that draws the front end, the buffer, the bias and the macro top, one file per drawn cell, the LEF script and the picture script |
| `rtl/` | the sequencer and the real-number model in SystemVerilog, and under `rtl/bench/` their testbenches with the typical corner's model parameters |
| `flow/` | the OpenROAD flow script of the sequencer, its settings and constraints |
| `benches/` | ngspice decks (the cascode headroom deck among them, which runs outside CI), the bench environment (rail network, sequencer in d_cosim, fixture) |
| `measrail/` | the trim, the temperature conversion, the command benches `trim`, `trim_dc`, `trim_sweep`, `model`, `logic`, `flow`, `drift`, `power_down`, `rail`, `linear_limit`, `overrange`, `temperature_frame` and `characterise`, the record and the datasheet script |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configurations, the locked limits, the planted faults and the pending list |
| `doc/` | the datasheet with its generated plots, the design review table, the layout guide with its pictures, and notes on design failures |
| `runs/` | the crossing corners and the records of the crossing runs, the linear limit, the long synthetic record and the release runs |

## Continuous integration

`.ci/run` checks the tools it needs and installs pytest and matplotlib, builds the sequencer, the layouts and the macro's LEF (`make all`), runs `make test`, runs `signoff run` on every configuration in `signoff/` (the drawn cells' and the macro top's configurations beside the macro's), and prints `signoff/pending`. It passes on `SIGNOFF PASS` or `SIGNOFF OPEN` and fails on anything else. The last whole CI run on a clean clone with an empty HOME, at commit 4c6a822, passed and took 4018 s on 8 cores, far over the budget of about 35 minutes. Its `signoff/measrail.toml` ended in `SIGNOFF OPEN` and spent 3604 s on its rows and 370 s on its faults. The power_down bench adds about ten minutes of whole-macro transient at each corner, and a chain run on this design took 121 s of CPU against 102 s before the bias was drawn and power-down added (one run each at typical, outside CI). The CI time is not yet brought back within the budget. That run is the first with the digital bench clock. The runs at commits 15f86c9 (4840 s, `SIGNOFF FAIL` in power_down) and 18b2045 (4113 s, passed) used an analog clock with breakpoints in the step deck, under which the sequencer gained a tick after frame 13, so their step figures for the steps 16 ns before EN_REF falls do not stand (see the failure note "Icarus refuses a step back in time"). The run at commit 2799859, before the step bench's steps at 12 and 16 ns and the y2 capacitor, took 3956 s. The run before this design, at commit 4fb7660, took 1950 s. Its benches ran for 13988 s summed over their runs (233 CPU-minutes), of which the transient trim took 3602 s, the step bench 1916 s and the chain 869 s at five corners on the extracted front end, trim_dc 2338 s, the model bench 2013 s, drift 1197 s (13 runs) and temperature 445 s (13 runs). The run before it, with a largest transient step of 0.5 ns, took 2466 s, and the whole-macro transients now take steps of up to 2 ns, which halves their time and moves their figures by a few microvolts (`runs/transient-step.md`).
