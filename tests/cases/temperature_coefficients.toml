# Synthetic temperature coefficients for the tests, chosen by hand and not characterised.
# They make 9.5 mA read 14 percent of span low at -40 C and 17 percent high at 125 C on
# the 27 C line. The conversion's own coefficients are the characterisation bench's output.
temperature = [0.002, -1.5e-5, 4e-8]
gain = [0.00204, -2.29e-6, -2e-9]
offset = [-0.0002, 3e-7, 1e-9]
corners = ["tt", "ss", "ff"]
points = 90
