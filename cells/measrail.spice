* measrail top level
.subckt measrail VDDA VSSA TAP_HI TAP_LO K2 K1 K0 G2 G1 G0 RST_REF RST_MEAS EN_REF EN_MEAS SEL_MEAS
+ EN_TEMP TEMP_TAP PD VOUT

* Bias
Xbias VDDA VSSA PD imir ibuf itemp iped bias

* Temperature string
Xtemperature VDDA VSSA itemp iped TEMP_TAP vtemp temperature

* Front end and output buffer
Xfront_end VDDA VSSA PD TAP_HI TAP_LO imir K2 K1 K0 G2 G1 G0 RST_REF RST_MEAS EN_REF EN_MEAS SEL_MEAS
+ EN_TEMP vtemp vmux front_end
Xbuffer VDDA VSSA PD vmux VOUT VOUT ibuf buffer
.ends measrail
