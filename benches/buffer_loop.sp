Buffer loop gain
* Supply
Vsupply vdda 0 {vdd}

* Bias block
* IBUF sinks the buffer's bias, and IMIR feeds the sense mirror's NMOS diode as at the top level.
Xbias vdda 0 0 imir ibias itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped 0 vtemp temperature
Xsense imir imir 0 0 sg13_lv_nmos w=4u l=2u

* Buffer supply probe
Vbuffer vdda vbuffer 0

* Source
* DC input at {vin} through the mux's 5 kohm, drawn as rppd
Vsource source 0 {vin}
Xsource source in 0 rppd w=0.5u l=9.6u

* Device under test
Xdut vbuffer 0 0 in fb out ibias buffer

* ADC load
* cap_cmim of 36.5 um square, 2.0 pF at typical
Xload out 0 cap_cmim w=36.5u l=36.5u

* Loop break
* The inductor closes the loop at DC and opens it in AC, and the capacitor injects the test signal at VFB.
Lbreak out fb 1e9
Cinject inject fb 1e3
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* Measure the operating point
op
let idd_ua = 1e6*i(vbuffer)
let offset_mv = 1e3*(v(out)-v(in))
echo "idd_ua = $&idd_ua"
echo "offset_mv = $&offset_mv"

* Sweep the loop gain
ac dec 40 1 10g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* Find unity gain
let ugf_hz = -1
meas ac ugf_hz when loop_db=0 fall=1
let dc_gain_db = loop_db[0]
let dc_phase = loop_phase[0]

* Print checked figures
if ugf_hz > 0
  let unity_phase_deg = -1e9
  meas ac unity_phase_deg find loop_phase at=ugf_hz
  if unity_phase_deg > -1e8
    let pm_deg = 180 + unity_phase_deg
    let ugf_mhz = ugf_hz/1e6
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end
end
if abs(dc_phase) < 5
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
