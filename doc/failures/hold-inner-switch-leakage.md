# Hold leakage through wide inner switches

## Cause

The first sample_hold used 1 um wide switches on both sides of each T-switch. At fast_hot the switch next to C_H still leaks about 170 pA at V_GS = -0.1 V and V_DS = 0.1 V, because at 125 C a drain voltage of 0.1 V is already three thermal voltages and saturates the subthreshold current. The sample and reset inner switches together put 335 pA into a hold at 0.1 V, and with the mux and the buffer input the hold bench showed 0.56 mV of droop over 2 us (`signoff sim signoff/measrail.toml hold --corner fast_hot`).

## Fix

The inner switches are now 0.5 um wide, and the outer switches, whose leakage ends on a parked node, carry the on-resistance (2 um on the sample side). Leakage and the charge dumped on C_H both scale with the inner width, so droop fell to 0.38 mV and the pedestal from 1.14 mV to 0.75 mV at fast_hot. A longer switch is no remedy, because the threshold falls with length: a 0.5 um long device leaks 1.2 nA where the 0.13 um one leaks 0.17 nA.
