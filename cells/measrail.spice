* measrail top level
.subckt measrail VDDA VSSA TAP_HI TAP_LO K2 K1 K0 G2 G1 G0 RST_REF RST_MEAS EN_REF EN_MEAS SEL_MEAS
+ VOUT

* Bias
Xbias VDDA VSSA imir ibuf bias

* Front end and output buffer
Xfront_end VDDA VSSA TAP_HI TAP_LO imir K2 K1 K0 G2 G1 G0 RST_REF RST_MEAS EN_REF EN_MEAS SEL_MEAS
+ vmux front_end
Xbuffer VDDA VSSA vmux VOUT VOUT ibuf buffer

* Estimated wire loads between blocks
Cwire_imir imir VSSA 10f
Cwire_ibuf ibuf VSSA 10f
Cwire_vmux vmux VSSA 5f
.ends measrail
