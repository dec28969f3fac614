* Front end from taps to mux
.subckt front_end VDDA VSSA PD TAP_HI TAP_LO IREF K2 K1 K0 G2 G1 G0 RST_REF RST_MEAS EN_REF EN_MEAS
+ SEL_MEAS EN_TEMP VTEMP VMUX

* Sense mirror
Xmirror VDDA VSSA PD TAP_HI TAP_LO IREF K2 K1 K0 G2 G1 G0 EN_MEAS vs vpark sense_mirror

* Hold capacitors
Xhold_ref VDDA VSSA vs EN_REF RST_REF vpark vref sample_hold
Xhold_meas VDDA VSSA vs EN_MEAS RST_MEAS vpark vmeas sample_hold

* Temperature entry
* In a temperature frame EN_TEMP takes EN_MEAS's window, so the measurement
* hold samples the temperature tap in place of V_S.
Xtemperature VDDA VSSA VTEMP EN_TEMP vpark vmeas temperature_switch

* Mux
Xmux VDDA VSSA vref vmeas SEL_MEAS VMUX tg_mux
.ends front_end
