Bias start-up from a supply ramp

* Supply ramp from 0 V
Vsupply vdda 0 PWL(0 0 {ramp_us*1u} {vdd})

* Bias under test
Xbias vdda 0 0 imir ibuf itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped 0 vtemp temperature

* Sense mirror input diode on IMIR
Vimir imir imir_load 0
Xload_imir imir_load imir_load 0 0 sg13_lv_nmos w=4u l=2u ng=1

* Buffer bias diode on IBUF
Vibuf ibuf_load ibuf 0
Xload_ibuf ibuf_load ibuf_load vdda vdda sg13_lv_pmos w=4u l=2u ng=1

* Top-level wires (estimate)
Cwire_imir imir 0 10f
Cwire_ibuf ibuf 0 10f

.csparam ramp_time={ramp_us*1u}

.control
set num_threads=1
save i(Vimir) i(Vibuf) i(Vsupply)

* Run to 10 us after the end of the ramp
let settle_time = ramp_time + 10u
let stop_time = settle_time + 0.5u
tran 5n $&stop_time
echo "startup: transient done, measuring at $&settle_time s"

* Measure the currents 10 us after the ramp
let iref_a = -1
let ibuf_a = -1
let supply_a = 1
meas tran iref_a find i(Vimir) at=$&settle_time
meas tran ibuf_a find i(Vibuf) at=$&settle_time
meas tran supply_a find i(Vsupply) at=$&settle_time

* Print only what was measured
if iref_a > -1
  let iref_ua = iref_a * 1e6
  echo "iref_ua = $&iref_ua"
end
if ibuf_a > -1
  let ibuf_ua = ibuf_a * 1e6
  echo "ibuf_ua = $&ibuf_ua"
end
if supply_a < 1
  let supply_ua = -supply_a * 1e6
  echo "supply_ua = $&supply_ua"
end
.endc
.end
