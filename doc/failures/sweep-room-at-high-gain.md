# Trim sweep room at a high gain code

## Cause
The K fingers were binary, so one K step grew to 15 to 16 mV at G 6 and 7. Where a span lands near the top of its G, at about 164 mV, the window leaves 36 mV for both ends and the K step can leave as little as about 10 mV at the better end. After the temperature mode shifted the levels slightly, sample 7 of the trim sweep read 9.81 mV at 0.8132 ohm (G 6, K 4) against the row's 10 mV.

## Fix
Each K finger is now split into a main part and a low-gain part that conducts only below G code 4, through a switch on ST4, the other side of the T4 shifter. The K step then lies between 8.3 and 12.0 mV below G code 4 and between 10.2 and 14.8 mV from code 4, and the fingers are trimmed for equal steps. The trim sweep's least room rose to 11.52 mV, with K codes 1 to 6. Taking the bias core's MP1 cascode out again had given at least 10.41 mV, but it let the core current follow VDDA and the drift row then missed at cold_low_shunt (3.19 percent of span).

## Run
trim_sweep with 8 mismatch samples at typical, with and without the cascode and with the split fingers, recorded in runs/sweep-room.md.
