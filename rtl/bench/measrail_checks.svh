// Checks of the sequencer benches

// Check counters
int checks = 0;
int failures = 0;

task automatic check(input bit passed, input string what);
  checks++;
  if (!passed) begin
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  end
endtask

// Kinds of frame in the plan
localparam int NORMAL_FRAME = 0;
localparam int UPPER_TAP_FRAME = 1;
localparam int LOWER_TAP_FRAME = 2;

// Frame of the plan as
// {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap, temp_frame, wake_frame}
// A temperature frame moves the EN_MEAS window to EN_TEMP and keeps every other phase.
// wake marks the first frame that converts after a release.
function automatic logic [9:0] planned(input int tick, input bit converting, input int kind,
                                       input bit wake);
  logic [9:0] levels;
  bit temperature;
  bit window;
  temperature = (kind != NORMAL_FRAME);
  window = (tick >= 4) && (tick <= 14);
  levels[9] = (tick >= 17) && (tick <= 18);
  levels[8] = (tick >= 20) && (tick <= 30);
  levels[7] = (tick >= 1) && (tick <= 2);
  levels[6] = window && !temperature;
  levels[5] = (tick >= 16);
  levels[4] = converting && ((tick == 2) || (tick == 18));
  levels[3] = window && temperature;
  levels[2] = (kind == UPPER_TAP_FRAME);
  levels[1] = temperature;
  levels[0] = wake;
  return levels;
endfunction

// Levels in power-down: both hold resets high and every other output low
localparam logic [9:0] POWER_DOWN_LEVELS = 10'b1010000000;
