* Output buffer
.subckt buffer VDDA VSSA PD VIN VFB VOUT IBIAS

* Bias diode and current sources
* Every source is counted in 2 um x 0.5 um fingers of the diode, one finger per 4 uA. The short
* length keeps the bias line fast: the output step couples into it through the source's drain.
XMbias IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1
* tail, 4 fingers for 16 uA
XMtail tail IBIAS VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=4
* second-stage source, 15 fingers for 60 uA
XMsource VOUT IBIAS VDDA VDDA sg13_lv_pmos w=30u l=0.5u ng=15

* Input pair in its own n-well tied to tail
* 8 um x 1 um in 2 fingers, V_SG 0.54 V at slow and cold with 6 uA. The width is held down
* because the overlap capacitance to the stage node is the part of C_in that is not bootstrapped.
XMfeedback first VFB tail tail sg13_lv_pmos w=8u l=1u ng=2
XMinput stage VIN tail tail sg13_lv_pmos w=8u l=1u ng=2

* Mirror load
* 2 fingers of 8 um x 0.5 um, the unit of the second stage
XMdiode first first VSSA VSSA sg13_lv_nmos w=16u l=0.5u ng=2
XMmirror stage first VSSA VSSA sg13_lv_nmos w=16u l=0.5u ng=2

* Second stage
* 15 fingers against the load's 2 give 7.5 times the branch current, 60 uA, at equal V_GS.
* The width keeps it near weak inversion, so it still has gain at VOUT = 0.1 V.
XMdrive VOUT stage VSSA VSSA sg13_lv_nmos w=120u l=0.5u ng=15

* Miller compensation
* rppd nulling resistor, 2.6 kohm at typical, puts the zero above the unity-gain frequency
XRzero stage zero VSSA rppd w=1u l=10u
* cap_cmim 18 um square, 0.49 pF, bottom plate on the driven output
XCmiller zero VOUT cap_cmim w=18u l=18u

* Power-down
* The bias holds IBIAS at VDDA in power-down, so every source here is off. This
* switch then takes VOUT and the ADC's 2 pF to VSSA within a few tens of ns.
XMoff VOUT PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
.ends buffer
