measrail design review
======================

The plan was reviewed before design work by reviewers who had taken no part in it and who read only the specification and the plan. An addendum to that review added four cases, labelled A to D. A second review, of the gain trim, the split supplies and the drawn cells, added findings 11 to 19. A third review of the signed-off design, run between and beyond its corners, added findings 20 to 24, and a review of the revised plan with three gain bits, the averaged trim, the temperature mode and power-down added findings 25 to 29. Each finding below was worked from the plan's numbers, and the table gives the fix that the design carries and the bench or test that covers it. Figures quoted here come from schematic runs of ``signoff sim signoff/measrail.toml BENCH --corner CORNER``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a bias current that follows the constant-gm core, the mirror gain is flat and the span follows the shunt metal, 0.63 to 1.59 times nominal at the crossings. No position trim corrects that.
     - fatal at the crossings
     - The mirror runs on a current that is flat over temperature, so gm/I of MP3 falls as the metal's resistance rises.
     - ``trim.span_mv`` at every corner, ``trim_dc.span_mv`` with mismatch, and the crossing runs of ``make crossings``, recorded in ``runs/crossings.md``.
   * - 2
     - V_REF and the code levels scale with the constant-gm current and leave the 0.1 to 0.3 V window at slow_cold and fast_hot.
     - serious
     - Levels are set by the flat current times rppd. V_REF is R_L times 0.17 I1, where 0.17 is a ratio of mirror units.
     - ``trim.low_v``, ``trim.high_v`` at every corner, ``trim_dc.low_v``, ``trim_dc.high_v`` with mismatch.
   * - 3
     - The sink MN2 sits on V_S and leaves saturation at the bottom of the window, a bow of 2.8 to 6 percent of span.
     - fatal as planned
     - MN2 sinks at a fold node near 0.5 V, and a PMOS common-gate device passes only the difference into R_L.
     - ``trim.error_pct`` at every corner, ``chain.mid_error_pct``.
   * - 4
     - No K code fits the window at fast_hot, and one code step is 27.6 mV.
     - serious
     - Gain near 17, levels fixed over temperature, binary fingers of about 10 mV a step, and the trim reports the span at the code it picks.
     - Span and window rows. Trim tests with known answers at both ends of the code range (``tests/test_trim.py``).
   * - 5
     - MP3's curvature at gm/I of 15 to 23 takes most of the 2 percent residual.
     - serious
     - MP3 runs at gm/I near 11, and the shared n-well on TAP_HI puts the body factor into the gain.
     - ``trim.error_pct`` at every corner.
   * - 6
     - Hold leakage at 125 C is several times the 1 nA that 1 mV in 2 us allows.
     - serious
     - T-switches for sampling and reset with their middle nodes parked near 0.2 V. V_S rests at the reference level between windows.
     - ``hold.droop_mv`` at every corner.
   * - 7
     - TAP_LO falls 12 mV under the load step and moves V_REF by 2.1 to 4.2 mV through uncascoded devices.
     - serious
     - MN1, MN2, MP1, MP2 and MP3 are cascoded.
     - ``step.ref_shift_mv`` at every corner.
   * - 8
     - A transient trim for every mismatch sample takes 255 CPU-minutes or more.
     - serious
     - Mismatch rows use operating points in ``trim_dc``. The transient trim runs at the three corners only.
     - CI time, recorded in the README for each landing.
   * - 9
     - At a fixed code the chain leaves the window at the hard corners.
     - serious
     - Fixed levels and the fold keep code 4 inside the window.
     - ``chain.span_mv`` and ``chain.mid_error_pct``.
   * - 10
     - The first conversion after reset reads a hold that was never sampled.
     - minor
     - The sequencer gives no SC until both holds have been sampled once.
     - ``logic.failures`` (no SC before both holds have had a full window after reset) and ``logic.unknown_outputs`` (the reset test in Icarus). The chain, step and trim benches count SC edges from the first one.
   * - A
     - Only the leaf blocks of the core would carry layouts. A swap or short between blocks in the assembled core, and the coupling of EN and SEL wires onto the hold nodes, would escape every row.
     - serious
     - front_end (sense mirror, both holds, the mux and the temperature switch), buffer and bias are drawn as leaves, each with its own DRC, LVS and extraction. The macro top places them with the temperature path and wires them, with DRC, LVS and extraction of its own, so the wires between the blocks are checked and extracted too (finding 24). The top's schematic carries no estimated wire loads.
     - LVS and extraction of front_end in ``signoff/front_end.toml``, of buffer in ``signoff/buffer.toml``, of bias in ``signoff/bias.toml`` and of the macro top in ``signoff/macro.toml``. The chain, trim, trim_dc, trim_sweep, step and model benches simulate the extracted leaves, and the row macro_span runs the chain on the extracted whole macro.
   * - B
     - A load step late in the EN_REF window makes MP1 supply the mirror gate's charge, MP2 copies the shortfall, and the reference hold keeps it. The first mirror held V_REF 2.3 mV low for a step 20 ns before EN_REF fell (typical). With the replica alone, whose copy comes late through the MNX mirror, a step 12 ns before it gave 3.6 mV (hot_high_shunt).
     - serious
     - The fold sink MN2 copies MPX, a 0.83 replica of MP2 on TAP_LO, so the shortfall is subtracted at the fold, and 2 pF on y2 delays MP2's current by about as much as the MNX mirror delays that copy. Steps 12 to 100 ns before EN_REF falls now move V_REF by at most 1.11 mV (fast_hot, extracted, CI run of commit 4c6a822).
     - ``step.ref_shift_mv`` and ``step.first_error_pct``, with steps 12, 16, 20, 60 and 100 ns before EN_REF falls, both directions at 12 and 16 ns, and one inside an EN_MEAS window. The deck prints them only if every late step lands within 1 ns of its stated lead on EN_REF.
   * - C
     - With the gain's own tolerance, the span reaches about 199 mV with high sheet resistance at 125 C and 114 mV with low sheet resistance at -40 C.
     - serious
     - ``make crossings`` showed it on the schematic (107.7 and 201.4 mV). The gain trim G of finding 11 carries it.
     - See finding 11.
   * - D
     - The Kelvin taps carry the mirror's current, and 25 ohm of thin tap wire adds 1.5 mV to the sensed drop.
     - serious
     - Each tap connection may have at most 5 ohm, as the pin table states, and every bench puts 5 ohm in series with each tap.
     - Every bench that uses ``benches/rail.spice``.

