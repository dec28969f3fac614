// measrail sequencer and model bench
`timescale 1ns/1ps

module measrail_tb;

  // Bench clock and frame
  localparam real TICK_NS = 62.5;
  localparam int FRAME_TICKS = 32;
  localparam real FRAME_NS = TICK_NS * FRAME_TICKS;
  localparam real SC_DELAY_NS = 2.0 * TICK_NS;
  localparam real WINDOW_NS = 11.0 * TICK_NS;
  localparam real EDGE_TOLERANCE_NS = 0.001;

  // Supplies of the typical corner
  localparam real VDDA_V = 1.2;
  localparam real RAIL_V = 1.2;

  // Reading limits
  localparam real LOW_MA = 0.5;
  localparam real HIGH_MA = 9.5;
  localparam real ERROR_LIMIT_PCT = 2.0;
  localparam real VALID_WINDOW_V = 0.020;

  // Range of a valid reading, as in the trim's conversion
  // The trim's linear limit on V_MEAS is a figure of the transistor-level
  // design and stays out, because the bench also runs on older model parameters
  // whose V_MEAS reaches 0.32 V inside the range.
  localparam real RANGE_LOW_MA = LOW_MA - 0.05 * (HIGH_MA - LOW_MA);
  localparam real RANGE_HIGH_MA = HIGH_MA + 0.05 * (HIGH_MA - LOW_MA);

  // Results of a conversion
  localparam int VALID = 0;
  localparam int INVALID = 1;
  localparam int OUT_OF_RANGE = 2;

  // Frames read after reset
  // Frame 0 converts nothing, and frame 1 carries the wake mark, so it is
  // flagged invalid. Frame 11 has the rail off. Frame 12 is then invalid too,
  // because its reading is bracketed by frame 11's V_REF. A request in frame 17
  // makes frames 18 and 19 a temperature pair, whose V_MEAS slots carry a tap
  // and are not read, and frames 20 and 21 are read again.
  localparam int FRAMES = 22;
  localparam int MARKED_FRAME = 1;
  localparam int RAIL_OFF_FRAME = 11;
  real frame_ma [0:FRAMES-1] = '{5.0, 0.5, 9.5, 1.5, 8.5, 2.5, 7.5, 3.5, 6.5,
                                   4.5, 5.5, 5.0, 5.0, 0.5, 9.5, 2.0, 7.0,
                                   3.0, 5.0, 5.0, 9.0, 1.0};

  // Temperature requests
  // A request rises in the middle of a tick. It passes two registers and the
  // pending flag, so its pair starts at the next frame when it rises in ticks
  // 0 to 28 and one frame later when it rises in ticks 29 to 31. The frames
  // after the read ones check the phases and conversion points only, because
  // a few thousand noisy readings would cross the error limit by chance.
  localparam int LAST_PROMPT_TICK = 28;
  localparam int PAIR_SPACING = 64;
  localparam int PAIRS_IN_SPACING = 2;
  localparam int PULSE_TICKS = 2;
  localparam int SINGLE_FRAME = 17;
  localparam int SINGLE_TICK = 9;
  localparam int HELD_PAIRS = 4;
  localparam int MAX_FRAMES = 4096;
  int kind_planned [0:MAX_FRAMES-1];
  bit temperature_seen [0:MAX_FRAMES-1];

  // Power-down at every tick of a frame
  // Each case enters power-down in one tick of the fourth frame after the
  // release before, holds it over more than a frame and releases it between
  // clock edges. The reading of every frame after a release is checked, and the
  // load changes every frame, so that a held value from another frame reads
  // far from its own load.
  localparam int POWER_DOWN_TICKS = 45;
  localparam int CASE_FRAMES = 5;
  localparam int SYNCHRONISER_EDGES = 2;
  localparam int WAKE_LIMIT_FRAMES = 10;

  // Limit of a wrong reading after a wake
  // A reading that a power-down spoils lies tens of percent of span away, since
  // neighbouring frames differ by at least 4 mA and a wiped hold reads several
  // mA below zero. The model reads mid-range loads about 1 percent of span low with
  // 0.5 to 0.7 percent rms of noise, so a valid reading counts as wrong only
  // past 5 percent of span. The first valid reading after each wake is held to
  // the 2 percent that the read frames meet, as the Modes section of the
  // architecture asks.
  localparam real WRONG_LIMIT_PCT = 5.0;

  // Loads of the power-down cases, one for each frame in turn
  localparam int SWEEP_LOADS = 6;
  real sweep_ma [0:SWEEP_LOADS-1] = '{0.5, 9.5, 3.0, 7.0, 1.5, 8.5};

  // Trim result and tap line
  `include "measrail_trim_result.svh"

  // Sequencer and model at the typical corner's supply
  localparam int MODEL_SEED = 11;
  real analog_v = VDDA_V;
  `include "measrail_harness.svh"

  // Count checks and compare with the plan's frame
  `include "measrail_checks.svh"

  // Load of one frame
  function automatic real load_ma(input int number);
    return (number < FRAMES) ? frame_ma[number] : sweep_ma[number % SWEEP_LOADS];
  endfunction

  // Drive the taps at one load current
  task automatic drive_taps(input real current_ma, input bit rail_on);
    if (rail_on) begin
      tap_hi = RAIL_V;
      tap_lo = RAIL_V - (tap_slope_v_per_ma * current_ma + tap_intercept_v);
    end else begin
      tap_hi = 0.0;
      tap_lo = 0.0;
    end
  endtask

  // Bench state
  bit running = 0;
  int frame = 0;
  realtime rst_ref_fell = -1.0e9;
  realtime rst_meas_fell = -1.0e9;
  realtime en_ref_fell = -1.0e9;
  realtime en_meas_fell = -1.0e9;
  realtime en_temp_fell = -1.0e9;
  realtime en_ref_rose = 0.0;
  realtime en_meas_rose = 0.0;
  bit ref_sampled = 0;
  bit meas_sampled = 0;
  realtime select_changed = 0.0;
  bit conversion_due = 0;
  int conversions = 0;
  bit sweeping = 0;
  int release_checks = 0;
  bit wake_planned = 0;
  bit wake_given = 0;
  bit sc_since_release = 0;
  int first_sc_frame = 0;

  // Start the next frame in the middle of its tick 0
  // The frame after a release carries the wake mark once both holds have been sampled.
  task automatic start_frame;
    frame++;
    if (frame < FRAMES || sweeping)
      drive_taps(load_ma(frame), frame != RAIL_OFF_FRAME);
    wake_planned = ref_sampled && meas_sampled && !wake_given;
    wake_given = wake_given || wake_planned;
  endtask

  // Check that a line rises apart from another that must be low
  task automatic check_apart(input string rising, input string other, input logic level,
                             input realtime fell);
    check(level === 1'b0 && $realtime - fell > EDGE_TOLERANCE_NS,
          $sformatf("%s rose with %s %b, %0.3f ns after it fell", rising, other, level,
                    $realtime - fell));
  endtask

  // Check that a line rises at least a tick after another fell
  task automatic check_tick_after(input string rising, input string other, input logic level,
                                  input realtime fell);
    check(level === 1'b0 && $realtime - fell >= TICK_NS - EDGE_TOLERANCE_NS,
          $sformatf("%s rose %0.3f ns after %s fell", rising, $realtime - fell, other));
  endtask

  // Check the EN lines against their resets
  always @(negedge rst_ref) rst_ref_fell = $realtime;
  always @(negedge rst_meas) rst_meas_fell = $realtime;

  // An EN line that rises on the edge at which the other falls counts as an
  // overlap, because the two would cross in the drivers.
  always @(posedge en_ref) if (running) begin
    en_ref_rose = $realtime;
    check_tick_after("EN_REF", "RST_REF", rst_ref, rst_ref_fell);
    check_apart("EN_REF", "EN_MEAS", en_meas, en_meas_fell);
    check_apart("EN_REF", "EN_TEMP", en_temp, en_temp_fell);
  end

  always @(posedge en_meas) if (running) begin
    en_meas_rose = $realtime;
    check_tick_after("EN_MEAS", "RST_MEAS", rst_meas, rst_meas_fell);
    check_apart("EN_MEAS", "EN_REF", en_ref, en_ref_fell);
    check_apart("EN_MEAS", "EN_TEMP", en_temp, en_temp_fell);
  end

  always @(posedge en_temp) if (running) begin
    check_tick_after("EN_TEMP", "RST_MEAS", rst_meas, rst_meas_fell);
    check_apart("EN_TEMP", "EN_REF", en_ref, en_ref_fell);
    check_apart("EN_TEMP", "EN_MEAS", en_meas, en_meas_fell);
  end

  always @(negedge en_temp) if (running) en_temp_fell = $realtime;

  // Power-down raises a reset as soon as the EN lines of its hold are low.
  always @(posedge rst_ref) if (running) begin
    if (pd === 1'b1)
      check(en_ref === 1'b0, $sformatf("RST_REF rose in power-down with EN_REF %b", en_ref));
    else
      check_tick_after("RST_REF", "EN_REF", en_ref, en_ref_fell);
  end

  always @(posedge rst_meas) if (running) begin
    if (pd === 1'b1) begin
      check(en_meas === 1'b0 && en_temp === 1'b0,
            $sformatf("RST_MEAS rose in power-down with EN_MEAS %b, EN_TEMP %b", en_meas, en_temp));
    end else begin
      check_tick_after("RST_MEAS", "EN_MEAS", en_meas, en_meas_fell);
      check_tick_after("RST_MEAS", "EN_TEMP", en_temp, en_temp_fell);
    end
  end

  // Note each hold once a full window has closed on it
  always @(negedge en_ref) if (running) begin
    en_ref_fell = $realtime;
    if ($realtime - en_ref_rose >= WINDOW_NS - EDGE_TOLERANCE_NS)
      ref_sampled = 1;
  end

  always @(negedge en_meas) if (running) begin
    en_meas_fell = $realtime;
    if ($realtime - en_meas_rose >= WINDOW_NS - EDGE_TOLERANCE_NS)
      meas_sampled = 1;
  end

  // Check each half frame's conversions at the next select change
  always @(sel_meas) if (running) begin
    check(conversions == (conversion_due ? 1 : 0),
          $sformatf("%0d SC pulses in the half frame, %0d expected", conversions,
                    conversion_due ? 1 : 0));
    select_changed = $realtime;
    conversion_due = ref_sampled && meas_sampled;
    conversions = 0;
  end

  // Close a half frame that power-down cuts
  // At most the planned conversion has come, and the next half frame starts
  // with nothing due.
  task automatic cut_half_frame;
    check(conversions <= (conversion_due ? 1 : 0),
          $sformatf("%0d SC pulses in the half frame that power-down cut, %0d planned", conversions,
                    conversion_due ? 1 : 0));
    conversions = 0;
    conversion_due = 0;
  endtask

  // Check each SC against the select change and the sampled holds
  always @(posedge sc) if (running) begin
    conversions++;
    check($realtime - select_changed > SC_DELAY_NS - EDGE_TOLERANCE_NS
          && $realtime - select_changed < SC_DELAY_NS + EDGE_TOLERANCE_NS,
          $sformatf("SC rose %0.3f ns after the select change", $realtime - select_changed));
    check(ref_sampled && meas_sampled,
          $sformatf("SC before both holds were sampled (REF %0d, MEAS %0d)",
                    ref_sampled, meas_sampled));
    check(temp_frame === (kind_planned[frame] != NORMAL_FRAME)
          && temp_tap === (kind_planned[frame] == UPPER_TAP_FRAME),
          $sformatf("frame %0d: SC with TEMP_FRAME %b and TEMP_TAP %b, plan kind %0d",
                    frame, temp_frame, temp_tap, kind_planned[frame]));

    // Check that the first frame with SC after a release carries the wake mark, and no other
    if (!sc_since_release) begin
      sc_since_release = 1;
      first_sc_frame = frame;
    end
    check(wake_frame === (frame == first_sc_frame),
          $sformatf("frame %0d: SC with WAKE_FRAME %b, first frame with SC after the release %0d",
                    frame, wake_frame, first_sc_frame));
  end

  // Check every output in the middle of each tick
  // The tick count locks to the plan's tick 16 at the first rise of SEL_MEAS.
  // In power-down every output holds its power-down level and VOUT sits at
  // VSSA. After a release the synchroniser's two clock edges hold every output
  // low, and the third starts tick 0 of a new frame.
  int tick = 0;
  bit locked = 0;
  logic [9:0] earlier = '0;
  event tick_checked;

  always @(negedge clk) if (running) begin
    logic [9:0] seen;
    logic [9:0] plan;
    bit compare;
    seen = {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap, temp_frame,
            wake_frame};

    check(!$isunknown(seen), $sformatf("unknown output %b", seen));
    check(!(en_ref === 1'b1 && en_meas === 1'b1), "EN_REF and EN_MEAS high together");
    check(!((en_ref === 1'b1 || en_meas === 1'b1) && (rst_ref === 1'b1 || rst_meas === 1'b1)),
          $sformatf("EN and reset high together (RST_REF %b, EN_REF %b, RST_MEAS %b, EN_MEAS %b)",
                    rst_ref, en_ref, rst_meas, en_meas));
    check(!(en_temp === 1'b1 && (en_meas === 1'b1 || en_ref === 1'b1
                                 || rst_meas === 1'b1 || rst_ref === 1'b1)),
          $sformatf("EN_TEMP high with EN_MEAS %b, EN_REF %b, RST_MEAS %b, RST_REF %b",
                    en_meas, en_ref, rst_meas, rst_ref));

    // Check that SEL_MEAS moved with both EN lines low on each side of its edge
    // Power-down clears every line at once and is left out.
    if (seen[5] !== earlier[5] && pd !== 1'b1) begin
      check(seen[8] === 1'b0 && seen[6] === 1'b0 && earlier[8] === 1'b0 && earlier[6] === 1'b0,
            $sformatf("SEL_MEAS changed with EN_REF %b then %b, EN_MEAS %b then %b",
                      earlier[8], seen[8], earlier[6], seen[6]));
      check(seen[3] === 1'b0 && earlier[3] === 1'b0,
            $sformatf("SEL_MEAS changed with EN_TEMP %b then %b", earlier[3], seen[3]));
    end

    // Follow the tick count
    compare = 0;
    if (pd === 1'b1) begin
      check(seen === POWER_DOWN_LEVELS,
            $sformatf("frame %0d, power-down: outputs %b, power-down values %b", frame, seen,
                      POWER_DOWN_LEVELS));
      check(vout == 0.0, $sformatf("frame %0d, power-down: VOUT %0.6f V", frame, vout));
    end else if (release_checks > 0) begin
      check(seen === '0, $sformatf("frame %0d, synchroniser edge: outputs %b, reset values 0",
                                   frame, seen));
      release_checks--;
      if (release_checks == 0) begin
        locked = 1;
        tick = FRAME_TICKS - 1;
      end
    end else if (locked) begin
      tick = (tick + 1) % FRAME_TICKS;
      if (tick == 0)
        start_frame();
      compare = 1;
    end else if (seen[5] === 1'b1) begin
      locked = 1;
      tick = 16;
      compare = 1;
    end

    // Check that the marks change only at a frame start or in power-down
    if (seen[2:0] !== earlier[2:0])
      check(pd === 1'b1 || (compare && tick == 0),
            $sformatf("TEMP_TAP, TEMP_FRAME and WAKE_FRAME changed from %b to %b in tick %0d",
                      earlier[2:0], seen[2:0], tick));

    if (compare) begin
      plan = planned(tick, ref_sampled && meas_sampled, kind_planned[frame], wake_planned);
      check(seen === plan,
            $sformatf("frame %0d, tick %0d: outputs %b, plan %b (rst_ref en_ref rst_meas en_meas sel_meas sc en_temp temp_tap temp_frame wake_frame)",
                      frame, tick, seen, plan));
      if (tick == 0)
        temperature_seen[frame] = (temp_frame === 1'b1);
      -> tick_checked;
    end
    earlier = seen;
  end

  // Convert one frame's reading
  // The reader follows the trim's conversion. A frame that WAKE_FRAME marks is
  // invalid, any other frame is valid only when its own V_REF and the V_REF
  // before it lie within the window, and a valid reading outside the range is
  // out of range.
  real previous_vref_v = 0.0;
  bit previous_valid = 0;
  int readings = 0;

  // Power-down cases
  int sweep_first_frame = MAX_FRAMES;
  realtime pd_fell = 0.0;
  int wake_case = -1;
  int wake_cases = 0;
  bit first_valid_taken = 1;
  real slowest_wake_us = 0.0;
  real worst_first_pct = 0.0;
  real worst_valid_pct = 0.0;
  int sweep_readings = 0;
  int sweep_valid = 0;

  function automatic real error_pct(input real read_ma, input real forced_ma);
    return 100.0 * (read_ma - forced_ma) / (HIGH_MA - LOW_MA);
  endfunction

  function automatic bit frame_valid(input real vref, input bit wake);
    return !wake && previous_valid && (vref - vref_v <= VALID_WINDOW_V)
           && (vref_v - vref <= VALID_WINDOW_V);
  endfunction

  function automatic int reading_status(input real vref, input bit wake, input real read_ma);
    if (!frame_valid(vref, wake))
      return INVALID;
    if (read_ma < RANGE_LOW_MA || read_ma > RANGE_HIGH_MA)
      return OUT_OF_RANGE;
    return VALID;
  endfunction

  function automatic string status_name(input int status);
    case (status)
      VALID: return "valid";
      INVALID: return "invalid";
      default: return "out of range";
    endcase
  endfunction

  // Convert a frame read after reset
  task automatic convert(input int number, input real vref, input real vmeas, input bit wake,
                         input bit temperature, input bit upper);
    bit valid;
    int status;
    real read_ma;
    string tap_name;
    string validity;
    valid = frame_valid(vref, wake);
    readings++;

    if (number == MARKED_FRAME) begin
      $display("frame %0d: first frame after reset, WAKE_FRAME %0d, V_REF %0.4f V, %s", number,
               wake, vref, valid ? "valid" : "invalid");
      check(wake, $sformatf("frame %0d converted without the wake mark", number));
      check(!valid, "first frame after reset flagged valid");
    end else if (number == RAIL_OFF_FRAME) begin
      $display("frame %0d: rail off, V_REF %0.4f V, %s", number, vref, valid ? "valid" : "invalid");
      check(vref - vref_v > VALID_WINDOW_V || vref_v - vref > VALID_WINDOW_V,
            $sformatf("V_REF %0.4f V with the rail off, within %0.3f V of the stored %0.4f V",
                      vref, VALID_WINDOW_V, vref_v));
      check(!valid, "reading with the rail off flagged valid");
    end else if (number == RAIL_OFF_FRAME + 1) begin
      $display("frame %0d: after the rail was off, V_REF %0.4f V, %s", number, vref,
               valid ? "valid" : "invalid");
      check(!valid, "reading after the rail was off flagged valid");
    end else if (temperature) begin
      tap_name = upper ? "upper" : "lower";
      validity = valid ? "valid" : "invalid";
      $display("frame %0d: temperature frame, %s tap in the V_MEAS slot, V_REF %0.5f V, %s",
               number, tap_name, vref, validity);
      check(valid, $sformatf("temperature frame %0d flagged invalid (V_REF %0.4f V, before %0.4f V, stored %0.4f V)",
                             number, vref, previous_vref_v, vref_v));
    end else begin
      read_ma = (vmeas - vref - intercept_v) / slope_v_per_ma;
      status = reading_status(vref, wake, read_ma);
      $display("frame %0d: %0.3f mA forced, V_MEAS %0.5f V, V_REF %0.5f V, %0.3f mA read, error %0.3f %% of span",
               number, frame_ma[number], vmeas, vref, read_ma, error_pct(read_ma, frame_ma[number]));
      check(status == VALID,
            $sformatf("frame %0d flagged %s (V_REF %0.4f V, before %0.4f V, stored %0.4f V)",
                      number, status_name(status), vref, previous_vref_v, vref_v));
      check(error_pct(read_ma, frame_ma[number]) <= ERROR_LIMIT_PCT
            && error_pct(read_ma, frame_ma[number]) >= -ERROR_LIMIT_PCT,
            $sformatf("frame %0d read %0.4f mA for %0.4f mA forced, %0.3f %% of span",
                      number, read_ma, frame_ma[number], error_pct(read_ma, frame_ma[number])));
    end
  endtask

  // Convert a frame of the power-down cases
  // A wrong reading may be flagged invalid or out of range, but never valid.
  task automatic convert_after_wake(input int number, input real vref, input real vmeas,
                                    input bit wake);
    int status;
    real read_ma;
    real error;
    real wake_us;
    string mark;
    read_ma = (vmeas - vref - intercept_v) / slope_v_per_ma;
    status = reading_status(vref, wake, read_ma);
    error = error_pct(read_ma, load_ma(number));
    mark = wake ? ", wake frame" : "";
    sweep_readings++;
    $display("frame %0d: %0.3f mA forced, V_MEAS %0.5f V, V_REF %0.5f V, %0.3f mA read, error %0.3f %% of span, %s%s",
             number, load_ma(number), vmeas, vref, read_ma, error, status_name(status), mark);
    if (wake)
      check(status == INVALID, $sformatf("frame %0d: wake frame flagged %s", number,
                                         status_name(status)));
    if (status != VALID)
      return;
    sweep_valid++;
    if (error > worst_valid_pct || -error > worst_valid_pct)
      worst_valid_pct = (error > 0.0) ? error : -error;
    check(error <= WRONG_LIMIT_PCT && error >= -WRONG_LIMIT_PCT,
          $sformatf("frame %0d: wrong reading flagged valid, %0.4f mA read for %0.4f mA forced, %0.3f %% of span",
                    number, read_ma, load_ma(number), error));

    // Time the first valid reading after the release
    if (!first_valid_taken) begin
      first_valid_taken = 1;
      wake_us = ($realtime - pd_fell) / 1000.0;
      if (wake_us > slowest_wake_us)
        slowest_wake_us = wake_us;
      if (error > worst_first_pct || -error > worst_first_pct)
        worst_first_pct = (error > 0.0) ? error : -error;
      $display("power-down at tick %0d: first valid reading in frame %0d, %0.2f us after PD fell, error %0.3f %% of span",
               wake_case, number, wake_us, error);
      check($realtime - pd_fell <= WAKE_LIMIT_FRAMES * FRAME_NS,
            $sformatf("power-down at tick %0d: first valid reading %0.2f us after PD fell",
                      wake_case, wake_us));
      check(error <= ERROR_LIMIT_PCT && error >= -ERROR_LIMIT_PCT,
            $sformatf("power-down at tick %0d: first valid reading %0.3f %% of span from its load",
                      wake_case, error));
    end
  endtask

  // Check each temperature pair's difference against the model's taps
  // Both taps take the hold's pedestal, select step and the buffer's offset, so
  // the difference is the string's less the measurement hold's share, times the
  // buffer's gain. The limit is about seven times the pair's noise at typical.
  localparam real TAP_LIMIT_V = 0.005;
  real upper_tap_v;
  bit upper_taken = 0;
  int pairs_checked = 0;

  function automatic real tap_difference_v();
    real t;
    t = die_c - 27.0;
    return model.buffer_gain * (1.0 - model.measurement_share)
           * (model.tap_v[1] - model.tap_v[0]
              + (model.tap_slope_v_per_c[1] - model.tap_slope_v_per_c[0]) * t
              + (model.tap_curvature_v_per_c2[1] - model.tap_curvature_v_per_c2[0]) * t * t);
  endfunction

  task automatic check_tap(input bit upper, input real value);
    if (upper) begin
      upper_tap_v = value;
      upper_taken = 1;
      return;
    end
    check(upper_taken, "lower tap without an upper tap before it");
    check(upper_tap_v - value - tap_difference_v() <= TAP_LIMIT_V
          && tap_difference_v() - (upper_tap_v - value) <= TAP_LIMIT_V,
          $sformatf("frame %0d: tap difference %0.5f V, model's %0.5f V", frame,
                    upper_tap_v - value, tap_difference_v()));
    upper_taken = 0;
    pairs_checked++;
  endtask

  // Take the held values at each SC
  // V_MEAS comes at tick 18 of its own frame and V_REF at tick 2 of the next.
  // The reader skips the V_MEAS slot of a frame that TEMP_FRAME marks for the
  // current, and takes it as a tap. The first SC after a release converts a
  // V_REF at tick 2 with WAKE_FRAME high, and a V_MEAS that still waits for its
  // V_REF there is dropped.
  bit waiting = 0;
  int waiting_frame = 0;
  real waiting_v = 0.0;
  bit waiting_wake = 0;
  bit waiting_temperature = 0;
  bit waiting_upper = 0;

  always @(posedge sc) if (running) begin
    if (sel_meas === 1'b1) begin
      if (temp_frame === 1'b1)
        check_tap(temp_tap === 1'b1, vout);
      waiting = 1;
      waiting_frame = frame;
      waiting_v = vout;
      waiting_wake = (wake_frame === 1'b1);
      waiting_temperature = (temp_frame === 1'b1);
      waiting_upper = (temp_tap === 1'b1);
    end else begin
      if (waiting && wake_frame === 1'b1) begin
        $display("frame %0d: V_MEAS dropped at the wake in frame %0d", waiting_frame, frame);
        waiting = 0;
      end
      if (waiting) begin
        check(waiting_frame == frame - 1,
              $sformatf("V_MEAS of frame %0d paired with the V_REF at tick 2 of frame %0d",
                        waiting_frame, frame));
        if (waiting_frame < FRAMES)
          convert(waiting_frame, vout, waiting_v, waiting_wake, waiting_temperature,
                  waiting_upper);
        else if (waiting_frame >= sweep_first_frame)
          convert_after_wake(waiting_frame, vout, waiting_v, waiting_wake);
        waiting = 0;
      end
      previous_vref_v = vout;
      previous_valid = (vout - vref_v <= VALID_WINDOW_V) && (vref_v - vout <= VALID_WINDOW_V);
    end
  end

  // Plan a temperature pair from one frame
  task automatic plan_pair(input int number);
    kind_planned[number] = UPPER_TAP_FRAME;
    kind_planned[number + 1] = LOWER_TAP_FRAME;
  endtask

  // Wait for the middle of one tick of one frame
  task automatic wait_tick(input int number, input int at_tick);
    do @(tick_checked); while (!(frame == number && tick == at_tick));
  endtask

  // Raise a request for some ticks and plan the pair it starts
  task automatic request_pulse(input int number, input int at_tick, input int pair_frame);
    wait_tick(number, at_tick);
    $display("request in frame %0d, tick %0d: pair planned at frames %0d and %0d", number,
             at_tick, pair_frame, pair_frame + 1);
    temp_req = 1'b1;
    plan_pair(pair_frame);
    repeat (PULSE_TICKS) @(tick_checked);
    temp_req = 1'b0;
  endtask

  // Frame of a pair from a request that the limit does not block
  function automatic int prompt_pair(input int number, input int at_tick);
    return number + ((at_tick <= LAST_PROMPT_TICK) ? 1 : 2);
  endfunction

  // Check that the case before gave a valid reading
  task automatic check_first_valid;
    if (wake_case >= 0)
      check(first_valid_taken, $sformatf("power-down at tick %0d: no valid reading after the release",
                                         wake_case));
  endtask

  // Enter power-down in the middle of a tick, hold it and release it
  // Entry and release move within the tick from case to case, and both stay
  // clear of the clock edges. Every output and VOUT must change at once.
  task automatic power_down(input int at_tick);
    logic [9:0] seen;
    check_first_valid();
    #(10.0 + 2.0 * (at_tick % 8));
    pd = 1'b1;
    locked = 0;
    cut_half_frame();
    ref_sampled = 0;
    meas_sampled = 0;
    wake_given = 0;
    wake_planned = 0;
    sc_since_release = 0;
    #0.001;
    seen = {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap, temp_frame,
            wake_frame};
    check(seen === POWER_DOWN_LEVELS && vout == 0.0,
          $sformatf("power-down at tick %0d, 1 ps after: outputs %b, VOUT %0.6f V", at_tick, seen,
                    vout));
    repeat (POWER_DOWN_TICKS) @(negedge clk);
    #(4.0 + 2.0 * (at_tick % 11));
    pd = 1'b0;
    pd_fell = $realtime;
    release_checks = SYNCHRONISER_EDGES;
    wake_case = at_tick;
    wake_cases++;
    first_valid_taken = 0;
  endtask

  // Count temperature frames in every window of 64 frames
  task automatic check_windows(input int frames_run);
    int count;
    int worst;
    worst = 0;
    for (int first = 0; first + PAIR_SPACING <= frames_run; first++) begin
      count = 0;
      for (int number = first; number < first + PAIR_SPACING; number++)
        count += temperature_seen[number];
      if (count > worst)
        worst = count;
      check(count <= PAIRS_IN_SPACING,
            $sformatf("%0d temperature frames in the 64 frames from frame %0d", count, first));
    end
    $display("temperature: at most %0d temperature frames in any 64 of %0d frames", worst,
             frames_run);
  endtask

  // Run the frames
  initial begin
    int last_pair;
    int number;

    load_trim();
    g = gain[2:0];
    k = code[2:0];
    $display("trim: G %0d, K %0d, %0.6f V/mA, intercept %0.6f V, stored V_REF %0.4f V",
             gain, code, slope_v_per_ma, intercept_v, vref_v);
    $display("taps: %0.6f V/mA, intercept %0.6f V", tap_slope_v_per_ma, tap_intercept_v);
    for (int number = 0; number < MAX_FRAMES; number++) begin
      kind_planned[number] = NORMAL_FRAME;
      temperature_seen[number] = 0;
    end
    drive_taps(frame_ma[0], 1);

    // Reset away from the clock edges
    reset_sequencer();
    running = 1;

    // Raise a single request among the read frames
    $display("temperature: single request");
    last_pair = prompt_pair(SINGLE_FRAME, SINGLE_TICK);
    request_pulse(SINGLE_FRAME, SINGLE_TICK, last_pair);

    // Raise a request in each tick of a frame once the limit allows a pair
    $display("temperature: a request in each tick of a frame");
    for (int at_tick = 0; at_tick < FRAME_TICKS; at_tick++) begin
      number = last_pair + PAIR_SPACING;
      last_pair = prompt_pair(number, at_tick);
      request_pulse(number, at_tick, last_pair);
    end

    // Raise a request that the limit blocks
    $display("temperature: request while the limit blocks");
    request_pulse(last_pair + 10, 5, last_pair + PAIR_SPACING);
    last_pair += PAIR_SPACING;

    // Hold a request high over three spacings
    // The request still stands after the third held pair starts, so it is
    // pending again and gives a fourth pair after it falls.
    $display("temperature: request held high");
    wait_tick(last_pair + 20, 12);
    temp_req = 1'b1;
    for (int pair = 1; pair <= HELD_PAIRS; pair++) begin
      plan_pair(last_pair + pair * PAIR_SPACING);
      $display("held request: pair planned at frames %0d and %0d", last_pair + pair * PAIR_SPACING,
               last_pair + pair * PAIR_SPACING + 1);
    end
    wait_tick(last_pair + (HELD_PAIRS - 1) * PAIR_SPACING + 10, 12);
    temp_req = 1'b0;
    last_pair += HELD_PAIRS * PAIR_SPACING;

    // Read every frame from a spacing after the last pair
    wait_tick(last_pair + PAIR_SPACING + 2, FRAME_TICKS - 1);
    sweeping = 1;
    sweep_first_frame = frame + 1;

    // Enter power-down at every tick of a frame
    $display("power-down: at every tick of a frame");
    number = sweep_first_frame + CASE_FRAMES - 2;
    for (int at_tick = 0; at_tick < FRAME_TICKS; at_tick++) begin
      wait_tick(number, at_tick);
      $display("power-down in frame %0d, tick %0d", number, at_tick);
      power_down(at_tick);
      number += CASE_FRAMES;
    end
    wait_tick(number, 3);
    check_first_valid();

    // Stop
    running = 0;
    check_windows(frame + 1);
    check(readings == FRAMES - 1, $sformatf("%0d readings converted, %0d expected", readings, FRAMES - 1));
    check(locked, "SEL_MEAS never rose");
    check(pairs_checked > 0, "no temperature pair was read");
    check(wake_cases == FRAME_TICKS, $sformatf("%0d power-down cases, %0d expected", wake_cases,
                                               FRAME_TICKS));
    $display("temperature: %0d pairs read, model's tap difference %0.5f V", pairs_checked,
             tap_difference_v());
    $display("power-down: %0d cases, %0d readings after the first power-down, %0d valid, first valid reading at most %0.2f us after PD fell",
             wake_cases, sweep_readings, sweep_valid, slowest_wake_us);
    $display("power-down: worst first valid reading %0.3f %% of span, worst valid reading %0.3f %% of span",
             worst_first_pct, worst_valid_pct);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
