* Sense mirror
* Reference mode is the idle state: MP2 feeds the fold unless EN_MEAS is high,
* so V_S rests at the reference level between windows and EN_REF only closes
* the reference hold. The dump node sits near 0.2 V and is the park level VPARK.
.subckt sense_mirror VDDA VSSA PD TAP_HI TAP_LO IREF K2 K1 K0 G2 G1 G0 EN_MEAS VS VPARK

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
* Binary K fingers in two parts, because the K step in V_MEAS grows with R_L. Below G code 4
* both parts conduct, 8.3 to 12 mV a step. From G code 4 only the main part does, 10 to 15 mV,
* where the whole finger gave 13 to 18 mV and left a span near 165 mV about 10 mV of room.
* Widths are trimmed for equal steps, because the narrow fingers carry more current per um.
* K0 and K1 are stacks of 1 um long devices, because a narrow or long finger's share of the
* unit current moves by up to 6 percent between 27 and 125 C at ff, and every K code would
* then drift its own way. A stack moves by under 1 percent, like the 1.18 um finger.

* main parts, 0.78 of each finger
XMP3k0a xk0a G TAP_HI TAP_HI sg13_lv_pmos w=0.86u l=1u
XMP3k0b xk0b G xk0a TAP_HI sg13_lv_pmos w=0.86u l=1u
XMP3k0c xk0 G xk0b TAP_HI sg13_lv_pmos w=0.86u l=1u
XMP3k1a xk1a G TAP_HI TAP_HI sg13_lv_pmos w=1.17u l=1u
XMP3k1b xk1 G xk1a TAP_HI sg13_lv_pmos w=1.17u l=1u
XMP3k2 xk2 G TAP_HI TAP_HI sg13_lv_pmos w=1.18u l=1u
* low-gain parts, long rather than under 0.3 um wide, where the generator's pads break M1.b
XMP3h0 xh0 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=4.8u
XMP3h1 xh1 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=2.3u
XMP3h2 xh2 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=1u
* drain switches, on when their K bit is 1
XMSK0 x3 SBK0 xk0 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK1 x3 SBK1 xk1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSK2 x3 SBK2 xk2 TAP_HI sg13_lv_pmos w=1u l=0.13u
* low-gain part switches, on while G2 is 0, in series with the K switch
XMSH0 xk0 ST4 xh0 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSH1 xk1 ST4 xh1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSH2 xk2 ST4 xh2 TAP_HI sg13_lv_pmos w=1u l=0.13u
* G fingers, one per step of the gain code. Each is sized from the centring condition,
* so that the condition which picks its G centres V_MEAS near K code 3.5. They taper
* with G because the centring slope falls as R_L grows.
XMP3g1 xg1 G TAP_HI TAP_HI sg13_lv_pmos w=0.5u l=1u
XMP3g2 xg2 G TAP_HI TAP_HI sg13_lv_pmos w=0.46u l=1u
XMP3g3 xg3 G TAP_HI TAP_HI sg13_lv_pmos w=0.41u l=1u
* G finger 4 also carries the low-gain parts' share of code 3.5, so that code keeps its level
XMP3g4 xg4 G TAP_HI TAP_HI sg13_lv_pmos w=0.63u l=1u
XMP3g5 xg5 G TAP_HI TAP_HI sg13_lv_pmos w=0.34u l=1u
XMP3g6 xg6 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=1u
XMP3g7 xg7 G TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=1u
XMSG31 x3 SBT1 xg1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG32 x3 SBT2 xg2 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG33 x3 SBT3 xg3 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG34 x3 SBT4 xg4 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG35 x3 SBT5 xg5 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG36 x3 SBT6 xg6 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSG37 x3 SBT7 xg7 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMPC3 y3 VCP x3 TAP_HI sg13_lv_pmos w=20u l=0.5u

