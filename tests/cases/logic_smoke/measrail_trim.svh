// Trim of the hand-typed parameters at G 1 and K 4, from the model's frames at 0.5 and 9.5 mA
gain = 1;
code = 4;
slope_v_per_ma = 0.0167433;
intercept_v = -0.0395767;
vref_v = 0.19904;
tap_slope_v_per_ma = 0.00104;
tap_intercept_v = 0.0;
