# Trim sweep room at a high gain code

## Cause
The K fingers stay binary, so one K step grows to 15 to 16 mV at G 6 and 7. Where a span lands near the top of its G, at about 164 mV, the window leaves 36 mV for both ends and the K step can leave as little as about 10 mV at the better end. After the temperature mode shifted the levels slightly, sample 7 of the trim sweep read 9.81 mV at 0.8132 ohm (G 6, K 4) against the row's 10 mV.

## Fix
Not found yet. Taking the bias core's MP1 cascode out again gave at least 10.41 mV, but it let the core current follow VDDA and the drift row then missed at cold_low_shunt (3.19 percent of span). The lasting fix is a K step near 10 mV at every G, with K fingers that scale with G.

## Run
trim_sweep with 8 mismatch samples at typical, with and without the cascode, recorded in runs/sweep-room.md.