Second review
-------------

The second review read the changed plan and the netlists as built, after the first circuit ran. Its findings carry the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The span leaves its row where sheet resistance and temperature add up (107.7 mV low and cold, 201.4 mV high and hot, 108.2 mV at cold_low_shunt), and K moves only the position.
     - fatal
     - Gain trim G switches an R_L segment, the matching MPX fingers and an MP3 finger together, so V_REF stays near 0.2 V while R_L steps. It had two bits at first and has three since finding 20.
     - ``trim.span_mv`` at the five corners, ``trim_dc.span_mv``, ``low_v`` and ``high_v`` with 8 mismatch samples at the five corners.
   * - 12
     - The held V_REF moved 3.66 mV over the load step at hot_high_shunt.
     - serious
     - The steering switch MS2 dropped 0.23 V and left the cascode MPC2 in its linear region. The steering switches are now 10 um wide (failure note reference-shift-steering-switch).
     - ``step.ref_shift_mv`` at the five corners.
   * - 13
     - The bias block's V_GS-over-R_2 loop had no stability figure.
     - serious
     - Bench ``bias_loop`` breaks the loop at MN5's gate with replica devices and prints the phase margin.
     - ``bias_loop.pm_deg`` (row bias_stability) at the five corners, and at the three crossings outside CI.
   * - 14
     - K would be used up by the corners, because the zero-reading current moves as one over the untrimmed span.
     - serious
     - Each G step also switches an MP3 finger, sized from the centring code at the corner that picks that G, so the chosen K stays near the middle.
     - ``trim_dc`` prints the chosen code for 8 mismatch samples at the five corners. The plan's budget is a code never 0 or 7.
   * - 15
     - Two G bits in steps of 1.2 cannot cover 0.77 to 1.43 times.
     - minor
     - The first design's steps were unequal (1.44, 1.32 and 1.24 times with the MP3 finger), placed from the five corners' untrimmed spans. That left a tie between the corners (finding 20), and G now has three bits in steps of 1.13 to 1.14 times.
     - Span rows at the five corners, and the trim sweep's rows between them.
   * - 16
     - A finger switch in the tap domain with its gate on VDDA is not off with VDDA at 1.08 V under a rail at 1.32 V.
     - serious
     - Every K and G finger switch takes its gate from a cross-coupled level shifter supplied by TAP_HI. fast_hot now has VDDA at 1.08 V under a rail at 1.32 V.
     - ``step.ref_shift_mv``, span and window rows at fast_hot.
   * - 17
     - A monitored rail that is off reads as a plausible current.
     - serious for the product
     - The trim stores V_REF, and a reading converts only when its own V_REF and the one of the frame before lie within 20 mV of the stored value (failure note valid-reading-on-rising-rail).
     - Trim tests with synthetic readings (rail off, rising rail), and the rail runs with the rail at 0 V and ramping, recorded in ``runs/crossings.md``.
   * - 18
     - A 1 ohm ideal resistor joined the dump node to the park line.
     - minor
     - One net, VPARK.
     - LVS of front_end in ``signoff/front_end.toml``.
   * - 19
     - The shunt model left out TopMetal1's line width delta.
     - serious
     - The corners carry dw_shunt_um, and the shunt subcircuit takes drawn width and length.
     - Span and window rows at the five corners.

