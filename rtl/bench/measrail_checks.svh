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

// Frame of the plan as {rst_ref, en_ref, rst_meas, en_meas, sel_meas, sc}
function automatic logic [5:0] planned(input int tick, input bit converting);
  logic [5:0] levels;
  levels[5] = (tick >= 17) && (tick <= 18);
  levels[4] = (tick >= 20) && (tick <= 30);
  levels[3] = (tick >= 1) && (tick <= 2);
  levels[2] = (tick >= 4) && (tick <= 14);
  levels[1] = (tick >= 16);
  levels[0] = converting && ((tick == 2) || (tick == 18));
  return levels;
endfunction
