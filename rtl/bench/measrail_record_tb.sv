// measrail model over a processor-current record
`timescale 1ns/1ps

module measrail_record_tb #(
  parameter int SEED = 1
);

  // Bench clock
  localparam real TICK_NS = 62.5;

  // Trim result and tap line
  `include "measrail_trim_result.svh"

  // Supplies, record, die temperature, request period and length, from plusargs
  real analog_v;
  real rail_v;
  string record_path;
  string temperature_path;
  int request_frames;
  int frames;
  bit arguments_read = 1'b0;

  // Request pulse, two ticks long
  localparam int REQUEST_TICKS = 2;

  // Sequencer and model
  localparam int MODEL_SEED = SEED;
  `include "measrail_harness.svh"

  // Drive the taps from the load current, or both to 0 V with the rail off
  // The shunt's metal moves the tap line with the die temperature.
  real load_ma;
  bit rail_on;

  function automatic real tap_drop_v(input real current_ma);
    real t;
    t = die_c - model.corner_temperature_c;
    return tap_intercept_v + tap_intercept_drift_v[0] * t + tap_intercept_drift_v[1] * t * t
           + (tap_slope_v_per_ma + tap_slope_drift_v_per_ma[0] * t
              + tap_slope_drift_v_per_ma[1] * t * t) * current_ma;
  endfunction

  task automatic drive(input real current_ma, input bit on);
    load_ma = current_ma;
    rail_on = on;
    tap_hi = on ? rail_v : 0.0;
    tap_lo = on ? rail_v - tap_drop_v(current_ma) : 0.0;
  endtask

  // Note the true current and die temperature as the measurement hold opens
  // The step of EN_MEAS to 0 in reset is no window's end and is not counted.
  // A temperature frame notes only the die temperature as EN_TEMP falls.
  real true_ma;
  real true_c;
  bit true_rail_on;
  bit meas_window = 1'b0;
  bit temp_window = 1'b0;
  always @(posedge en_meas) meas_window = 1'b1;
  always @(negedge en_meas) if (meas_window) begin
    meas_window = 1'b0;
    true_ma = load_ma;
    true_rail_on = rail_on;
    true_c = die_c;
  end
  always @(posedge en_temp) temp_window = 1'b1;
  always @(negedge en_temp) if (temp_window) begin
    temp_window = 1'b0;
    true_c = die_c;
  end

  // Note the marks of each V_MEAS slot as it converts
  bit slot_temperature = 1'b0;
  bit slot_upper = 1'b0;
  always @(posedge sc) if (sel_meas === 1'b1) begin
    slot_temperature = (temp_frame === 1'b1);
    slot_upper = (temp_tap === 1'b1);
  end

  // Pair the conversions
  // The V_REF of frame f comes before the EN_MEAS window of frame f + 1 ends.
  task automatic report_reading(input int frame, input real reference_v, input real measurement_v);
    $display("reading %0d %.6f %0d %.9f %.9f %0d %0d %.4f", frame, true_ma, true_rail_on,
             reference_v, measurement_v, slot_temperature, slot_upper, true_c);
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
    if (!$value$plusargs("temperature=%s", temperature_path)) $fatal(1, "no +temperature=FILE");
    if (!$value$plusargs("request_frames=%d", request_frames) || request_frames < 1)
      $fatal(1, "no +request_frames=N of 1 or more");
    wait (die_ready === 1'b1);
    arguments_read = 1'b1;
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

  // Play the die temperature
  // Each line is 'time_ns temperature_c'. The taps follow the shunt at once.
  initial begin
    int file;
    real time_ns;
    real celsius;
    wait (arguments_read === 1'b1);
    file = $fopen(temperature_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", temperature_path);
    while ($fscanf(file, "%f %f\n", time_ns, celsius) == 2) begin
      if (time_ns < $realtime) $fatal(1, "%s: time %f ns runs backwards", temperature_path, time_ns);
      #(time_ns - $realtime);
      die_c = celsius;
      drive(load_ma, rail_on);
    end
    if (!$feof(file)) $fatal(1, "%s: a line is not 'time_ns temperature_c'", temperature_path);
    $fclose(file);
  end

  // Request a temperature pair every request_frames frames
  // The first SC starts tick 2 of frame 1. The first request rises in the
  // middle of tick 9 of that frame, and every one after it in the same tick,
  // so each pair starts at the frame after its request.
  initial begin
    wait (arguments_read === 1'b1);
    @(posedge sc);
    #(7.5 * TICK_NS);
    forever begin
      temp_req = 1'b1;
      #(REQUEST_TICKS * TICK_NS) temp_req = 1'b0;
      #((request_frames * 32 - REQUEST_TICKS) * TICK_NS);
    end
  end

endmodule
