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

// Frame of the plan as {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc, en_temp, temp_tap, temp_frame}
// A temperature frame moves the EN_MEAS window to EN_TEMP and keeps every other phase.
function automatic logic [8:0] planned(input int tick, input bit converting, input int kind);
  logic [8:0] levels;
  bit temperature;
  bit window;
  temperature = (kind != NORMAL_FRAME);
  window = (tick >= 4) && (tick <= 14);
  levels[8] = (tick >= 17) && (tick <= 18);
  levels[7] = (tick >= 20) && (tick <= 30);
  levels[6] = (tick >= 1) && (tick <= 2);
  levels[5] = window && !temperature;
  levels[4] = (tick >= 16);
  levels[3] = converting && ((tick == 2) || (tick == 18));
  levels[2] = window && temperature;
  levels[1] = (kind == UPPER_TAP_FRAME);
  levels[0] = temperature;
  return levels;
endfunction
