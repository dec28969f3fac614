* Temperature sampling switch
* A T-switch of the measurement hold's own sizes passes VTEMP onto the hold
* capacitor while EN_TEMP is high. Its middle node parks at VPARK while it is
* open, so its leakage into the held value matches the sample switch's.
.subckt temperature_switch VDDA VSSA VTEMP EN_TEMP VPARK VHOLD

* Invert EN_TEMP locally
* Minimum devices, as the inverter drives only one park switch gate
XPEN EN_B EN_TEMP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XNEN EN_B EN_TEMP VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

* Sample T-switch
* Same devices as the hold's sample switch, a wide outer switch and a narrow
* inner one, whose leakage and injected charge scale with width.
XNTIN VTEMP EN_TEMP TEMP_MID VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XNTHOLD TEMP_MID EN_TEMP VHOLD VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
* park the middle node near the held value while open
XNTPARK TEMP_MID EN_B VPARK VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends temperature_switch