Third review and review of the revised plan
-------------------------------------------

The third review ran the signed-off design between and beyond its corners. The review of the revised plan read the plan with three gain bits, the averaged trim, the temperature mode and power-down, and worked its cases by hand. Findings 23, 28 and 29 are built with the temperature mode. Finding 24 is built with the drawn bias and macro top, and finding 25 with power-down.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The gain step from G 0 to G 1 was 1.44 times, so a condition between the corners landed on the tie. At tt, 27 C, 1.2 V, 21 mohm/sq and -0.3 um the trim chose G 0 with K 5 or 6, a span down to 129.6 mV and a highest held value of 0.2935 V.
     - serious
     - G has three bits (G[2:0]). R_L has eight straight segments, and MP3 and MPX seven fingers each, so that each step is 1.13 to 1.14 times counted with the MP3 finger that it switches, over 2.43 times in all (schematic, typical). The MP3 fingers taper with G as the centring condition asks.
     - Bench ``trim_sweep`` with 8 mismatch samples at typical (rows sweep_span_low, sweep_span_high, sweep_room, sweep_code_low, sweep_code_high). The tie condition is the crossing corner tie_high_shunt in ``runs/crossings.toml``, recorded in ``runs/crossings.md``.
   * - 21
     - The trim fitted its line through single readings, so each part kept 0.37 to 0.53 percent of span of trim error for life, and about 7 percent of parts at fast_hot would miss 2 percent.
     - serious
     - On the product path each trim point is the mean of 16 readings, and a point with fewer is refused. The noiseless ngspice benches enter one reading per point with source ngspice.
     - Trim tests with synthetic Gaussian readings (``tests/test_trim.py``), and the model bench's noisy trim over 200 parts at the five corners (row trim_yield).
   * - 22
     - A load beyond the range converted as a valid, wrong current. At slow_cold 30 mA read 21.24 mA, valid.
     - serious for the product
     - A reading more than 5 percent of span outside the trimmed range, or with V_MEAS past the characterised linear limit, is flagged out of range and carries no current. That flag is distinct from the invalid flag of a dead or rising rail.
     - Trim tests with synthetic readings, the planted fault that drops the flag, and the transient runs at 12, 20 and 30 mA recorded in ``runs/overrange.md``. The limit's characterisation is in ``runs/linear-limit.md``.
   * - 23
     - One trim at 27 C does not hold the reading over temperature. At 9.5 mA the reading is 14.1 to 14.5 percent of span low at -40 C and 16.9 to 18.1 percent high at 125 C.
     - serious for the product
     - A temperature mode. The cell temperature holds a PTAT string fed by a cascoded five-unit copy of the bias's PTAT current, with a pedestal of six CTAT units at its lower tap. The sequencer runs two temperature frames on request, the trim stores their difference at 27 C, and the conversion corrects the span with one set of coefficients that ``make temperature-coefficients`` fits at tt, ss and ff. Because a part's zero drifts further at a high G, the gain and offset terms each carry a share per gain code (failure note drift-zero-per-gain).
     - Bench ``drift`` at the five corners and with 8 mismatch samples at typical (rows drift, drift_mismatch, drift_stretch, temperature_error, temperature_error_mismatch), and the transient pair of temperature frames of ``runs/temperature.md``. The five corners share their processes with the fit.
   * - 24
     - The assembled macro is not drawn, so a swap or short between bias, front end and buffer, and the coupling of the top's wires onto VMUX, escape every row. Entry A said otherwise.
     - serious
     - The bias is drawn as a leaf, and the macro top is drawn from the drawn bias, front end and buffer and the temperature path, with its own configuration that runs DRC, LVS and extraction of the whole. Entry A states what is drawn.
     - ``signoff/macro.toml``: LVS of the top, which refuses the planted swap of the bias's IMIR and IBUF ports (``signoff/faults/layout_top_swap.patch``), and the row macro_span (``chain.span_mv`` on the extracted whole macro at typical).
   * - 25
     - A power-down inside a frame would give a wrong reading flagged valid.
     - serious
     - PD acts on the sequencer like reset. It clears the phase registers at once, holds both hold resets high, and is released through the reset synchroniser, so no SC comes until both holds have been sampled again after wake. WAKE_FRAME marks the first frame that converts after a release, and the reader flags that frame invalid, so it never pairs a V_REF from before power-down with a V_MEAS from after. In the macro, PD turns every branch off and holds the start-up node low, and the mirror gate goes to TAP_LO through a shifter in the tap domain (failure notes power-down-inside-frame and power-down-wide-sink-leakage). The range flag of finding 22 flags a reading more than 5 percent of span below the trimmed range.
     - Bench ``power_down`` at the five corners, whole macro in transient with PD entered at ticks 0, 3, 10, 16 and 17 (rows power_down_vdda, power_down_tap, power_down_tap_vdda_off, wake_frames and wake_error), and its planted fault ``signoff/faults/bias_power_down_open.patch``. ``logic.failures``, with PD entered at every tick of a frame in the sequencer bench and the reset test. Trim tests of the wake mark and of the low flag.
   * - 26
     - Sixteen readings per trim point in transient would multiply the trim bench by 17.
     - serious for CI
     - The ngspice benches enter one reading per point and say so, because their devices make no noise. The product path refuses a point with fewer than 16 readings.
     - Trim tests of the refusal. CI time recorded in the README.
   * - 27
     - The plan's rule of two K steps per G step, wider at higher G, would push the centring code at cold_low_shunt to about -3.
     - serious
     - Each MP3 finger is sized from the centring condition and narrows with G (0.5 um at the first step down to 0.3 um at the last). Each K finger is split in two, and its low-gain part conducts only below G code 4, so the K step lies between 8.3 and 14.8 mV at every G where binary fingers gave 5 to 18 mV. The trim sweep shows the room and the K extremes.
     - ``trim_sweep`` K extremes and room, and ``trim_dc`` at cold_low_shunt.
   * - 28
     - A single-ended temperature value carries the buffer's and the ADC's offsets, 1.6 to 4.2 C at 125 C.
     - serious
     - The temperature value is the difference of two taps of one string, each converted in its own temperature frame through the measurement hold, the mux and the buffer, and the PTAT copy is cascoded. The bias core's MP1 is cascoded too, because its V_SD followed VDDA and moved the core current 0.94 percent over the supply range (failure note bias-core-supply). The threshold offset of the core pair, which the review did not count, adds a term that is not proportional to absolute temperature, and one 27 C point cannot remove it.
     - Bench ``temperature`` at the five corners and with 8 mismatch samples at typical (rows temperature_low, temperature_high, temperature_slope, temperature_source and their mismatch rows), bench ``drift`` with the supplies moved to each corner's values after the 27 C point, and the planted fault of the copy on the CTAT gate line. The temperature error with mismatch misses its row, and ``signoff/pending`` lists it with its three attempts.
   * - 29
     - The budget of the reading over temperature did not close (3.9 to 4.4 percent against 3).
     - serious
     - The drift row holds the change from the 27 C reading at each corner's supplies, and the bench prints the total error, the temperature error and the uncorrected drift beside it.
     - Bench ``drift`` (rows drift, drift_mismatch and the stretch row drift_stretch).