* Steering switches
* Both copies conduct all the time, so the tap currents do not change between modes.
* 10 um keeps the drop near 50 mV at 36 uA with the gate at VSSA and the source
* near 0.6 V (ss, 125 C), which leaves the cascodes MPC2 and MPC3 saturated.
XMS2 F EN_MEAS y2 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS4 VPARK ENB y2 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS1 F ENB y3 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
XMS3 VPARK EN_MEAS y3 TAP_HI sg13_lv_pmos w=10u l=0.13u ng=2
* Reference path lag
* 2 pF on MP2's side of the steering switches delays MP2's current into the fold by about as
* much as the MNX mirror delays MN2's copy of MPX, so a tap step leaves the two matched in time.
XCY2 y2 VSSA cap_cmim w=36.5u l=36.5u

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
XMPXg1 xx1 G TAP_LO TAP_HI sg13_lv_pmos w=1.04u l=1u
XMPXg2 xx2 G TAP_LO TAP_HI sg13_lv_pmos w=0.88u l=1u
XMPXg3 xx3 G TAP_LO TAP_HI sg13_lv_pmos w=0.8u l=1u
XMPXg4 xx4 G TAP_LO TAP_HI sg13_lv_pmos w=0.7u l=1u
XMPXg5 xx5 G TAP_LO TAP_HI sg13_lv_pmos w=0.63u l=1u
XMPXg6 xx6 G TAP_LO TAP_HI sg13_lv_pmos w=0.54u l=1u
XMPXg7 xx7 G TAP_LO TAP_HI sg13_lv_pmos w=0.48u l=1u
XMSX1 xs SBT1 xx1 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX2 xs SBT2 xx2 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX3 xs SBT3 xx3 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX4 xs SBT4 xx4 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX5 xs SBT5 xx5 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX6 xs SBT6 xx6 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMSX7 xs SBT7 xx7 TAP_HI sg13_lv_pmos w=1u l=0.13u
XMPCX nx VCP xs TAP_HI sg13_lv_pmos w=20u l=0.5u
* NMOS mirror 1:1, wide-swing cascode like MN1
XMNXC nx VCN nxs VSSA sg13_lv_nmos w=25u l=1u ng=10
XMNX nxs nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
XMNC2 F VCN n2 VSSA sg13_lv_nmos w=25u l=1u ng=10
* L = 4 um for a level sigma near 5 mV
XMN2 n2 nx VSSA VSSA sg13_lv_nmos w=25u l=4u ng=10
* common gate in its own well tied to the fold node
XMCG VS VCG F F sg13_lv_pmos w=8u l=1u
* R_L in eight segments of the bias resistors' width, from about 27 kohm at G code 0 to
* 60 kohm at G code 7 in steps that grow by about 1.13 times with the MP3 finger. A switch
* at the grounded end shorts the upper segments while the code is below their step.
XRL0 VS rl1 VSSA rppd w=0.5u l=52.4u b=0
XRL1 rl1 rl2 VSSA rppd w=0.5u l=6.09u b=0
XRL2 rl2 rl3 VSSA rppd w=0.5u l=6.9u b=0
XRL3 rl3 rl4 VSSA rppd w=0.5u l=7.77u b=0
XRL4 rl4 rl5 VSSA rppd w=0.5u l=8.77u b=0
XRL5 rl5 rl6 VSSA rppd w=0.5u l=9.99u b=0
XRL6 rl6 rl7 VSSA rppd w=0.5u l=11.18u b=0
XRL7 rl7 VSSA VSSA rppd w=0.5u l=12.72u b=0
XMRL1 rl1 T1B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL2 rl2 T2B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL3 rl3 T3B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL4 rl4 T4B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL5 rl5 T5B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL6 rl6 T6B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
XMRL7 rl7 T7B VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2

