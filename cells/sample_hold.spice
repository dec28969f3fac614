* Sample-and-hold with T-switches
.subckt sample_hold VDDA VSSA VIN EN RST VPARK VHOLD

* Invert EN and RST locally
* Minimum devices, as each inverter drives only one park switch gate
XPEN EN_B EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XNEN EN_B EN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1
XPRST RST_B RST VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XNRST RST_B RST VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

* Sample T-switch
* Minimum length, because the LV threshold falls with length and a longer
* switch leaks more. The switch next to C_H is narrow, since its leakage and
* the charge it dumps on C_H both scale with width. The outer switch is wide,
* so the pair stays near 9 kohm at 0.3 V and slow_cold, a fifth of R_L.
XNSIN VIN EN SAMPLE_MID VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XNSHOLD SAMPLE_MID EN VHOLD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* park the middle node near the held value while open
XNSPARK SAMPLE_MID EN_B VPARK VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* Reset T-switch
* The inner switch matches the sample side, and the pair discharges 2 pF
* through about 10 kohm, six time constants within the two reset ticks.
XNRHOLD VHOLD RST RESET_MID VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XNRGND RESET_MID RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
* park the middle node near the held value while open
XNRPARK RESET_MID RST_B VPARK VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1

* Hold capacitor
* 36.5 um square gives 2.0 pF at 1.5 fF/um2.
XCHOLD VHOLD VSSA cap_cmim w=36.5u l=36.5u
.ends sample_hold
