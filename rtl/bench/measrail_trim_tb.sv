// measrail model trim harness
`timescale 1ns/1ps

module measrail_trim_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam real FRAME_NS = 32.0 * TICK_NS;
  localparam int MAX_FRAMES = 256;

  // Levels change 15 ns into tick 0, clear of the clock edges
  localparam real CHANGE_NS = 15.0;

  // Temperature pairs on request
  // A request held high from reset gives a pair in frames 1 and 2 and then one
  // every 64 frames.
  localparam int PAIR_SPACING = 64;
  localparam int MAX_PAIRS = 64;

  // Frames from the bench, one line of 'gain code current_ma' each
  // frames counts the frames read, which run on past the lines while pairs are due.
  int lines;
  int frames;
  int pairs = 0;
  real die_set_c;
  bit die_given = 1'b0;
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
    line = (frame < 1) ? 0 : ((frame > lines) ? lines - 1 : frame - 1);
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
    read_supplies();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    lines = 0;
    while ($fscanf(file, "%d %d %f\n", gain_read, code_read, current_read) == 3) begin
      if (lines == MAX_FRAMES) $fatal(1, "more than %0d frames", MAX_FRAMES);
      frame_gain[lines] = gain_read;
      frame_code[lines] = code_read;
      frame_ma[lines] = current_read;
      lines++;
    end
    if (!$feof(file)) $fatal(1, "%s: line %0d is not 'gain code current_ma'", path, lines + 1);
    $fclose(file);
    if (lines == 0) $fatal(1, "%s holds no frames", path);

    // Read on until the last pair's lower tap has converted
    frames = lines;
    if ($value$plusargs("temperature_pairs=%d", pairs)) begin
      if (pairs < 0 || pairs > MAX_PAIRS) $fatal(1, "+temperature_pairs=%0d is not 0 to %0d", pairs, MAX_PAIRS);
      if (pairs > 0 && (pairs - 1) * PAIR_SPACING + 2 > frames)
        frames = (pairs - 1) * PAIR_SPACING + 2;
    end
    die_given = $value$plusargs("die=%f", die_set_c);
  endtask

  // Report each temperature tap as its V_MEAS slot converts
  // slot counts the V_MEAS conversions, so slot f is frame f.
  int slot = 0;
  always @(posedge sc) if (sel_meas === 1'b1) begin
    slot++;
    if (temp_frame === 1'b1)
      $display("tap %0d %0d %.9f", slot, temp_tap, vout);
  end

  // Step the frames and pair the conversions
  `include "measrail_frames.svh"

  // Run the frames
  // A die temperature from +die=C replaces the corner's once the model has loaded.
  initial begin
    read_frames();
    wait (die_ready === 1'b1);
    if (die_given)
      die_c = die_set_c;
    apply(0);
    temp_req = (pairs > 0);

    reset_sequencer();

    // Stop a run that stalls
    #((frames + 4) * FRAME_NS);
    $fatal(1, "only %0d conversions after %0d frames", conversions, frames + 4);
  end

endmodule
