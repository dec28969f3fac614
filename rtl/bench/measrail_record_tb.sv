// measrail model over a processor-current record
`timescale 1ns/1ps

module measrail_record_tb #(
  parameter int SEED = 1
);

  // Bench clock
  localparam real TICK_NS = 62.5;

  // Trim result and tap line
  `include "measrail_trim_result.svh"

  // Supplies, record and length, from plusargs
  real analog_v;
  real rail_v;
  string record_path;
  int frames;

  // Sequencer and model
  localparam int MODEL_SEED = SEED;
  `include "measrail_harness.svh"

  // Drive the taps from the load current, or both to 0 V with the rail off
  real load_ma;
  bit rail_on;

  task automatic drive(input real current_ma, input bit on);
    load_ma = current_ma;
    rail_on = on;
    tap_hi = on ? rail_v : 0.0;
    tap_lo = on ? rail_v - (tap_intercept_v + tap_slope_v_per_ma * current_ma) : 0.0;
  endtask

  // Note the true current as the measurement hold opens
  // The step of EN_MEAS to 0 in reset is no window's end and is not counted.
  real true_ma;
  bit true_rail_on;
  bit meas_window = 1'b0;
  always @(posedge en_meas) meas_window = 1'b1;
  always @(negedge en_meas) if (meas_window) begin
    meas_window = 1'b0;
    true_ma = load_ma;
    true_rail_on = rail_on;
  end

  // Pair the conversions
  // The V_REF of frame f comes before the EN_MEAS window of frame f + 1 ends.
  task automatic report_reading(input int frame, input real reference_v, input real measurement_v);
    $display("reading %0d %.6f %0d %.9f %.9f", frame, true_ma, true_rail_on, reference_v,
             measurement_v);
  endtask
  `include "measrail_readings.svh"

  // Play the record
  // Each line is 'time_ns current_ma rail', with rail 1 while the monitored rail is up.
  initial begin
    int file;
    real time_ns;
    real current_ma;
    int on;

    load_trim();
    g = gain[2:0];
    k = code[2:0];
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "no +frames=N");
    if (!$value$plusargs("analog=%f", analog_v)) $fatal(1, "no +analog=V");
    if (!$value$plusargs("rail=%f", rail_v)) $fatal(1, "no +rail=V");
    file = $fopen(record_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", record_path);
    if ($fscanf(file, "%f %f %d\n", time_ns, current_ma, on) != 3 || time_ns != 0.0)
      $fatal(1, "%s must start with a line at time 0", record_path);
    drive(current_ma, on);

    reset_sequencer();

    while ($fscanf(file, "%f %f %d\n", time_ns, current_ma, on) == 3) begin
      if (time_ns < $realtime) $fatal(1, "%s: time %f ns runs backwards", record_path, time_ns);
      #(time_ns - $realtime) drive(current_ma, on);
    end
    if (!$feof(file)) $fatal(1, "%s: a line is not 'time_ns current_ma rail'", record_path);
    $fclose(file);

    // Give the last frames time to convert
    if ((frames + 8) * 32 * TICK_NS > $realtime)
      #((frames + 8) * 32 * TICK_NS - $realtime);
    $fatal(1, "only %0d of %0d frames converted", (conversions - 1) / 2, frames);
  end

endmodule
