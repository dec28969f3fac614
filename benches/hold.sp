* Hold droop bench

.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.param tick=62.5n
.param t0=250n

* Supplies
* The holds and the mux have a source of their own, so their current is read alone.
Vsupply VDDA 0 {vdd}
Vsupply_blocks VDDA_BLOCKS 0 {vdd}
Vsupply_buffer VDDA_BUFFER 0 {vdd}

* Sense mirror output
* The source stands for V_S behind R_L. It returns to the park level 10 ns
* after each EN falls, because the mirror's own steering settles slower than
* the sampling switch opens.
Vsense SENSE_SOURCE 0 pwl(0 0.2
+ {t0+4*tick} 0.2 {t0+4*tick+1n} 0.3 {t0+15*tick+10n} 0.3 {t0+15*tick+11n} 0.2
+ {t0+20*tick} 0.2 {t0+20*tick+1n} 0.1 {t0+31*tick+10n} 0.1 {t0+31*tick+11n} 0.2
+ {t0+54*tick} 0.2 {t0+54*tick+1n} 0.1 {t0+65*tick+10n} 0.1 {t0+65*tick+11n} 0.2
+ {t0+70*tick} 0.2 {t0+70*tick+1n} 0.3 {t0+81*tick+10n} 0.3 {t0+81*tick+11n} 0.2)
* R_L, 46 kohm of rppd, 89.3 um over an effective 0.506 um at 260 ohm/sq
XRload SENSE_SOURCE VS 0 rppd w=0.5u l=89.3u b=0

* Park level
Vpark PARK_SOURCE 0 0.2
XRpark PARK_SOURCE VPARK 0 rppd w=0.5u l=89.3u b=0

* Control sources
* MEAS holds 0.3 V and REF 0.1 V. Each hold is reset and sampled in the plan's
* ticks while the mux already selects it, so its 2 us window sees only leakage
* and the other hold's switching, not the charge that the buffer input shares
* when the mux moves. MEAS is sampled in ticks 4 to 14 and REF in ticks 20 to
* 30. SEL_MEAS moves to REF at tick 48, which gives the select step at tick 50,
* where SC would convert REF. REF is then sampled again in ticks 54 to 64 and
* held, while MEAS is sampled in ticks 70 to 80.
Vrst_meas RST_MEAS_IDEAL 0 pwl(0 0
+ {t0+1*tick} 0 {t0+1*tick+0.2n} {vdd} {t0+3*tick} {vdd} {t0+3*tick+0.2n} 0
+ {t0+67*tick} 0 {t0+67*tick+0.2n} {vdd} {t0+69*tick} {vdd} {t0+69*tick+0.2n} 0)
Ven_meas EN_MEAS_IDEAL 0 pwl(0 0
+ {t0+4*tick} 0 {t0+4*tick+0.2n} {vdd} {t0+15*tick} {vdd} {t0+15*tick+0.2n} 0
+ {t0+70*tick} 0 {t0+70*tick+0.2n} {vdd} {t0+81*tick} {vdd} {t0+81*tick+0.2n} 0)
Vrst_ref RST_REF_IDEAL 0 pwl(0 0
+ {t0+17*tick} 0 {t0+17*tick+0.2n} {vdd} {t0+19*tick} {vdd} {t0+19*tick+0.2n} 0
+ {t0+51*tick} 0 {t0+51*tick+0.2n} {vdd} {t0+53*tick} {vdd} {t0+53*tick+0.2n} 0)
Ven_ref EN_REF_IDEAL 0 pwl(0 0
+ {t0+20*tick} 0 {t0+20*tick+0.2n} {vdd} {t0+31*tick} {vdd} {t0+31*tick+0.2n} 0
+ {t0+54*tick} 0 {t0+54*tick+0.2n} {vdd} {t0+65*tick} {vdd} {t0+65*tick+0.2n} 0)
Vsel SEL_IDEAL 0 pwl(0 {vdd} {t0+48*tick} {vdd} {t0+48*tick+0.2n} 0)

* Control drivers
* Each source passes two kit inverters, as the sequencer's outputs do.
Xrst_meas_1 RST_MEAS_B RST_MEAS_IDEAL VDDA 0 sg13g2_inv_1
Xrst_meas_2 RST_MEAS RST_MEAS_B VDDA 0 sg13g2_inv_2
Xen_meas_1 EN_MEAS_B EN_MEAS_IDEAL VDDA 0 sg13g2_inv_1
Xen_meas_2 EN_MEAS EN_MEAS_B VDDA 0 sg13g2_inv_2
Xrst_ref_1 RST_REF_B RST_REF_IDEAL VDDA 0 sg13g2_inv_1
Xrst_ref_2 RST_REF RST_REF_B VDDA 0 sg13g2_inv_2
Xen_ref_1 EN_REF_B EN_REF_IDEAL VDDA 0 sg13g2_inv_1
Xen_ref_2 EN_REF EN_REF_B VDDA 0 sg13g2_inv_2
Xsel_1 SEL_B SEL_IDEAL VDDA 0 sg13g2_inv_1
Xsel_2 SEL_MEAS SEL_B VDDA 0 sg13g2_inv_2

* Holds and mux
Xhold_ref VDDA_BLOCKS 0 VS EN_REF RST_REF VPARK HOLD_REF sample_hold
Xhold_meas VDDA_BLOCKS 0 VS EN_MEAS RST_MEAS VPARK HOLD_MEAS sample_hold
Xmux VDDA_BLOCKS 0 HOLD_REF HOLD_MEAS SEL_MEAS MUX_OUT tg_mux

