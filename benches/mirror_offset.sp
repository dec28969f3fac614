mirror_offset bench
* Input-referred offset of the sense mirror at code 4. Each run is one
* mismatch sample; the offset is the shunt drop that V_MEAS - V_REF reads at
* zero load current, through the gain that the same sample shows.
.include "$ROOT/cells/shunt.spice"
.include "$ROOT/benches/rail.spice"

* Supplies and the monitored rail
Vanalog vdda 0 {vdd}
Vcore core 0 {vcore}
Xrail core tap_hi tap_lo load rail
Iload load 0 0

* Bias with the buffer's diode as its second load
Xbias vdda 0 0 imir ibuf itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature vdda 0 itemp iped 0 vtemp temperature
XMbuffer_diode ibuf ibuf vdda vdda sg13_lv_pmos w=4u l=2u

* Mirror at code 4, loaded by a closed hold switch and its capacitor
Vk2 k2 0 {vdd}
Vk1 k1 0 0
Vk0 k0 0 0
Ven en_meas 0 0
Vg2 g2 0 0
Vg1 g1 0 {vdd}
Vg0 g0 0 {vdd}
Xmirror vdda 0 0 tap_hi tap_lo imir k2 k1 k0 g2 g1 g0 en_meas vs vpark sense_mirror
Xhold vs 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1

* Read the reference level, then the measurement level at zero and 9.5 mA
op
alter ven dc = v(vdda)
op
alter iload dc = 9.5m
op

* Refer the difference at zero load to the input
let drop = op3.v(xrail.pad) - op3.v(load)
let gain = (op3.v(vs) - op2.v(vs)) / drop
let offset_mv = 1000 * (op2.v(vs) - op1.v(vs)) / gain
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end