* Local inverters
XMIN0 ENB EN_MEAS VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP0 ENB EN_MEAS VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN1 KB0 K0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP1 KB0 K0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN2 KB1 K1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP2 KB1 K1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMIN3 KB2 K2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP3 KB2 K2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* Decode G to seven thermometer lines
* Tn is high while G is n or more, and TnB is its complement. T4 is G2 itself.
* T1B = not (G0 or G1 or G2)
XMD1A T1B G0 nor1a VDDA sg13_lv_pmos w=1u l=0.13u
XMD1B nor1a G1 nor1b VDDA sg13_lv_pmos w=1u l=0.13u
XMD1C nor1b G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD1D T1B G0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD1E T1B G1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD1F T1B G2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
* T2B = not (G1 or G2)
XMD2A T2B G1 nor2 VDDA sg13_lv_pmos w=1u l=0.13u
XMD2B nor2 G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD2C T2B G1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD2D T2B G2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
* T3B = not (G2 or G1 and G0)
XMD3A T3B G2 aoi3 VDDA sg13_lv_pmos w=1u l=0.13u
XMD3B aoi3 G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD3C aoi3 G0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD3D T3B G2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMD3E T3B G1 and3 VSSA sg13_lv_nmos w=1u l=0.13u
XMD3F and3 G0 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
* T4B = not G2
XMD4A T4B G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD4B T4B G2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
* T5B = not (G2 and (G1 or G0))
XMD5A T5B G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD5B T5B G1 oai5 VDDA sg13_lv_pmos w=1u l=0.13u
XMD5C oai5 G0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD5D T5B G2 or5 VSSA sg13_lv_nmos w=1u l=0.13u
XMD5E or5 G1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMD5F or5 G0 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
* T6B = not (G2 and G1)
XMD6A T6B G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD6B T6B G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD6C T6B G2 nand6 VSSA sg13_lv_nmos w=1u l=0.13u
XMD6D nand6 G1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
* T7B = not (G2 and G1 and G0)
XMD7A T7B G2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD7B T7B G1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD7C T7B G0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMD7D T7B G2 nand7a VSSA sg13_lv_nmos w=1.5u l=0.13u
XMD7E nand7a G1 nand7b VSSA sg13_lv_nmos w=1.5u l=0.13u
XMD7F nand7b G0 VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u
* Output inverters
XMDI1N T1 T1B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI1P T1 T1B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDI2N T2 T2B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI2P T2 T2B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDI3N T3 T3B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI3P T3 T3B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDI5N T5 T5B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI5P T5 T5B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDI6N T6 T6B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI6P T6 T6B VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMDI7N T7 T7B VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMDI7P T7 T7B VDDA VDDA sg13_lv_pmos w=1u l=0.13u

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
XMLNT2 SBT2 T2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT2 ST2 T2B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT2 ST2 SBT2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT2 SBT2 ST2 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT3 SBT3 T3 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT3 ST3 T3B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT3 ST3 SBT3 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT3 SBT3 ST3 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT4 SBT4 G2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT4 ST4 T4B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT4 ST4 SBT4 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT4 SBT4 ST4 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT5 SBT5 T5 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT5 ST5 T5B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT5 ST5 SBT5 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT5 SBT5 ST5 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT6 SBT6 T6 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT6 ST6 T6B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT6 ST6 SBT6 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT6 SBT6 ST6 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLNT7 SBT7 T7 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMT7 ST7 T7B VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPT7 ST7 SBT7 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQT7 SBT7 ST7 TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u

* Power-down
* The bias holds IREF at VSSA, so every sink here is off, but the 30 um sinks still
* leak about 0.3 uA each at fast_hot. VCN goes to VSSA, so the cascode stacks leak far
* less, and the mirror gate G goes to TAP_LO, so MP1, MP2, MP3 and MPX are off rather
* than copying MN1's leakage. MN1's own 0.24 uA then comes from TAP_LO, which feeds
* less leakage than TAP_HI.
XMIN9 PDB PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
XMIP9 PDB PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMOFFN VCN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
* power-down shifter, SPD high in power-down and SBPD its complement
XMLNPD SBPD PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLMPD SPD PDB VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XMLPPD SPD SBPD TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
XMLQPD SBPD SPD TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=0.5u
* With VDDA off the shifter's inputs are both low and it would keep any state. This weak
* pull-up then sets SPD high, so that G is held and the rail feeds only leakage.
XMLVPD SPD VDDA TAP_HI TAP_HI sg13_lv_pmos w=0.3u l=2u
XMLRPD SBPD SPD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* mirror gate hold
XMOFFG G SBPD TAP_LO TAP_HI sg13_lv_pmos w=1u l=0.13u

.ends sense_mirror
