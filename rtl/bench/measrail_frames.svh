// Frame stepping of the model trim benches
// The including bench declares TICK_NS, CHANGE_NS, frames, the supplies analog_v
// and rail_v, the tap line tap_intercept_v and tap_slope_v_per_ma, and the task
// apply, which sets the codes and taps of one frame.

// Read the supplies and the tap line from plusargs
task automatic read_supplies;
  if (!$value$plusargs("analog=%f", analog_v)) $fatal(1, "no +analog=V");
  if (!$value$plusargs("rail=%f", rail_v)) $fatal(1, "no +rail=V");
  if (!$value$plusargs("tap_intercept=%f", tap_intercept_v)) $fatal(1, "no +tap_intercept=V");
  if (!$value$plusargs("tap_slope=%f", tap_slope_v_per_ma)) $fatal(1, "no +tap_slope=V_PER_MA");
endtask

// Change the levels in tick 0 of each frame
// EN_REF falls as tick 31 starts, so tick 0 of the next frame starts one tick
// later. Its step to 0 in reset is no window's end and is not counted.
int frame_now = 0;
bit ref_window = 1'b0;
always @(posedge en_ref) ref_window = 1'b1;
always @(negedge en_ref) if (ref_window) begin
  ref_window = 1'b0;
  frame_now++;
  #(TICK_NS + CHANGE_NS) apply(frame_now);
end

// Pair the conversions
task automatic report_reading(input int frame, input real reference_v, input real measurement_v);
  $display("reading %0d %.9f %.9f", frame, reference_v, measurement_v);
endtask
`include "measrail_readings.svh"
