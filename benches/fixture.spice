* Macro in its bench environment
* The supplies ramp from 0 V in 1 us. RSTN rises between clock edges at
* 1.355 us, and the sequencer's reset synchroniser passes the release on at the
* edge at 1.4375 us, so tick 0 of frame 0 starts at the edge at 1.5 us
* and frame f starts at 1.5 us + f x 2 us. Frame 0 converts nothing. The
* ADC samples VOUT at each rising edge of SC: edge 2f carries the V_MEAS of
* frame f and edge 2f+1 its V_REF. PD drives the macro and the sequencer
* together, and WAKE_FRAME marks the first frame that converts after a release.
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
* CLK is a digital node for the sequencer's d_cosim. A NAND gate inverts its
* own output every 31.25 ns once START rises, so CLK rises at 0.5 ns + k x 62.5 ns
* and falls 31.25 ns later.
Vstart start 0 pwl(0 0 0.4n 0 0.6n {vdd})
Astart [start] [start_digital] clock_start
.model clock_start adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
Aclock [start_digital clk] clk clock_gate
.model clock_gate d_nand(rise_delay=31.25n fall_delay=31.25n)

* Put a time-step breakpoint on each clock edge
* ngspice then takes a short step across the edge. A long step that it
* rejected after d_cosim had run Icarus past the edge gave a time reversal.
Vedges edges 0 pwl(0 0 0.5n 0 31.75n 0 62.5n 0) r=0
Vreset rstn 0 pwl(0 0 1.354u 0 1.355u {vdd})
Xsequencer clk rstn TEMP_REQ PD vdig 0 rst_ref en_ref rst_meas en_meas sel_meas SC en_temp TEMP_TAP
+ TEMP_FRAME WAKE_FRAME sequencer

* Macro and the ADC's 2 pF
Xdut vdda 0 tap_hi tap_lo K2 K1 K0 G2 G1 G0 rst_ref rst_meas en_ref en_meas sel_meas en_temp TEMP_TAP
+ PD VOUT measrail
Xadc VOUT 0 cap_cmim w=36.5u l=36.5u
.ends fixture
