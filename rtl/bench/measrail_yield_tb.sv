// measrail model trim yield harness
`timescale 1ns/1ps

module measrail_yield_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam real FRAME_NS = 32.0 * TICK_NS;

  // Levels change 15 ns into tick 0, clear of the clock edges
  localparam real CHANGE_NS = 15.0;

  // Trim points from the bench, one line of 'seed gain code current_ma count' each
  // A point is read in count frames in a row. Each part has its own seed.
  int point_seed [$];
  int point_gain [$];
  int point_code [$];
  real point_ma [$];
  int frame_point [$];
  int frames;

  // Supplies and tap line, from plusargs
  real analog_v;
  real rail_v;
  real tap_intercept_v;
  real tap_slope_v_per_ma;

  // Sequencer and model
  // MODEL_SEED only starts the model; each part reseeds it as its first point is applied.
  localparam int MODEL_SEED = 1;
  `include "measrail_harness.svh"

  // Set the codes and taps of one frame, and reseed the model at a new part
  // Frames 0 and 1 both take the first frame's point, and the frames after the last keep the last.
  int seed_now = 0;
  bit seeded = 1'b0;

  task automatic apply(input int frame);
    int point;
    int gain_now;
    int code_now;
    point = frame_point[(frame < 1) ? 0 : ((frame > frames) ? frames - 1 : frame - 1)];
    if (!seeded || point_seed[point] != seed_now) begin
      seed_now = point_seed[point];
      seeded = 1'b1;
      model.seed = seed_now;
    end
    gain_now = point_gain[point];
    code_now = point_code[point];
    g = gain_now[2:0];
    k = code_now[2:0];
    tap_hi = rail_v;
    tap_lo = rail_v - (tap_intercept_v + tap_slope_v_per_ma * point_ma[point]);
  endtask

  // Read the points and the plusargs
  task automatic read_points;
    string path;
    int file;
    int seed_read;
    int gain_read;
    int code_read;
    real current_read;
    int count_read;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
    read_supplies();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %d %d %f %d\n", seed_read, gain_read, code_read, current_read,
                   count_read) == 5) begin
      if (count_read < 1)
        $fatal(1, "%s: line %0d reads its point %0d times", path, point_gain.size() + 1,
               count_read);
      point_seed.push_back(seed_read);
      point_gain.push_back(gain_read);
      point_code.push_back(code_read);
      point_ma.push_back(current_read);
      repeat (count_read) frame_point.push_back(point_gain.size() - 1);
    end
    if (!$feof(file))
      $fatal(1, "%s: line %0d is not 'seed gain code current_ma count'", path,
             point_gain.size() + 1);
    $fclose(file);
    frames = frame_point.size();
    if (frames == 0) $fatal(1, "%s holds no points", path);
    $display("points = %0d, frames = %0d", point_gain.size(), frames);
  endtask

  // Step the frames and pair the conversions
  `include "measrail_frames.svh"

  // Run the frames
  // The model loads its parameters and its start seed at time 0, so the first
  // part's seed waits for it.
  initial begin
    read_points();
    wait (model.loaded === 1'b1);
    apply(0);

    reset_sequencer();

    // Stop a run that stalls
    #((frames + 4) * FRAME_NS);
    $fatal(1, "only %0d conversions after %0d frames", conversions, frames + 4);
  end

endmodule
