# Buffer loop gain at the bottom of the window

## Cause

At VOUT = 0.1 V the second-stage NMOS works with V_DS = 0.1 V. With fingers of 2 um x 1 um it ran in moderate inversion, with a saturation voltage of about 0.2 V at fast_hot. There its intrinsic gain fell below 3, the DC loop gain at VIN = 0.1 V was 18 dB, and the output deviated 2.3 mV from a straight line over 0.1 to 0.3 V.

A longer mirror load with a shorter second stage was also tried, to raise the first-stage gain. The two no longer run at the same current density, so the stage node sat below the load's own V_GS. The offset reached 6 to 21 mV at fast_hot, with a linearity error of 1.5 to 1.6 mV.

## Fix

The mirror load and the second stage share one finger of 8 um x 0.5 um, at equal current density, with the second stage near weak inversion. At fast_hot and VIN = 0.1 V the DC loop gain is now 28 dB and the linearity error over 0.1 to 0.3 V is 0.44 mV. The remaining loss of gain is a property of an NMOS at V_DS = 0.1 V and 125 C, where the drain current still depends on V_DS, so it is not removed. It stays below the 0.8 mV that the measrail architecture (Budgets, residual error) gives the buffer.

## Run

Closed-loop DC sweep of the buffer (linearity_mv in buffer_step) and buffer_loop at VIN = 0.1 V, at fast_hot.
