// Trim result of the model benches
// load_trim fills these from the corner's measrail_trim.svh.

int gain;
int code;
real slope_v_per_ma;
real intercept_v;
real vref_v;
real tap_slope_v_per_ma;
real tap_intercept_v;

task automatic load_trim;
  `include "measrail_trim.svh"
endtask