* Wire estimates
* The same loads as the top level's between blocks.
Cwire_ref HOLD_REF 0 5f
Cwire_meas HOLD_MEAS 0 5f
Cwire_out MUX_OUT 0 5f

* Bias, output buffer and ADC input
* A diode-connected NMOS stands in for the sense mirror's input on IMIR.
Xbias VDDA_BUFFER 0 0 IMIR IBIAS itemp iped bias
* Temperature string as the bias's ITEMP and IPED load
Xtemperature VDDA_BUFFER 0 itemp iped 0 vtemp temperature
XNmirror_diode IMIR IMIR 0 0 sg13_lv_nmos w=10u l=1u ng=1
Xbuffer VDDA_BUFFER 0 0 MUX_OUT VOUT VOUT IBIAS buffer
XCadc VOUT 0 cap_cmim w=36.5u l=36.5u

* Start the holds at the park level
* With every switch open at time zero both held nodes float, and the
* operating point does not converge. The initial condition pins them at 0.2 V
* while the operating point is solved and releases them for the transient.
* Each hold is reset before it samples, so the droop does not depend on it.
.ic v(HOLD_REF)=0.2 v(HOLD_MEAS)=0.2

.control
set num_threads=1
save v(HOLD_REF) v(HOLD_MEAS) v(EN_REF) v(EN_MEAS) v(SEL_MEAS) i(Vsupply_blocks) v(VOUT)
tran 0.1n 6.4u

* Find where the switches open and the mux moves
let ok = 1
let t_meas_off = -1
let t_ref_off = -1
let t_select_ref = -1
meas tran t_meas_off when v(EN_MEAS)=0.5 fall=1
meas tran t_ref_off when v(EN_REF)=0.5 fall=2
meas tran t_select_ref when v(SEL_MEAS)=0.5 fall=1
if t_meas_off < 0 | t_ref_off < 0 | t_select_ref < 0
  let ok = 0
end

* Measure MEAS over its 2 us window
let before_meas = t_meas_off - 1n
let start_meas = t_meas_off + 20n
let end_meas = start_meas + 2u
let sampled_meas = -1
let held_meas = -1
let max_meas = -1
let min_meas = -1
meas tran sampled_meas find v(HOLD_MEAS) at=$&before_meas
meas tran held_meas find v(HOLD_MEAS) at=$&start_meas
meas tran max_meas max v(HOLD_MEAS) from=$&start_meas to=$&end_meas
meas tran min_meas min v(HOLD_MEAS) from=$&start_meas to=$&end_meas
if sampled_meas < 0 | held_meas < 0 | max_meas < 0 | min_meas < 0
  let ok = 0
end

* Measure REF over its 2 us window
let before_ref = t_ref_off - 1n
let start_ref = t_ref_off + 20n
let end_ref = start_ref + 2u
let sampled_ref = -1
let held_ref = -1
let max_ref = -1
let min_ref = -1
meas tran sampled_ref find v(HOLD_REF) at=$&before_ref
meas tran held_ref find v(HOLD_REF) at=$&start_ref
meas tran max_ref max v(HOLD_REF) from=$&start_ref to=$&end_ref
meas tran min_ref min v(HOLD_REF) from=$&start_ref to=$&end_ref
if sampled_ref < 0 | held_ref < 0 | max_ref < 0 | min_ref < 0
  let ok = 0
end

* Measure the select step on REF at the SC tick
let before_select = t_select_ref - 1n
let at_convert = t_select_ref + 125n
let unselected_ref = -1
let converted_ref = -1
meas tran unselected_ref find v(HOLD_REF) at=$&before_select
meas tran converted_ref find v(HOLD_REF) at=$&at_convert
if unselected_ref < 0 | converted_ref < 0
  let ok = 0
end

* Check that the buffer follows the selected hold
let output_end = -1
let hold_end = -1
meas tran output_end find v(VOUT) at=$&end_ref
meas tran hold_end find v(HOLD_REF) at=$&end_ref
if output_end < 0 | hold_end < 0
  let ok = 0
else
  if abs(output_end - hold_end) > 20m
    echo "hold bench: the buffer does not follow the hold"
    let ok = 0
  end
end

* Measure the blocks' supply in a quiet stretch
let quiet_start = 250n + 34*62.5n
let quiet_end = 250n + 47*62.5n
let supply_avg = 1
meas tran supply_avg avg i(Vsupply_blocks) from=$&quiet_start to=$&quiet_end
if supply_avg > 0
  let ok = 0
end

* Print figures
if ok
  let droop_meas = 1e3 * max(max_meas - held_meas, held_meas - min_meas)
  let droop_ref = 1e3 * max(max_ref - held_ref, held_ref - min_ref)
  let droop_mv = max(droop_meas, droop_ref)
  let pedestal_meas = 1e3 * (held_meas - sampled_meas)
  let pedestal_ref = 1e3 * (held_ref - sampled_ref)
  let pedestal_mv = max(abs(pedestal_meas), abs(pedestal_ref))
  let select_step_mv = 1e3 * (converted_ref - unselected_ref)
  let static_na = -1e9 * supply_avg
  echo "droop_mv = $&droop_mv"
  echo "droop_meas_mv = $&droop_meas"
  echo "droop_ref_mv = $&droop_ref"
  echo "pedestal_mv = $&pedestal_mv"
  echo "pedestal_meas_mv = $&pedestal_meas"
  echo "pedestal_ref_mv = $&pedestal_ref"
  echo "select_step_mv = $&select_step_mv"
  echo "sampled_meas_v = $&sampled_meas"
  echo "sampled_ref_v = $&sampled_ref"
  echo "static_na = $&static_na"
else
  echo "hold bench: a measure failed, no figures printed"
end
.endc
.end
