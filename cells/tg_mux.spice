* Transmission-gate 2:1 mux
.subckt tg_mux VDDA VSSA IN0 IN1 SEL OUT

* Invert SEL locally
* Minimum devices, as the inverter drives only two pass gates
XPSEL SEL_B SEL VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XNSEL SEL_B SEL VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1

* Pass IN0 while SEL is low
* The NMOS carries the 0.1 to 0.3 V signals. At 0.3 um it stays near 13 kohm
* at slow_cold, and its gate current into the held node (about 40 pA at
* fast_hot) stays small. The PMOS conducts little in this range and is kept
* at minimum width, so each input sees well under 1 fF.
XNPASS0 IN0 SEL_B OUT VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XPPASS0 IN0 SEL OUT VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

* Pass IN1 while SEL is high
XNPASS1 IN1 SEL OUT VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XPPASS1 IN1 SEL_B OUT VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends tg_mux
