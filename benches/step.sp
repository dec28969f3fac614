step bench
* Whole macro at code 4 under load steps of 0.5 to 9.5 mA with 1 ns edges.
* Seven steps land late in an EN_REF window, 12 to 100 ns before it closes at
* the macro pin, where the mirror's response to the tap step reaches the
* reference hold with the least time to recover. The eighth lands in the middle
* of an EN_MEAS window.
*
* Frame  current          role
* 1      0.5 mA           settled reference and measurement
* 2      step up at -20   held V_REF under the step
* 3, 4   9.5 mA           first full sample, then settled
* 5      step down at -60
* 6, 7   0.5 mA           first full sample, then settled; step up at -100
* 8, 9   9.5 mA           first full sample, then settled
* 10     step down in the EN_MEAS window
* 11, 12 0.5 mA           first full sample, then settled; step up at -12
* 13     9.5 mA           first full sample; step down at -12
* 14     0.5 mA           first full sample; step up at -16
* 15     9.5 mA           first full sample; step down at -16
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/measrail.spice"
.include "$ROOT/cells/shunt.spice"
.include "$ROOT/benches/rail.spice"
.include "$ROOT/benches/sequencer.spice"
.include "$ROOT/benches/fixture.spice"

* Load current
* EN_REF of frame f falls at the macro pin about 1 ns after the clock edge at
* 3.4375 us + f x 2 us, and each step of frames 12 to 15 is centred its stated
* time before that.
Iload load 0 pwl(0 0.5m 7.4175u 0.5m 7.4185u 9.5m 13.3775u 9.5m 13.3785u 0.5m
+ 17.3375u 0.5m 17.3385u 9.5m 22.0775u 9.5m 22.0785u 0.5m
+ 27.4260u 0.5m 27.4270u 9.5m 29.4260u 9.5m 29.4270u 0.5m
+ 31.4220u 0.5m 31.4230u 9.5m 33.4220u 9.5m 33.4230u 0.5m)

* Position code 4 and gain code 3
Vk2 k2 0 {vdd}
Vk1 k1 0 0
Vk0 k0 0 0
Vg2 g2 0 0
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}

* No temperature frames
Vtemp_req temp_req 0 0
* Never powered down
Vpd pd 0 0
Xfixture load vout sc k2 k1 k0 g2 g1 g0 temp_req temp_frame temp_tap pd wake_frame fixture

.control
set num_threads=1
save v(vout) v(sc) v(xfixture.en_ref)
tran 0.5n 33.7u 0 2n

* Read V_MEAS of frame f at edge 2f and V_REF at edge 2f+1
meas tran vmeas_1 find v(vout) when v(sc)=0.5 rise=2
meas tran vref_1 find v(vout) when v(sc)=0.5 rise=3
meas tran vref_2 find v(vout) when v(sc)=0.5 rise=5
meas tran vmeas_3 find v(vout) when v(sc)=0.5 rise=6
meas tran vref_3 find v(vout) when v(sc)=0.5 rise=7
meas tran vmeas_4 find v(vout) when v(sc)=0.5 rise=8
meas tran vref_4 find v(vout) when v(sc)=0.5 rise=9
meas tran vref_5 find v(vout) when v(sc)=0.5 rise=11
meas tran vmeas_6 find v(vout) when v(sc)=0.5 rise=12
meas tran vref_6 find v(vout) when v(sc)=0.5 rise=13
meas tran vmeas_7 find v(vout) when v(sc)=0.5 rise=14
meas tran vref_7 find v(vout) when v(sc)=0.5 rise=15
meas tran vmeas_8 find v(vout) when v(sc)=0.5 rise=16
meas tran vref_8 find v(vout) when v(sc)=0.5 rise=17
meas tran vmeas_9 find v(vout) when v(sc)=0.5 rise=18
meas tran vref_9 find v(vout) when v(sc)=0.5 rise=19
meas tran vref_10 find v(vout) when v(sc)=0.5 rise=21
meas tran vmeas_11 find v(vout) when v(sc)=0.5 rise=22
meas tran vref_11 find v(vout) when v(sc)=0.5 rise=23
meas tran vmeas_12 find v(vout) when v(sc)=0.5 rise=24
meas tran vref_12 find v(vout) when v(sc)=0.5 rise=25
meas tran vmeas_13 find v(vout) when v(sc)=0.5 rise=26
meas tran vref_13 find v(vout) when v(sc)=0.5 rise=27
meas tran vmeas_14 find v(vout) when v(sc)=0.5 rise=28
meas tran vref_14 find v(vout) when v(sc)=0.5 rise=29
meas tran vmeas_15 find v(vout) when v(sc)=0.5 rise=30
meas tran vref_15 find v(vout) when v(sc)=0.5 rise=31

