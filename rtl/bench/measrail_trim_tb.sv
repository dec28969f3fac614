// measrail model trim harness
`timescale 1ns/1ps

module measrail_trim_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam real FRAME_NS = 32.0 * TICK_NS;
  localparam int MAX_FRAMES = 256;

  // Levels change 15 ns into tick 0, clear of the clock edges
  localparam real CHANGE_NS = 15.0;

  // Frames from the bench, one line of 'gain code current_ma' each
  int frames;
  int frame_gain [0:MAX_FRAMES-1];
  int frame_code [0:MAX_FRAMES-1];
  real frame_ma [0:MAX_FRAMES-1];

  // Supplies and tap line, from plusargs
  real analog_v;
  real rail_v;
  real tap_intercept_v;
  real tap_slope_v_per_ma;

  // Sequencer and model
  localparam int MODEL_SEED = 1;
  `include "measrail_harness.svh"

  // Set the codes and taps of one frame
  // Frames 0 and 1 both take the first line, and the frames after the last keep the last.
  task automatic apply(input int frame);
    int line;
    line = (frame < 1) ? 0 : ((frame > frames) ? frames - 1 : frame - 1);
    g = frame_gain[line][2:0];
    k = frame_code[line][2:0];
    tap_hi = rail_v;
    tap_lo = rail_v - (tap_intercept_v + tap_slope_v_per_ma * frame_ma[line]);
  endtask

  // Read the frames and the plusargs
  task automatic read_frames;
    string path;
    int file;
    int gain_read;
    int code_read;
    real current_read;
    if (!$value$plusargs("frames=%s", path)) $fatal(1, "no +frames=FILE");
    if (!$value$plusargs("analog=%f", analog_v)) $fatal(1, "no +analog=V");
    if (!$value$plusargs("rail=%f", rail_v)) $fatal(1, "no +rail=V");
    if (!$value$plusargs("tap_intercept=%f", tap_intercept_v)) $fatal(1, "no +tap_intercept=V");
    if (!$value$plusargs("tap_slope=%f", tap_slope_v_per_ma)) $fatal(1, "no +tap_slope=V_PER_MA");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    frames = 0;
    while ($fscanf(file, "%d %d %f\n", gain_read, code_read, current_read) == 3) begin
      if (frames == MAX_FRAMES) $fatal(1, "more than %0d frames", MAX_FRAMES);
      frame_gain[frames] = gain_read;
      frame_code[frames] = code_read;
      frame_ma[frames] = current_read;
      frames++;
    end
    if (!$feof(file)) $fatal(1, "%s: line %0d is not 'gain code current_ma'", path, frames + 1);
    $fclose(file);
    if (frames == 0) $fatal(1, "%s holds no frames", path);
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

  // Run the frames
  initial begin
    read_frames();
    apply(0);

    reset_sequencer();

    // Stop a run that stalls
    #((frames + 4) * FRAME_NS);
    $fatal(1, "only %0d conversions after %0d frames", conversions, frames + 4);
  end

endmodule
