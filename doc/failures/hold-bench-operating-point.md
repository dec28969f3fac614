# Hold bench operating point with floating holds

## Cause

At time zero every switch of both sample_holds is open, so each hold capacitor is joined to the rest of the circuit only by the leakage of its off switches. The hold bench gave both held nodes a .nodeset of 0.2 V, which is only a first guess. At typical ngspice's gmin and source stepping both failed, and the operating point came from the transient fallback, which left the holds at 0.11 and 0.35 V. At fast_hot the leakage is large enough for the ordinary operating point to converge.

## Fix

The bench now sets an initial condition of 0.2 V, the park level, on both held nodes. The holds are pinned while the operating point is solved and released for the transient, and the operating point converges by gmin stepping at the five corners and at the three crossings. Each hold is reset before it first samples, so the droop does not depend on the starting level. At typical the droop moved from 0.0123 to 0.0127 mV, and at fast_hot it is 0.2888 mV either way.

## Run

hold at the five corners and at the three crossings, and at typical and fast_hot with the old .nodeset.
