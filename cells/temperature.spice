* Temperature string and tap select
* ITEMP, the bias's PTAT current, crosses R_A from the upper tap to the lower
* tap, so their difference is (R_A / R_B) U_T ln 8, a resistor ratio times an
* absolute temperature. IPED joins it at the lower tap and both cross R_P,
* which sets the pedestal. VTEMP carries the tap that TEMP_TAP selects.
.subckt temperature VDDA VSSA ITEMP IPED TEMP_TAP VTEMP

* Invert TEMP_TAP locally
* Minimum devices, as the inverter drives only one pass gate
XPTAP TAP_B TEMP_TAP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XNTAP TAP_B TEMP_TAP VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

* String
* R_A, about 26 kohm, gives 0.12 V between the taps at 27 C and 0.42 mV/K.
* R_P, about 8.7 kohm, holds the lower tap near 0.12 V. Both share R_B's 0.5 um
* width, so that the sheet resistance and the line width delta cancel in the ratio.
XRA ITEMP IPED VSSA rppd w=0.5u l=50u b=0
XRP IPED VSSA VSSA rppd w=0.5u l=16.7u b=0

* Tap select
* The taps carry 0.1 to 0.3 V, where an NMOS pass gate conducts well. 2 um
* keeps each near 3 kohm at slow_cold, small beside the string.
XNUPPER ITEMP TEMP_TAP VTEMP VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XNLOWER IPED TAP_B VTEMP VSSA sg13_lv_nmos w=2u l=0.13u ng=1
.ends temperature
