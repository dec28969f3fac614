# Core current that follows VDDA

## Cause
The bias core's MP1 had its drain on the NMOS cascode node, which sits at a fixed voltage above VSSA, so its V_SD followed VDDA while its diode partner MP2 kept its own V_SG. The core current rose 0.94 percent from 1.08 to 1.32 V at tt and 27 C (1.10 percent at -40 C), and a temperature value made from it would read about 1.9 C high at 125 C with VDDA moved by 0.12 V after the 27 C point.

## Fix
MP1 has a PMOS cascode, MPC1, whose gate VCP sits about 0.8 V below VDDA, set by one MN4 copy into a 1u/6u diode. MP1's V_SD then stays near 0.27 V. The same VCP biases the cascode of the temperature copy. The tap difference now rises 0.71 percent from 1.08 to 1.32 V at tt and 27 C, and the start-up and bias loop rows still hold at the five corners (start-up 8.1 to 12.0 uA, phase margin 91 to 92 degrees, schematic).

## Run
Operating points of the bias with a matched copy and with the temperature string at tt, ss and ff from -40 to 125 C and 1.08 to 1.32 V (a design run outside the project's benches), then startup and bias_loop at the five corners.

The cascode shifted the mirror's levels slightly, and the trim sweep's least room then fell to 9.81 mV in one sample. A run without the cascode gave 10.41 mV there, but the drift at cold_low_shunt rose to 3.19 percent of span, so the cascode stays (runs/sweep-room.md).
