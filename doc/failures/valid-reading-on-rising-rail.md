# Valid flag on a reading taken while the rail rises

## Cause

A frame samples V_MEAS in ticks 4 to 14 and V_REF in ticks 20 to 30, so on a rising rail its V_REF is taken about 1 us later, at a higher rail, than its V_MEAS. The validity rule looks at V_REF alone. In the rail run at typical, with the monitored rail ramping from 0 to 1.2 V over three frames at K code 4 and G code 1, frame 3 took its V_REF at 1.184 V (0.201 V, 0.4 mV from the stored value, valid) but its V_MEAS at 0.984 V. That V_MEAS was 9.6 mV below its settled value. The resistive domain of the run draws 0.41 instead of 0.5 mA at that rail, which accounts for about 1.5 mV at the target span of 155 mV. The remaining 8 mV is the mirror running short of headroom, well above the 3 mV of the residual budget, and the reading is flagged valid. With the rail held at 0 V every frame was flagged invalid, and so were the two frames whose V_REF was taken below 0.8 V.

## Fix

A reading is now valid only when the V_REF of the frame before is valid as well (frame_valid in the trim). Both V_REF samples then bracket the V_MEAS sample in time, so on a rail that rises or falls monotonically V_MEAS is taken at a rail no lower than the lower of the two. A slower ramp must still show that V_MEAS is accurate down to the lowest rail at which V_REF passes the rule. The trim's tests hold the case of frame 3 above, a V_REF of 0.017 V before one of 0.201 V, which must be flagged.

## Run

rail at typical (`make rail`), schematic.
