Bias loop gain
* The V_GS-over-R_2 loop runs from CTAT through MN5's gate to DRIVE and back
* through the follower MQ. It is broken at MN5's gate. The cell cannot be cut
* open from outside, so two replicas of MN5 do it: the first copies MN5's own
* drain current and returns it to DRIVE, which cancels MN5, and the second puts
* back the same current with its gate on the test signal. Both replicas see
* MN5's exact terminal voltages at DC, so the closed loop's operating point is
* kept, CTAT still carries MN5's real gate, and DRIVE still carries MN5's real
* drain. The bench reaches MN5 only through the nets CTAT and DRIVE, because the
* extracted bias numbers its devices anew.

* Supply
Vsupply vdda 0 {vdd}

* Bias under test
Xbias vdda 0 0 imir ibuf itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped 0 vtemp temperature

* Bias loads
* IMIR feeds a diode of the sense mirror's reference input size, and IBUF the real buffer.
Xmirror_input imir imir 0 0 sg13_lv_nmos w=10u l=4u ng=4
Xbuffer vdda 0 0 buffer_in vout vout ibuf buffer
Vbuffer_in buffer_in 0 0.2
Xadc vout 0 cap_cmim w=36.5u l=36.5u

* Top-level wires (estimate)
Cwire_imir imir 0 10f
Cwire_ibuf ibuf 0 10f

* MN5's terminal voltages
* The ideal copies load neither node.
Egate gate_copy 0 xbias.ctat 0 1
Edrain drain_copy 0 xbias.drive 0 1

* Cancelling replica
* Same size as MN5 in the bias cell. The bench checks at 1 Hz that it cancels
* MN5, so a resized MN5 stops the run.
Vcancel drain_copy cancel_drain 0
Xcancel cancel_drain gate_copy 0 0 sg13_lv_nmos w=2u l=1u ng=1
Fcancel 0 xbias.drive Vcancel 1

* Test replica
* The inductor holds its gate at CTAT's DC level, and the capacitor injects the test signal.
Lbreak gate_copy test_gate 1e9
Cinject inject test_gate 1e3
Vinject inject 0 dc 0 ac 1
Vtest drain_copy test_drain 0
Xtest test_drain test_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1
Ftest xbias.drive 0 Vtest 1

* Exactness probe
* A current into CTAT with the test signal off reaches DRIVE only through what
* the cancelling replica leaves of MN5, so the break is exact if DRIVE stays still.
Iprobe 0 xbias.ctat dc 0 ac 0

.control
set num_threads=1
let ok = 1

* Check the operating point
* The replicas see MN5's terminal voltages, so each carries MN5's current if it is MN5's size.
op
let cancel_na = 1e9*i(vcancel)
let test_na = 1e9*i(vtest)
let ctat_v = v(xbias.ctat)
let drive_v = v(xbias.drive)
echo "bias loop: replicas $&cancel_na and $&test_na nA, CTAT $&ctat_v V, DRIVE $&drive_v V"
if cancel_na < 100
  echo "bias loop: MN5's replica carries under 100 nA, the bias has not started"
  let ok = 0
end
set started = "$&ok"

* Check that the break is exact
* At 1 Hz the test signal reaches DRIVE through the test replica alone, and the probe
* current through what is left of MN5 once its replica cancels it. The ratio of the
* two transfers to DRIVE is the replica's relative error from MN5.
ac lin 1 1 1
let through_test = abs(v(xbias.drive)/v(test_gate))
set through_test = "$&through_test"
alter @vinject[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1 1
let left_of_mn5 = abs(v(xbias.drive)/v(xbias.ctat))
let break_error = left_of_mn5/$through_test
set break_error = "$&break_error"
echo "bias loop: break error $break_error at 1 Hz"
alter @vinject[acmag] = 1
alter @iprobe[acmag] = 0

* Sweep the loop gain
ac dec 40 1 10g
let ok = $started
if $break_error > 1e-3
  echo "bias loop: the replicas do not cancel MN5, the break is not exact"
  let ok = 0
end
let loop = -v(xbias.ctat)/v(test_gate)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase_deg = loop_phase[0]
echo "bias loop: $&dc_gain_db dB and $&dc_phase_deg deg at 1 Hz"
if dc_gain_db < 0
  echo "bias loop: the loop gain is below 0 dB at 1 Hz"
  let ok = 0
end
if abs(dc_phase_deg) > 5
  echo "bias loop: the loop is not negative feedback at 1 Hz"
  let ok = 0
end

* Find the crossover
let crossover_hz = -1
meas ac crossover_hz when loop_db=0 fall=1
if crossover_hz < 0
  echo "bias loop: the loop gain never crosses 0 dB"
  let ok = 0
end

* Check that the gain stays below 0 dB above the crossover
if ok
  let above_hz = 1.1*crossover_hz
  let peak_above_db = 1e9
  meas ac peak_above_db max loop_db from=$&above_hz to=10g
  if peak_above_db > -1e-3
    echo "bias loop: the loop gain comes back to 0 dB above the crossover"
    let ok = 0
  end
end

* Read the phase at the crossover
let crossover_phase_deg = 1e9
if ok
  meas ac crossover_phase_deg find loop_phase at=crossover_hz
  if crossover_phase_deg > 1e8
    echo "bias loop: the phase at the crossover could not be read"
    let ok = 0
  end
end

* Print figures
if ok
  let pm_deg = 180 + crossover_phase_deg
  let crossover_mhz = crossover_hz/1e6
  echo "pm_deg = $&pm_deg"
  echo "crossover_mhz = $&crossover_mhz"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "bias loop: no figures printed"
end
.endc
.end