* Find where EN_REF falls after each late step
meas tran en_ref_2 when v(xfixture.en_ref)=0.5 fall=1 td=7.418u
meas tran en_ref_5 when v(xfixture.en_ref)=0.5 fall=1 td=13.378u
meas tran en_ref_7 when v(xfixture.en_ref)=0.5 fall=1 td=17.338u
meas tran en_ref_12 when v(xfixture.en_ref)=0.5 fall=1 td=27.4265u
meas tran en_ref_13 when v(xfixture.en_ref)=0.5 fall=1 td=29.4265u
meas tran en_ref_14 when v(xfixture.en_ref)=0.5 fall=1 td=31.4225u
meas tran en_ref_15 when v(xfixture.en_ref)=0.5 fall=1 td=33.4225u

* Take the worst miss of a step's stated lead on EN_REF
compose falls values $&en_ref_2 $&en_ref_5 $&en_ref_7 $&en_ref_12 $&en_ref_13 $&en_ref_14 $&en_ref_15
compose centre values 7.418u 13.378u 17.338u 27.4265u 29.4265u 31.4225u 33.4225u
compose stated values 20n 60n 100n 12n 12n 16n 16n
let lead_miss_ns = 1e9 * vecmax(abs(falls - centre - stated))
echo "lead_miss_ns = $&lead_miss_ns"

* Take the largest move of held V_REF from its settled value at 0.5 mA
compose held values $&vref_2 $&vref_3 $&vref_4 $&vref_5 $&vref_6 $&vref_7 $&vref_8 $&vref_9 $&vref_10 $&vref_11
+ $&vref_12 $&vref_13 $&vref_14 $&vref_15
let ref_shift_mv = 1000 * vecmax(abs(held - vref_1))

* Take the largest error of a first full sample against the settled one
compose first values $&vmeas_3 $&vmeas_6 $&vmeas_8 $&vmeas_11 $&vmeas_13 $&vmeas_14 $&vmeas_15
compose settled values $&vmeas_4 $&vmeas_7 $&vmeas_9 $&vmeas_12 $&vmeas_9 $&vmeas_12 $&vmeas_9
let span = vmeas_4 - vmeas_1
let first_error_pct = 100 * vecmax(abs(first - settled)) / span
let span_mv = 1000 * span
echo "span_mv = $&span_mv"

* List the held values of each frame for the datasheet
echo "held 1 $&vref_1 $&vmeas_1"
echo "held 2 $&vref_2 none"
echo "held 3 $&vref_3 $&vmeas_3"
echo "held 4 $&vref_4 $&vmeas_4"
echo "held 5 $&vref_5 none"
echo "held 6 $&vref_6 $&vmeas_6"
echo "held 7 $&vref_7 $&vmeas_7"
echo "held 8 $&vref_8 $&vmeas_8"
echo "held 9 $&vref_9 $&vmeas_9"
echo "held 10 $&vref_10 none"
echo "held 11 $&vref_11 $&vmeas_11"
echo "held 12 $&vref_12 $&vmeas_12"
echo "held 13 $&vref_13 $&vmeas_13"
echo "held 14 $&vref_14 $&vmeas_14"
echo "held 15 $&vref_15 $&vmeas_15"

* Print the figures only if every late step landed where stated
* A sequencer that gains or loses a tick in d_cosim moves EN_REF by 62.5 ns,
* and the step would then test another moment of the frame.
if lead_miss_ns > 1
  echo "a late step missed its stated lead on EN_REF by $&lead_miss_ns ns"
else
  echo "ref_shift_mv = $&ref_shift_mv"
  echo "first_error_pct = $&first_error_pct"
end
.endc
.end
