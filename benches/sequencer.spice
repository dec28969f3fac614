* Phase sequencer in d_cosim
.subckt sequencer CLK RSTN TEMP_REQ PD VDD VSS RST_REF EN_REF RST_MEAS EN_MEAS SEL_MEAS SC
+ EN_TEMP TEMP_TAP TEMP_FRAME WAKE_FRAME

* Take the clock
* CLK is a digital node. d_cosim cannot take back an edge that Icarus has
* seen, and an analog clock read through a bridge let a rejected time step
* stop the run or add a tick after a late load step.
Aclock_in CLK clock_digital sequencer_clock
.model sequencer_clock d_buffer(rise_delay=10p fall_delay=10p)

* Read the reset, temperature request and power-down
* Both thresholds sit at half supply. A band between them would pass each
* edge as 0, X, 1, which Icarus counts as two rising edges.
Ainputs [RSTN TEMP_REQ PD] [reset_digital temp_req_digital pd_digital] sequencer_input
.model sequencer_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)

* Run the sequencer in Icarus
* Icarus hands d_cosim the ports in their declaration order, so the output
* lists follow the port list of measrail_sequencer one for one. RSTN must fall
* after time zero, or the clock must run while RSTN is low, because a reset
* that is low from the start gives Icarus no edge and every output stays
* unknown. PD must be driven from time zero as well, because it reaches
* RST_REF and RST_MEAS through gates alone.
Alogic [clock_digital reset_digital temp_req_digital pd_digital]
+ [rst_ref_digital en_ref_digital rst_meas_digital en_meas_digital sel_meas_digital sc_digital
+ en_temp_digital temp_tap_digital temp_frame_digital wake_frame_digital]
+ sequencer_logic
.model sequencer_logic d_cosim(simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/measrail_sequencer.vvp"])

* Convert the outputs
Aoutputs [rst_ref_digital en_ref_digital rst_meas_digital en_meas_digital sel_meas_digital sc_digital
+ en_temp_digital temp_tap_digital temp_frame_digital wake_frame_digital]
+ [rst_ref_bridge en_ref_bridge rst_meas_bridge en_meas_bridge sel_meas_bridge sc_bridge
+ en_temp_bridge temp_tap_bridge temp_frame_bridge wake_frame_bridge]
+ sequencer_output
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p)

* Drive each output through two kit inverters
* The including deck must load the kit's standard cells.
Xrst_ref_1 rst_ref_b rst_ref_bridge VDD VSS sg13g2_inv_1
Xrst_ref_2 RST_REF rst_ref_b VDD VSS sg13g2_inv_2
Xen_ref_1 en_ref_b en_ref_bridge VDD VSS sg13g2_inv_1
Xen_ref_2 EN_REF en_ref_b VDD VSS sg13g2_inv_2
Xrst_meas_1 rst_meas_b rst_meas_bridge VDD VSS sg13g2_inv_1
Xrst_meas_2 RST_MEAS rst_meas_b VDD VSS sg13g2_inv_2
Xen_meas_1 en_meas_b en_meas_bridge VDD VSS sg13g2_inv_1
Xen_meas_2 EN_MEAS en_meas_b VDD VSS sg13g2_inv_2
Xsel_meas_1 sel_meas_b sel_meas_bridge VDD VSS sg13g2_inv_1
Xsel_meas_2 SEL_MEAS sel_meas_b VDD VSS sg13g2_inv_2
Xsc_1 sc_b sc_bridge VDD VSS sg13g2_inv_1
Xsc_2 SC sc_b VDD VSS sg13g2_inv_2
Xen_temp_1 en_temp_b en_temp_bridge VDD VSS sg13g2_inv_1
Xen_temp_2 EN_TEMP en_temp_b VDD VSS sg13g2_inv_2
Xtemp_tap_1 temp_tap_b temp_tap_bridge VDD VSS sg13g2_inv_1
Xtemp_tap_2 TEMP_TAP temp_tap_b VDD VSS sg13g2_inv_2
Xtemp_frame_1 temp_frame_b temp_frame_bridge VDD VSS sg13g2_inv_1
Xtemp_frame_2 TEMP_FRAME temp_frame_b VDD VSS sg13g2_inv_2
Xwake_frame_1 wake_frame_b wake_frame_bridge VDD VSS sg13g2_inv_1
Xwake_frame_2 WAKE_FRAME wake_frame_b VDD VSS sg13g2_inv_2
.ends sequencer
