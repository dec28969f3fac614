# Buffer input capacitance

## Cause

The first input pair was 24 um x 2 um in four fingers, sized for a low V_SG. Its gate capacitance is mostly bootstrapped, because the source and the n-well follow the input, but the 10 fF of gate-to-drain overlap to the stage node is not. The buffer showed 18.7 fF at VIN at 1 MHz, against the 10 fF that the measrail architecture (Budgets) allows for the mux and the buffer together.

## Fix

The pair is now 8 um x 1 um in two fingers. The input capacitance is 5.7 fF at typical and stays between 5.5 and 6.5 fF over the corners. V_SG at slow_cold rises to 0.54 V, which still leaves 0.24 V across the tail at VIN = 0.3 V.

The smaller pair has less transconductance (about 90 uS), so the first Miller capacitor of 0.8 pF left the loop overdamped (phase margin near 80 degrees) and settling slower (up to 66 ns). The Miller capacitor is therefore 0.49 pF, which restores a unity-gain frequency of 19 to 26 MHz with a phase margin of 75 to 79 degrees.

## Run

buffer_step (cin_ff) and buffer_loop at typical, slow_cold and fast_hot, before and after the change.
