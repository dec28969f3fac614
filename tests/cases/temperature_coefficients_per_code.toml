# Synthetic temperature coefficients with per-code terms, for the bench tests only.
# They were chosen by hand near the characterised values and were not characterised.
# The conversion's own coefficients are the characterisation bench's output.
temperature = [-0.027, -0.0002, -1.5e-06]
gain = [0.00203, -2.3e-06, 4.5e-09]
offset = [-0.00032, -1.3e-06, 1.4e-08]
gain_per_code = [2.3e-06, -4.6e-08, -1.9e-09]
offset_per_code = [-2.5e-05, -3e-09, 1.4e-09]
corners = ["tt", "ss", "ff"]
points = 360
