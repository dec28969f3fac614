* Sense mirror
* Reference mode is the idle state: MP2 feeds the fold unless EN_MEAS is high,
* so V_S rests at the reference level between windows and EN_REF only closes
* the reference hold. The dump node sits near 0.2 V and is the park level VPARK.
.subckt sense_mirror VDDA VSSA TAP_HI TAP_LO IREF K2 K1 K0 EN_MEAS VS VPARK

* Reference input with its cascode
* Fingers of 2.5 um everywhere on the NMOS side, because this model's current is not linear in W.
XMNR nref IREF VSSA VSSA sg13_lv_nmos w=10u l=4u ng=4
* cascode matches MNC1 and MNC2
XMNRC IREF VCN nref VSSA sg13_lv_nmos w=10u l=1u ng=4

* Bias branch from VDDA
* one finger, about 2.5 uA
XMNB1 npd IREF VSSA VSSA sg13_lv_nmos w=2.5u l=4u
XMPD npd npd VDDA VDDA sg13_lv_pmos w=2u l=2u
XMPE VCN npd VDDA VDDA sg13_lv_pmos w=2u l=2u
* long diode puts VCN a saturation voltage above the cascodes' V_GS
XMNCB VCN VCN VCG VSSA sg13_lv_nmos w=1u l=8u
* VCG near 0.06 V keeps the fold node low enough for the PMOS stack at 1.08 V
XRCG VCG VSSA VSSA rppd w=0.5u l=22u b=1

* Cascode gate of the PMOS mirror
* two fingers, about 5 uA drawn from TAP_LO
XMNB2 VCP IREF VSSA VSSA sg13_lv_nmos w=5u l=4u ng=2
* sets MP1 to MP3 at a V_SD near 0.2 V, tracking the tap
XMPB VCP VCP TAP_LO TAP_HI sg13_lv_pmos w=2u l=3u

* MP1 diode and its sink MN1
* Four units of 10/1 each: gm/I near 11 at 30 uA, WL 40 um2 for a 0.5 mV offset.
XMP1a x1 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP1b x1 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP1c x1 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP1d x1 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
* short cascode, low V_SG
XMPC1 G VCP x1 TAP_HI sg13_lv_pmos w=20u l=0.5u
XMNC1 G VCN n1 VSSA sg13_lv_nmos w=30u l=1u ng=12
* I1 = 3 x IREF = 30 uA
XMN1 n1 IREF VSSA VSSA sg13_lv_nmos w=30u l=4u ng=12

* MP2 reference copy
* equal to MP1, unit by unit
XMP2a x2 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP2b x2 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP2c x2 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMP2d x2 G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMPC2 y2 VCP x2 TAP_HI sg13_lv_pmos w=20u l=0.5u

* MP3 measurement array
* Source on TAP_HI. 3.56 units fixed, 1/K = 0.89 at code 0.
XMP3a x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
XMP3b x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
XMP3c x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
* fractional unit sets the level of code 0
XMP3d x3 G TAP_HI TAP_HI sg13_lv_pmos w=5.6u l=1u
* binary fingers, about 10 mV of V_MEAS per LSB
XMP3k0 xk0 G TAP_HI TAP_HI sg13_lv_pmos w=0.26u l=1u
XMP3k1 xk1 G TAP_HI TAP_HI sg13_lv_pmos w=0.52u l=1u
XMP3k2 xk2 G TAP_HI TAP_HI sg13_lv_pmos w=1.03u l=1u
* drain switches, on when their K bit is 1
XMSK0 x3 KB0 xk0 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK1 x3 KB1 xk1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK2 x3 KB2 xk2 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMPC3 y3 VCP x3 TAP_HI sg13_lv_pmos w=20u l=0.5u

* Steering switches
* Both copies conduct all the time, so the tap currents do not change between modes.
XMS2 F EN_MEAS y2 TAP_HI sg13_lv_pmos w=2u l=0.13u
XMS4 DUMP ENB y2 TAP_HI sg13_lv_pmos w=2u l=0.13u
XMS1 F ENB y3 TAP_HI sg13_lv_pmos w=2u l=0.13u
XMS3 DUMP EN_MEAS y3 TAP_HI sg13_lv_pmos w=2u l=0.13u

* Dump node at the park level
* 7 kohm takes about 28 uA at 0.19 V
XRDUMP DUMP VSSA VSSA rppd w=1u l=25u
Rpark DUMP VPARK 1

* Fold into R_L
* MN2 sinks 0.83 I1 at the fold node, so only 2 to 7 uA reaches R_L. It copies
* MPX, a 0.83 replica of MP2 on TAP_LO, rather than the bias, so that the charge
* which the mirror gate needs after a load step is subtracted again at the fold
* instead of reaching the reference hold.
XMPXa xs G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMPXb xs G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMPXc xs G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
* fractional unit sets V_REF near 0.2 V
XMPXd xs G TAP_LO TAP_HI sg13_lv_pmos w=2.8u l=1u
XMPCX nx VCP xs TAP_HI sg13_lv_pmos w=20u l=0.5u
* NMOS mirror 1:1, wide-swing cascode like MN1
XMNXC nx VCN nxs VSSA sg13_lv_nmos w=25u l=1u ng=10
XMNX nxs nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
XMNC2 F VCN n2 VSSA sg13_lv_nmos w=25u l=1u ng=10
* L = 4 um for a level sigma near 5 mV
XMN2 n2 nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
* common gate in its own well tied to the fold node
XMCG VS VCG F F sg13_lv_pmos w=8u l=1u
* R_L about 40 kohm, V_REF near 0.2 V and gain near 17
XRL VS VSSA VSSA rppd w=0.5u l=39u b=1

* Local inverters
XMIN0 ENB EN_MEAS VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP0 ENB EN_MEAS VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN1 KB0 K0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP1 KB0 K0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN2 KB1 K1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP2 KB1 K1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN3 KB2 K2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP3 KB2 K2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* Estimated wire loads
Cwire_g G VSSA 15f
Cwire_f F VSSA 10f
Cwire_vs VS VSSA 20f
Cwire_dump DUMP VSSA 10f
.ends sense_mirror
