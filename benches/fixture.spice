* Macro in its bench environment
* The supplies ramp from 0 V in 1 us. RSTN rises between clock edges at
* 1.355 us, and the sequencer's reset synchroniser passes the release on at the
* edge at 1.4375 us, so tick 0 of frame 0 starts at the edge at 1.5 us
* and frame f starts at 1.5 us + f x 2 us. Frame 0 converts nothing. The
* ADC samples VOUT at each rising edge of SC: edge 2f carries the V_MEAS of
* frame f and edge 2f+1 its V_REF. PD drives the macro and the sequencer
* together, and WAKE_FRAME marks the first frame that converts after a release.
* Clock source of the fixture, the plain pulse unless a deck sets 1 after this file
.param clock_breakpoints=0

.subckt fixture LOAD VOUT SC K2 K1 K0 G2 G1 G0 TEMP_REQ TEMP_FRAME TEMP_TAP PD WAKE_FRAME

* Supplies
Vanalog vdda 0 pwl(0 0 1u {vdd})
Vcore core 0 pwl(0 0 1u {vcore})
Vdigital vdig 0 pwl(0 0 1u {vdd})

* Monitored rail
* The zero-volt sources meter each tap's current, which power-down leaves at a
* fraction of a microampere, far below what the 5 ohm tap wires would show.
Xrail core rail_hi rail_lo LOAD rail
Vtap_hi rail_hi tap_hi 0
Vtap_lo rail_lo tap_lo 0

* Clock at 16 MHz and reset
* With clock_breakpoints at 1, each edge has a breakpoint at half supply, where
* the sequencer's input bridge switches. The step deck sets it, because with a
* plain pulse a falling load step 16 ns before an EN_REF edge at hot_high_shunt
* made ngspice step back behind the time to which d_cosim had already advanced
* Icarus. The power_down bench keeps the pulse, whose wake timing it checks.
.if (clock_breakpoints == 1)
Vclock clk 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 31.25n {vdd} 31.75n {0.5*vdd} 32.25n 0 62.5n 0) r=0
.else
Vclock clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
.endif
Vreset rstn 0 pwl(0 0 1.354u 0 1.355u {vdd})
Xsequencer clk rstn TEMP_REQ PD vdig 0 rst_ref en_ref rst_meas en_meas sel_meas SC en_temp TEMP_TAP
+ TEMP_FRAME WAKE_FRAME sequencer

* Macro and the ADC's 2 pF
Xdut vdda 0 tap_hi tap_lo K2 K1 K0 G2 G1 G0 rst_ref rst_meas en_ref en_meas sel_meas en_temp TEMP_TAP
+ PD VOUT measrail
Xadc VOUT 0 cap_cmim w=36.5u l=36.5u
.ends fixture
