temperature value bench
* Both temperature taps through the measurement hold, the mux and the buffer,
* on operating points of the whole macro with a temperature frame's phases
* held, at every G, at -40 and 125 C at the corner's process and supplies.
* The upper tap rises and the lower tap falls monotonically with temperature,
* so the ends of the range hold the extremes of both.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/cells/measrail.spice"
.include "$ROOT/cells/shunt.spice"
.include "$ROOT/benches/rail.spice"

* The reference hold floats at DC, so every node gets 1e12 ohm to ground
.option rshunt=1e12

Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 5m
Vk2 k2 0 {vdd}
Vk1 k1 0 0
Vk0 k0 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Ven_ref en_ref 0 0
Ven_meas en_meas 0 0
Vsel sel_meas 0 {vdd}
Vrst_ref rst_ref 0 0
Vrst_meas rst_meas 0 0
Ven_temp en_temp 0 {vdd}
Vtemp_tap temp_tap 0 0
Xdut vdda 0 tap_hi tap_lo k2 k1 k0 g2 g1 g0 rst_ref rst_meas en_ref en_meas sel_meas en_temp temp_tap 0 vout
+ measrail
Xadc vout 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Take the logic high level from the supply
* Vectors belong to the plot of their analysis, so the extremes are kept as
* variables, which every later plot sees.
op
let high_level = v(vdda)
set high = "$&high_level"
set low_v = 1
set high_v = 0
set slope_mv_k = 1
set source_ua = 100

* Read both taps at every G and temperature
foreach gain 0 1 2 3 4 5 6 7
  alter vg0 dc = 0
  alter vg1 dc = 0
  alter vg2 dc = 0
  if $gain % 2 = 1
    alter vg0 dc = $high
  end
  if $gain % 4 > 1
    alter vg1 dc = $high
  end
  if $gain > 3
    alter vg2 dc = $high
  end
  foreach celsius -40 125
    option temp = $celsius
    alter vtemp_tap dc = $high
    op
    let upper = v(vout)
    * The PTAT current is read in R_A, which carries all of ITEMP at DC: the
    * extracted bias numbers its devices anew, so its copy cannot be probed by name.
    let source = abs(@n.xdut.xtemperature.xra.nr1[ibody]) * 1e6
    set upper_v = "$&upper"
    set source_now = "$&source"
    alter vtemp_tap dc = 0
    op
    let lower = v(vout)
    set lower_v = "$&lower"
    let difference = $upper_v - $lower_v
    echo "temperature: G $gain at $celsius C, upper $upper_v V, lower $lower_v V, difference $&difference V, source $source_now uA"
    if $celsius = -40
      set cold_difference = "$&difference"
    end
    if $celsius = 125
      let slope = ($&difference - $cold_difference) / 165 * 1e3
      if slope < $slope_mv_k
        set slope_mv_k = "$&slope"
      end
    end
    if $lower_v < $low_v
      set low_v = $lower_v
    end
    if $upper_v > $high_v
      set high_v = $upper_v
    end
    if $source_now < $source_ua
      set source_ua = $source_now
    end
  end
end

* Print the extremes
echo "low_v = $low_v"
echo "high_v = $high_v"
echo "slope_mv_k = $slope_mv_k"
echo "source_ua = $source_ua"
.endc
.end
