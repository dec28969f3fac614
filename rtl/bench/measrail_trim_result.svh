// Trim result of the model benches
// load_trim fills these from the corner's measrail_trim.svh. The tap line holds
// at the corner's temperature and moves by its drift terms in (T - T_corner).
// The temperature point is the mean tap difference D27 of the trim's pairs at 27 C.

int gain;
int code;
real slope_v_per_ma;
real intercept_v;
real vref_v;
real tap_slope_v_per_ma;
real tap_intercept_v;
real tap_intercept_drift_v [0:1];
real tap_slope_drift_v_per_ma [0:1];
real temperature_difference_v;
int temperature_count;

task automatic load_trim;
  `include "measrail_trim.svh"
endtask
