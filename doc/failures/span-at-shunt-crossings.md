# Span outside its row at the shunt crossings

## Cause

The flat mirror current makes gm/I of MP3 fall with temperature, which cancels only about half of the shunt metal's 3700 ppm/K in this circuit. With typical transistors the span at the trimmed code was 107.7 mV with the shunt's low sheet resistance at -40 C and 201.4 mV with its high sheet resistance at 125 C, against the specification's 120 to 190 mV. At the second crossing no code keeps both held values inside 0.1 to 0.3 V (0.099 and 0.3004 V). The three CI corners pair high sheet resistance with cold and low with hot, so they pass. The fast process at -40 C and 1.08 V gave 119.3 mV.

## Fix

The sheet resistance spread alone moves the span by 17 percent either way at 27 C, and the line width delta adds more, which no temperature compensation removes. The gain trim G[1:0] now switches an R_L segment, the matching MPX fingers and an MP3 finger together, in four unequal steps from 0.67 to 1.47 of the former R_L. The trim picks G for the span nearest 155 mV, then K. With it the trimmed span lies within 142 to 169 mV at the five corners with 8 mismatch samples each (trim_dc, extracted front end), and within 151 to 159 mV at the three remaining crossings (`make crossings`, schematic front end).

## Run

trim_dc with no mismatch at the crossing corners of runs/crossings.toml (`make crossings`), schematic.
