chain bench
* Whole macro at code 4 with the sequencer in d_cosim. Frames 2, 3 and 4
* carry 0.5, 5 and 9.5 mA.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/measrail.spice"
.include "$ROOT/cells/shunt.spice"
.include "$ROOT/benches/rail.spice"
.include "$ROOT/benches/sequencer.spice"
.include "$ROOT/benches/fixture.spice"

* Load current, stepped 15 ns into frames 3 and 4, clear of the clock edges
Iload load 0 pwl(0 0.5m 7.515u 0.5m 7.525u 5m 9.515u 5m 9.525u 9.5m)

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
save v(vout) v(sc) v(load) v(xfixture.tap_hi) v(xfixture.tap_lo) v(xfixture.xrail.pad) i(v.xfixture.vanalog)
tran 0.5n 11.7u 0 2n

* Read the ADC at each conversion
meas tran vmeas_low find v(vout) when v(sc)=0.5 rise=4
meas tran vref_low find v(vout) when v(sc)=0.5 rise=5
meas tran vmeas_mid find v(vout) when v(sc)=0.5 rise=6
meas tran vref_mid find v(vout) when v(sc)=0.5 rise=7
meas tran vmeas_high find v(vout) when v(sc)=0.5 rise=8
meas tran vref_high find v(vout) when v(sc)=0.5 rise=9

* Take supply current over frame 2, taps included
let tap_current = (v(xfixture.xrail.pad) - v(xfixture.tap_hi)) / 5 + (v(load) - v(xfixture.tap_lo)) / 5
let supply_current = tap_current - i(v.xfixture.vanalog)
meas tran idd_avg avg supply_current from=5.5u to=7.5u

* Report the held readings and figures
let span_mv = 1000 * (vmeas_high - vmeas_low)
let difference_low = vmeas_low - vref_low
let difference_mid = vmeas_mid - vref_mid
let difference_high = vmeas_high - vref_high
let mid_error_pct = abs(100 * (difference_mid - (difference_low + difference_high) / 2) / (difference_high - difference_low))
let idd_ua = 1e6 * idd_avg
echo "vref_0p5ma_v = $&vref_low"
echo "vmeas_0p5ma_v = $&vmeas_low"
echo "vref_5ma_v = $&vref_mid"
echo "vmeas_5ma_v = $&vmeas_mid"
echo "vref_9p5ma_v = $&vref_high"
echo "vmeas_9p5ma_v = $&vmeas_high"
echo "span_mv = $&span_mv"
echo "mid_error_pct = $&mid_error_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
