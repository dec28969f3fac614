# Span outside its row at the shunt crossings

## Cause

The flat mirror current makes gm/I of MP3 fall with temperature, which cancels only about half of the shunt metal's 3700 ppm/K in this circuit. With typical transistors the span at the trimmed code was 107.7 mV with the shunt's low sheet resistance at -40 C and 201.4 mV with its high sheet resistance at 125 C, against the specification's 120 to 190 mV. At the second crossing no code keeps both held values inside 0.1 to 0.3 V (0.099 and 0.3004 V). The three CI corners pair high sheet resistance with cold and low with hot, so they pass. The fast process at -40 C and 1.08 V gave 119.3 mV.

## Fix

Not fixed yet. The sheet resistance spread alone moves the span by 17 percent either way at 27 C, which no temperature compensation removes, so the fix in reserve is a gain trim that taps R_L by about 7 percent and that the trim chooses together with K. A steeper fall of gm/I with temperature, with MP3 nearer weak inversion, would narrow the temperature part at the cost of curvature.

## Run

trim_dc with no mismatch at the crossing corners of runs/crossings.toml (`make crossings`), schematic.
