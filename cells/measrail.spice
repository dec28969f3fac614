* measrail top level
.subckt measrail VDDA VSSA TAP_HI TAP_LO K2 K1 K0 RST_REF RST_MEAS EN_REF EN_MEAS SEL_MEAS VOUT

* Bias and sense mirror
Xbias VDDA VSSA imir ibuf bias
Xmirror VDDA VSSA TAP_HI TAP_LO imir K2 K1 K0 EN_MEAS vs vpark sense_mirror

* Hold capacitors
Xhold_ref VDDA VSSA vs EN_REF RST_REF vpark vref sample_hold
Xhold_meas VDDA VSSA vs EN_MEAS RST_MEAS vpark vmeas sample_hold

* Mux and output buffer
Xmux VDDA VSSA vref vmeas SEL_MEAS vmux tg_mux
Xbuffer VDDA VSSA vmux VOUT VOUT ibuf buffer

* Estimated wire loads between blocks
Cwire_vs vs VSSA 25f
Cwire_vpark vpark VSSA 25f
Cwire_vref vref VSSA 5f
Cwire_vmeas vmeas VSSA 5f
Cwire_vmux vmux VSSA 5f
.ends measrail