Changes since the second review
-------------------------------

The design departs from the plan of the second review in these places. They have not had a review of their own.

- The steering switches MS1 to MS4 are 10 um wide instead of 2 um (finding 12).
- The diode MNCB that sets VCN is 2 um wide, which keeps the fold cascode MNC2 saturated at fast_hot (failure note fold-cascode-headroom).
- R_L is drawn as straight segments of the bias resistors' width, with NMOS shorting switches at its grounded end. Since finding 20 the gain trim has three bits, eight segments and seven steps of 1.13 to 1.14 times.
- A reading converts only when the V_REF of the frame before is valid too, because a frame samples V_MEAS about 1 us before its own V_REF.
- XRCG is drawn straight at the bent resistor's effective length, because Magic extracts the folded rppd with a wrong length and width.
- The sequencer releases its reset through a two-register synchroniser, so that the release is timed from the clock (failure note sequencer-reset-removal). The bench fixture releases RSTN two ticks earlier, which keeps every frame at its old time.
- The bias core's MP1 has a PMOS cascode, MPC1, biased from VCP, which also serves the cascode of the temperature copy (failure note bias-core-supply).
- Each K finger is split into a main part and a low-gain part that conducts only below G code 4, through a switch on ST4, the other side of the T4 shifter. With binary fingers the trim sweep's least room had fallen to 9.81 mV in one mismatch sample, against 10 mV, because one K step reached 15 to 16 mV at G 6 and 7 (failure note sweep-room-at-high-gain, ``runs/sweep-room.md``). K0 and K1 are stacks of 1 um long devices, so that every K code drifts alike with temperature (failure note k-finger-temperature-share).
- The temperature correction has per-code terms beside the common ones, fitted with two extra trims at each process (failure note drift-zero-per-gain).
- A part trimmed at 27 C reads its highest currents at 125 C with V_MEAS near the linear limit of 0.306 V, because its span grows by about 17 percent. The conversion flags a reading past it as out of range. The drift bench prints the highest V_MEAS and the number of such readings, and ``make record`` counts them.
- In the hold bench, each hold is sampled while the mux already selects it, so that the droop figure shows leakage and not the charge shared when the mux connects a held value. That sharing is a linear error which the chain and trim benches include.
