* Constant-gm bias with flat mirror output
.subckt bias VDDA VSSA PD IMIR IBUF ITEMP IPED

* Core PMOS mirror
* 4u/2u units sit in moderate inversion near 1 uA, for matching and a flat output curve
Xmp1 p1drain pgate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
* Cascode MP1, so that its V_SD no longer follows VDDA
* Without it the core current rose 0.94 percent from 1.08 to 1.32 V, which reads
* as 1.9 C at 125 C in the temperature mode. VCP holds V_SD near 0.27 V.
Xmpc1 cascode vcp p1drain VDDA sg13_lv_pmos w=4u l=0.5u ng=1
Xmp2 pgate pgate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1

* Core NMOS pair, ratio K = 8
* W/L = 10 at 1 uA keeps the pair in weak inversion. L = 0.5u gives a higher threshold
* than a long device, so the diode keeps V_DS above 3 U_T at 125 C.
Xmn1 ngate ngate VSSA VSSA sg13_lv_nmos w=5u l=0.5u ng=1
Xmn2 m2drain ngate rbtop VSSA sg13_lv_nmos w=40u l=0.5u ng=8

* Core cascodes
* The weak-inversion NMOS has a strong drain-induced barrier lowering (about +50 percent
* of current from 0.16 to 0.7 V drain), so MN2 is cascoded. MC2 is K times MC1, so its
* V_GS is smaller by the same n U_T ln K that R_B carries, and MN2 gets the V_DS of MN1.
Xmc1 cascode cascode ngate VSSA sg13_lv_nmos w=10u l=1u ng=1
Xmc2 pgate cascode m2drain VSSA sg13_lv_nmos w=80u l=1u ng=8

* R_B, about 64 kohm
* Sets I0 = n U_T ln(K) / R_B, about 1 uA at 27 C
Xrb rbtop rbfoot VSSA rppd w=0.5u l=126u b=0
* ground switch opens the core in power-down. About 40 ohm, under a thousandth of R_B.
Xmsb rbfoot pdb VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=8

* IBUF copy
* A diode in moderate inversion (1u/4u) copies far better than the weak-inversion core,
* so IBUF is taken from MN4 rather than from MN1. MP4 is 3.75/4 of a unit for 4 uA.
Xmp4 ibufgate pgate VDDA VDDA sg13_lv_pmos w=3.75u l=2u ng=1
Xmn4 ibufgate ibufgate VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1
* Four units of MN4
Xmnbuf ibufsink ibufgate VSSA VSSA sg13_lv_nmos w=4u l=4u ng=4
* output switch, under 10 mV at 16 uA
Xmsbuf IBUF pdb ibufsink VSSA sg13_lv_nmos w=4u l=0.13u ng=1

* V_GS over R_2 loop
* MN5 carries one PTAT unit and sets V_CTAT = V_GS5 across R_2. The follower MQ feeds
* R_2 from the diode MD, so the CTAT current ends in a PMOS diode that the output copies.
Xmp5 drive pgate VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1
* 2u/1u in weak inversion gives a V_GS near 0.26 V that falls about 0.5 mV/K
Xmn5 drive ctat VSSA VSSA sg13_lv_nmos w=2u l=1u ng=1
* Wide follower keeps V_GS small, for headroom at 1.08 V
Xmq ctatgate drive ctat VSSA sg13_lv_nmos w=10u l=1u ng=1
* R_2, about 90 kohm, sets the CTAT share
Xr2 ctat r2foot VSSA rppd w=0.5u l=176u b=0
* ground switch, like R_B's
Xmsr r2foot pdb VSSA VSSA sg13_lv_nmos w=20u l=0.13u ng=8
* Two units at about 2.9 uA
Xmd ctatgate ctatgate VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
* Compensate the loop at its high-impedance node. About 150 fF puts the crossover
* near 14 MHz with about 91 degrees of margin. Without it the crossover moves to
* about 90 MHz, within a factor of four of the loop's second pole.
Xcdrive drive VSSA cap_cmim w=10u l=10u

* IMIR output
* Four PTAT units and twice the CTAT diode sum to a current flat over temperature
Xmpptat IMIR pgate VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4
Xmpctat IMIR ctatgate VDDA VDDA sg13_lv_pmos w=16u l=2u ng=4

* PMOS cascode bias
* One MN4 copy, about 1 uA, into a 1u/6u diode puts VCP about 0.8 V below VDDA,
* which leaves the cascoded PTAT copies 0.19 to 0.34 V of V_SD at every corner.
Xmncb vcp ibufgate VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1
Xmpcb vcp vcp VDDA VDDA sg13_lv_pmos w=1u l=6u ng=1

* ITEMP output, the temperature string's PTAT current
* Five PTAT units, about 4.7 uA at 27 C and 3.7 uA at -40 C, so that the upper
* tap settles within its sampling window. The cascode holds the copy's V_SD
* as VDDA moves, and a short wide device keeps its V_SG near 0.35 V.
Xmptemp tempsource pgate VDDA VDDA sg13_lv_pmos w=20u l=2u ng=5
Xmpctemp ITEMP vcp tempsource VDDA sg13_lv_pmos w=10u l=0.5u ng=5

* IPED output, the string's pedestal current
* Six CTAT units, about 9 uA at 27 C, overturn the PTAT current that the
* pedestal resistor also carries, so that the lower tap falls slightly with
* temperature and the upper tap keeps its room at 125 C. The pedestal does not
* enter the difference of the taps, so it needs no cascode.
Xmpped IPED ctatgate VDDA VDDA sg13_lv_pmos w=24u l=2u ng=6

* Start-up
* MPU holds STARTUP high while IBUFGATE is low and MS then pulls PGATE down and CASCODE
* up. Once the core runs, MNX pulls STARTUP low, MS turns off with a negative V_GS, and
* the 60 um pull-up draws under 0.1 uA.
Xmpu startup ibufgate pullup VDDA sg13_lv_pmos w=0.15u l=60u ng=1
* cuts the pull-up in power-down, so that the held start-up node draws nothing
Xmpus pullup PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* Same as MN4, so it sinks up to 1 uA once the core runs
Xmnx startup ibufgate VSSA VSSA sg13_lv_nmos w=1u l=4u ng=1
* Short device for a high threshold and low leakage when off
Xms pgate startup cascode VSSA sg13_lv_nmos w=0.5u l=0.5u ng=1

* Power-down
* PD high holds every PMOS gate line at VDDA and every NMOS gate line at VSSA. A wide
* NMOS leaks about 40 nA/um at fast_hot with its gate at VSSA, so the branches that
* would still see the whole supply (the core, R_2's follower and the IBUF sink) also get
* a switch in series, and then leak through a stack of off devices. The gate-line
* switches are minimum devices, because their leakage while running takes a part of
* a 1 uA core unit, and the short length has the highest threshold.
XMpdn pdb PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* core and CTAT diodes off
XMoffp pgate pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
XMoffc ctatgate pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
* The follower MQ would otherwise run from the held CTAT diode into R_2, about 1.7 uA.
XMoffd drive PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* start-up node held low, so MS cannot join the held PGATE to the core
XMoffs startup PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffi ibufgate PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* outputs: the mirror's input at VSSA, the buffer's bias diode at VDDA
XMoffm IMIR PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMoffb IBUF pdb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends bias
