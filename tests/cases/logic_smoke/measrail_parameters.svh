// Hand-typed model parameters for the logic bench's tests, not from any corner
rail_on_v = 0.9;
rail_off_level_v = 0.012;
for (int g = 0; g < 8; g++) begin
  reference_v[g] = 0.2;
  reference_slope[g] = 0.1;
  level_v[g] = 0.12;
  gain[g] = 12.0 + 4.0 * g;
  curvature_per_v[g] = -20.0;
  sample_tau_ns[g] = 100.0 + 10.0 * g;
  pedestal_v[g] = -0.001;
  for (int b = 0; b < 3; b++) begin
    level_step_v[g][b] = 0.01 * (1 << b);
    gain_step[g][b] = 0.1 * (1 << b);
    curvature_step_per_v[g][b] = 0.0;
  end
end
reset_level_v = 0.0005;
reference_noise_v = 0.0003;
measurement_noise_v = 0.0004;
buffer_gain = 0.999;
buffer_offset_v = 0.0005;
buffer_tau_ns = 6.0;
buffer_noise_v = 0.0002;
