# Temperature mode

This record gives the runs of the temperature mode that CI does not make, and the attempts at its rows. CI runs the benches temperature and drift at the five corners and with 8 mismatch samples at typical, and their figures are in the README's results. Every figure here names its run and netlist. "Schematic front end" means a run with `--schematic`, and "extracted front end" a run on the drawn front end and buffer (capacitance only). The bias and the temperature string are schematics in every run.

## Temperature in the control block

The drift, characterisation and temperature benches change the circuit's temperature with `option temp=T` inside the control block. This was checked once against separate runs at each `.temp`. The temperature deck was run at typical with `option temp` set to -40, 27 and 125 C, and a copy of it without `option temp` was run at three corners that differ from typical only in their temperature (tt, 1.2 V, -40, 27 and 125 C), so that signoff's header set `.temp`. Both gave the same operating points to every printed digit, the shunt's drop included (schematic front end).

| Temperature | Upper tap (V) | Lower tap (V) | Difference (V) | Load end of the shunt at 5 mA (V) |
|---|---|---|---|---|
| -40 C | 0.212752 | 0.119960 | 0.092792 | 1.19499 |
| 27 C | 0.239060 | 0.119093 | 0.119967 | 1.19367 |
| 125 C | 0.279560 | 0.118218 | 0.161342 | 1.19175 |

## A pair of temperature frames in transient

`make temperature-frame` runs the bench temperature_frame of `runs/crossings.toml` at typical and hot_high_shunt (`measrail/bench_temperature_frame.py`). It chooses the codes on operating points, reads both taps on operating points at the corner's own conditions, and then runs one transient of the whole macro with its sequencer in d_cosim. Frames 1 and 2 hold 0.5 and 9.5 mA for the line. TEMP_REQ rises in tick 8 of frame 3 and falls a frame later, and frames 3 to 8 hold 5, 5, 5, 5, 0.5 and 9.5 mA. The sequencer put the pair in frames 4 (upper tap) and 5 (lower tap) at both corners, and the bench checks that it did. Extracted front end, no mismatch:

| Figure | typical | hot_high_shunt |
|---|---|---|
| Chosen G and K | 3, 4 | 0, 3 |
| Upper tap, converted against its operating point | 0.23802 V, -1.039 mV | 0.29095 V, -1.421 mV |
| Lower tap, converted against its operating point | 0.11891 V, -0.182 mV | 0.13235 V, -0.170 mV |
| Difference in transient, on operating points | 119.110 mV, 119.967 mV | 158.594 mV, 159.845 mV |
| Difference against its operating point | -0.714 % | -0.783 % |
| Frame 3 and 6 at 5 mA, both valid | -1.030 and -1.029 % of span | -1.192 and -1.189 % of span |
| Frames 7 and 8 at 0.5 and 9.5 mA, both valid | +0.001 and -0.003 % of span | -0.000 and -0.005 % of span |

The lower tap comes within 0.2 mV of its operating point. The upper tap, whose source is R_A and R_P in series, ends 0.43 to 0.49 percent short of it, which is the hold's settling towards its final value from its reset at 0 V (about six time constants in the window). Like the readings' own sampling gain, that share is fixed, and the trim's 27 C point, read through the same frames, divides it out. Its change between the two runs is 0.07 percent of the difference, about 0.3 C at 125 C. The current readings before and after the pair are valid, and frame 6 converts with the V_REF of the lower tap's frame. Their errors are those of the chain at 5 mA and lie within the residual row's 2 percent.

## Characterisation

`make temperature-coefficients` writes `measrail/temperature_coefficients.toml`. At tt, ss and ff with typical supplies, passives and shunt (corners typical, slow_typical and fast_typical of `runs/characterisation.toml`), the bench trims at 27 C and 1.2 V, trims again at the gain codes two steps beside the chosen one, and reads each trim at eight temperatures and five currents. The committed file comes from the extracted front end; its header gives the worst residuals of the fit.

Uncorrected, a part trimmed at 27 C reads 9.5 mA 14.2 percent of span low at -40 C and 17.2 percent high at 125 C at tt, and 14.1 and 16.8 at ss, 13.6 and 17.3 at ff (schematic front end, trimmed gain).

## Drift: attempts at the drift row

The drift bench at the five corners without mismatch, schematic front end.

| Coefficients | typical | slow_cold | fast_hot | cold_low_shunt | hot_high_shunt |
|---|---|---|---|---|---|
| 1. one gain and one offset polynomial for every part (% of span) | 0.96 | 1.40 | 3.17 | 3.07 | 1.03 |
| 2. with per-code terms (% of span) | 1.03 | 1.22 | 2.73 | 2.59 | 0.87 |

The first set missed the row at fast_hot and cold_low_shunt, both at 0.5 mA and -40 C, where the part trims to G 6 on the low shunt. Runs at ff and tt with the low shunt at typical supplies gave 2.95 and 1.65 percent, so the drift follows G and the process rather than the supplies (failure note drift-zero-per-gain). The second set meets the row at every corner. With 8 mismatch samples at typical it gave 0.81 to 1.68 percent. After the front end was redrawn, the same runs on the extracted front end with the coefficients refitted there gave 1.02, 1.22, 2.73, 2.59 and 0.87 percent at the five corners, in the order of the table.

## Temperature error with mismatch: attempts

The row temperature_error_mismatch (at most 3 C, 8 samples at typical) is missed. The drift bench with 8 samples at typical, schematic front end, gave these worst temperature errors, one for each sample:

| Attempt | Design | Samples 1 to 8 (C) | Without mismatch (C) |
|---|---|---|---|
| 1 | the design as built | 2.27, 0.67, 7.38, 6.12, 0.39, 3.56, 0.37, 1.23 | 1.16 |
| 2 | core pair four times the area at 2 um length (MN1 20u/2u, MN2 160u/2u) | 5.24, 8.39, 11.29, 7.76, 2.94, 3.02, 7.28, 4.12 | 6.59 |
| 3 | every PTAT-gate PMOS four times the area at 4 um length (MP1 and MP2 8u/4u and their copies) | 0.17, 3.28, 10.93, 9.51, 1.75, 3.16, 1.99, 3.33 | 3.58 |

In sample 3 of attempt 1, D27 is 126.75 mV against 119.97 mV without mismatch, and the part reads -35.3 C at -40 C and 117.6 C at 125 C. That is the signature of an offset added to the PTAT voltage: the core pair's threshold difference divided by n adds to U_T ln 8 (53.7 mV at 27 C), and with MN1 at 2.5 um2 its sigma is about 2 mV, near 4 percent. The one-point trim takes any such offset for a gain, so the error grows with the distance from 27 C. The longer pair of attempt 2 lowered the pair's threshold, so MN1's diode fell to about 67 mV of V_DS at ff and 125 C, below 3 U_T, and the part's own curvature grew. Attempt 3 made the curvature worse in the same way through the PMOS mirror. A run of attempt 1 with the mismatch of MN1 and MN2 switched off (mm_ok=0) still gave up to 6.65 C, but switching two devices off changes the random draws of all the others, so it does not single out one pair. On the extracted front end, attempt 1 gave up to 7.58 C, in sample 3 again, with 3 of the 8 samples outside 3 C. The row stays on the pending list with the best figure, attempt 1. A fix needs a core pair of far larger area at a V_DS that its diode keeps, for example behind a low-voltage cascode, or a dynamic swap of the pair's units.
