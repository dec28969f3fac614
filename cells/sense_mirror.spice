* Sense mirror
* Reference mode is the idle state: MP2 feeds the fold unless EN_MEAS is high,
* so V_S rests at the reference level between windows and EN_REF only closes
* the reference hold. The dump node sits near 0.2 V and is the park level VPARK.
.subckt sense_mirror VDDA VSSA TAP_HI TAP_LO IREF K2 K1 K0 G1 G0 EN_MEAS VS VPARK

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
* Long diode puts VCN a saturation voltage above the cascodes' V_GS. At 2 um wide it
* leaves MNC2 saturated with the fold node at 0.37 V (ff, 125 C), where a 1 um diode
* let MN2's current follow the fold node and bowed the reading by 1.8 percent.
XMNCB VCN VCN VCG VSSA sg13_lv_nmos w=2u l=8u
* VCG near 0.06 V keeps the fold node low enough for the PMOS stack at 1.08 V
* Drawn straight, because Magic extracts its folded rppd with a wrong length and width. The
* 44.73 um equal the model's effective length of two 22 um segments with one bend.
XRCG VCG VSSA VSSA rppd w=0.5u l=44.73u b=0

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
* Source on TAP_HI. 3.34 units fixed, 1/K = 0.835 at G code 0 and K code 0.
XMP3a x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
XMP3b x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
XMP3c x3 G TAP_HI TAP_HI sg13_lv_pmos w=10u l=1u
* fractional unit sets the level of code 0
XMP3d x3 G TAP_HI TAP_HI sg13_lv_pmos w=3.4u l=1u
* binary fingers, 8 mV of V_MEAS per LSB at G code 0 to 17 mV at G code 3
XMP3k0 xk0 G TAP_HI TAP_HI sg13_lv_pmos w=0.33u l=1u
XMP3k1 xk1 G TAP_HI TAP_HI sg13_lv_pmos w=0.66u l=1u
XMP3k2 xk2 G TAP_HI TAP_HI sg13_lv_pmos w=1.32u l=1u
* drain switches, on when their K bit is 1
XMSK0 x3 SBK0 xk0 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK1 x3 SBK1 xk1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK2 x3 SBK2 xk2 TAP_HI sg13_lv_pmos w=1u l=0.13u
* G fingers, one per step of the gain code, of about one to three K steps. Each is
* sized so that the corner which picks its G centres V_MEAS near K code 3.5.
XMP3g1 xg1 G TAP_HI TAP_HI sg13_lv_pmos w=1.44u l=1u
XMP3g2 xg2 G TAP_HI TAP_HI sg13_lv_pmos w=0.91u l=1u
XMP3g3 xg3 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=1u
XMSG31 x3 SBT1 xg1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG32 x3 SBT2 xg2 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG33 x3 SBT3 xg3 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMPC3 y3 VCP x3 TAP_HI sg13_lv_pmos w=20u l=0.5u

* Steering switches
* Both copies conduct all the time, so the tap currents do not change between modes.
* 10 um keeps the drop near 50 mV at 36 uA with the gate at VSSA and the source
* near 0.6 V (ss, 125 C), which leaves the cascodes MPC2 and MPC3 saturated.
XMS2 F EN_MEAS y2 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS4 VPARK ENB y2 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS1 F ENB y3 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS3 VPARK EN_MEAS y3 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2

* Dump node at the park level
* 7 kohm takes about 28 uA at 0.19 V
XRDUMP VPARK VSSA VSSA rppd w=1u l=25u

