Buffer step response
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

* Step source
* 0.12 to 0.28 V and back with 1 ns edges, through the mux's 5 kohm drawn as rppd
Vstep source 0 dc 0.12 ac 1 pwl(0 0.12 100n 0.12 101n 0.28 600n 0.28 601n 0.12 1100n 0.12)
Xsource source drive 0 rppd w=0.5u l=9.6u
Vprobe drive in 0

* Device under test in unity gain
Xdut vbuffer 0 0 in out out ibias buffer

* ADC load
* cap_cmim of 36.5 um square, 2.0 pF at typical
Xload out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Measure the operating point
op
let idd_ua = 1e6*i(vbuffer)
echo "idd_ua = $&idd_ua"

* Measure input capacitance at 1 MHz
ac lin 1 1meg 1meg
let cin_ff = 1e15*imag(i(vprobe)/v(in))/(2*pi*1e6)
if cin_ff > 0
  echo "cin_ff = $&cin_ff"
end

* Sweep the input window
* Linearity is the largest deviation of VOUT - VIN from the line through its values at 0.1 V and 0.3 V.
dc vstep 0.1 0.3 0.005
let error = v(out) - v(in)
let last = length(error) - 1
let line = error[0] + (error[last] - error[0])*(v(in) - 0.1)/0.2
let linearity_mv = 1e3*vecmax(abs(error - line))
let offset_mv = 1e3*error[20]
echo "offset_mv = $&offset_mv"
echo "linearity_mv = $&linearity_mv"

* Run the step response
tran 0.05n 1100n 0 0.1n
linearize v(out)

* Keep the response for the datasheet
wrdata buffer_step.txt v(out)
let t = time
let vout = v(out)
let band = 0.16e-3

* Average each final value over the end of its half
let window = (t ge 540n) and (t le 595n)
let final_up = mean(vout*window)/mean(window)
let window = (t ge 1040n) and (t le 1095n)
let final_down = mean(vout*window)/mean(window)

* Find the last sample outside the band after each edge
let half = (t ge 100n) and (t le 600n)
let last_up = vecmax(t*half*(abs(vout - final_up) gt band))
let half = (t ge 600n) and (t le 1100n)
let last_down = vecmax(t*half*(abs(vout - final_down) gt band))
let settle_up_ns = 1e9*(last_up - 100n)
let settle_down_ns = 1e9*(last_down - 600n)

* Print only a settled, full-size step
* Both halves must reach their ends of the step and stay in the band over the averaging window.
let step_v = final_up - final_down
let sane = (abs(final_up - 0.28) lt 10m) and (abs(final_down - 0.12) lt 10m)
let sane = sane and (abs(step_v - 0.16) lt 8m)
let sane = sane and (last_up lt 540n) and (last_down lt 1040n)
let sane = sane and (settle_up_ns gt 0) and (settle_down_ns gt 0)
if sane
  let settle_ns = max(settle_up_ns, settle_down_ns)
  echo "settle_up_ns = $&settle_up_ns"
  echo "settle_down_ns = $&settle_down_ns"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
