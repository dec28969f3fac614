// Sequencer and model of the model benches
// The including bench declares MODEL_SEED, TICK_NS and analog_v, the supply VDDA.
// temp_req and pd stay low unless the bench drives them. The die sits at the corner's
// temperature once the model has loaded its parameters, and a bench that moves
// it waits for die_ready first.

// Phase and model signals
logic clk;
logic rst_n;
logic temp_req = 1'b0;
logic pd = 1'b0;
logic rst_ref;
logic en_ref;
logic rst_meas;
logic en_meas;
logic sel_meas;
logic sc;
logic en_temp;
logic temp_tap;
logic temp_frame;
logic wake_frame;
logic [2:0] k;
logic [2:0] g;
real tap_hi;
real tap_lo;
real vout;
real die_c = 0.0;
bit die_ready = 1'b0;

measrail_sequencer sequencer (
  .clk(clk), .rst_n(rst_n), .temp_req(temp_req), .pd(pd),
  .rst_ref(rst_ref), .en_ref(en_ref), .rst_meas(rst_meas), .en_meas(en_meas),
  .sel_meas(sel_meas), .sc(sc),
  .en_temp(en_temp), .temp_tap(temp_tap), .temp_frame(temp_frame), .wake_frame(wake_frame)
);

measrail_model #(.SEED(MODEL_SEED)) model (
  .VDDA(analog_v), .VSSA(0.0), .TAP_HI(tap_hi), .TAP_LO(tap_lo),
  .K2(k[2]), .K1(k[1]), .K0(k[0]), .G2(g[2]), .G1(g[1]), .G0(g[0]),
  .RST_REF(rst_ref), .RST_MEAS(rst_meas), .EN_REF(en_ref), .EN_MEAS(en_meas),
  .SEL_MEAS(sel_meas), .EN_TEMP(en_temp), .TEMP_TAP(temp_tap), .PD(pd), .VOUT(vout),
  .TEMPERATURE_C(die_c)
);

// Put the die at the corner's temperature
initial begin
  wait (model.loaded === 1'b1);
  die_c = model.corner_temperature_c;
  die_ready = 1'b1;
end

// Clock at 16 MHz
initial clk = 1'b0;
always #(TICK_NS / 2.0) clk = ~clk;

// Reset the sequencer away from the clock edges
task automatic reset_sequencer;
  rst_n = 1'b1;
  #10 rst_n = 1'b0;
  #(3.0 * TICK_NS) rst_n = 1'b1;
endtask