* Fold into R_L
* MN2 sinks 0.77 to 0.89 I1 at the fold node, so only 2 to 7 uA reaches R_L. It
* copies MPX, a replica of MP2 on TAP_LO, rather than the bias, so that the charge
* which the mirror gate needs after a load step is subtracted again at the fold
* instead of reaching the reference hold.
XMPXa xs G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
XMPXb xs G TAP_LO TAP_HI sg13_lv_pmos w=10u l=1u
* fractional unit sets V_REF near 0.2 V at G code 0
XMPXc xs G TAP_LO TAP_HI sg13_lv_pmos w=9.7u l=1u
* G fingers keep R_L (1 - alpha) and so V_REF near 0.2 V as R_L steps up
XMPXg1 xx1 G TAP_LO TAP_HI sg13_lv_pmos w=2.62u l=1u
XMPXg2 xx2 G TAP_LO TAP_HI sg13_lv_pmos w=1.68u l=1u
XMPXg3 xx3 G TAP_LO TAP_HI sg13_lv_pmos w=0.94u l=1u
XMSX1 xs SBT1 xx1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX2 xs SBT2 xx2 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX3 xs SBT3 xx3 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMPCX nx VCP xs TAP_HI sg13_lv_pmos w=20u l=0.5u
* NMOS mirror 1:1, wide-swing cascode like MN1
XMNXC nx VCN nxs VSSA sg13_lv_nmos w=25u l=1u ng=10
XMNX nxs nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
XMNC2 F VCN n2 VSSA sg13_lv_nmos w=25u l=1u ng=10
* L = 4 um for a level sigma near 5 mV
XMN2 n2 nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
* common gate in its own well tied to the fold node
XMCG VS VCG F F sg13_lv_pmos w=8u l=1u
* R_L in four segments of the bias resistors' width, about 27, 38, 49 and 60 kohm at
* G codes 0 to 3. A switch at the grounded end shorts the upper segments while
* the code is below their step.
XRL0 VS rl1 VSSA rppd w=0.5u l=52.4u b=0
XRL1 rl1 rl2 VSSA rppd w=0.5u l=19.9u b=0
XRL2 rl2 rl3 VSSA rppd w=0.5u l=21u b=0
XRL3 rl3 VSSA VSSA rppd w=0.5u l=22.3u b=0
XMRL1 rl1 T1B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL2 rl2 T2B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL3 rl3 T3B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2

* Local inverters
XMIN0 ENB EN_MEAS VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP0 ENB EN_MEAS VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN1 KB0 K0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP1 KB0 K0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN2 KB1 K1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP2 KB1 K1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN3 KB2 K2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP3 KB2 K2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* Decode G to three thermometer lines
* T1 = G0 or G1, T2 = G1, T3 = G0 and G1, with T1B to T3B their complements
XMD1A T1B G0 nor1 VDDA sg13_lv_pmos w=1u l=0.13u
XMD1B nor1 G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD1C T1B G0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD1D T1B G1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD1E T1 T1B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD1F T1 T1B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD2A T2B G1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD2B T2B G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD3A T3B G0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD3B T3B G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD3C T3B G0 nand3 VSSA sg13_lv_nmos w=1u l=0.13u
XMD3D nand3 G1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMD3E T3 T3B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD3F T3 T3B VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* Level shifters into the tap domain
* Every finger switch on TAP_HI or TAP_LO takes its gate from a cross-coupled
* shifter on TAP_HI, so an off switch sees V_SG of zero or less even with
* VDDA at 1.08 V under a rail at 1.32 V. SBn is low while its line is high.
* The NMOS pull-downs are stronger than the long PMOS loads, so a shifter flips
* with 1.08 V on its inputs against 1.32 V on its loads.
XMLNK0 SBK0 K0 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMK0 SK0 KB0 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPK0 SK0 SBK0 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQK0 SBK0 SK0 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNK1 SBK1 K1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMK1 SK1 KB1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPK1 SK1 SBK1 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQK1 SBK1 SK1 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNK2 SBK2 K2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMK2 SK2 KB2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPK2 SK2 SBK2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQK2 SBK2 SK2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT1 SBT1 T1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT1 ST1 T1B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT1 ST1 SBT1 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT1 SBT1 ST1 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT2 SBT2 G1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT2 ST2 T2B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT2 ST2 SBT2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT2 SBT2 ST2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT3 SBT3 T3 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT3 ST3 T3B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT3 ST3 SBT3 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT3 SBT3 ST3 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u

.ends sense_mirror
