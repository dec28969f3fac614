# Held reference moved by a step late in the EN_REF window

## Cause

A load step of 0.5 to 9.5 mA with a 1 ns edge pulls TAP_LO down by about 18 mV at hot_high_shunt, where the segment is 1.81 ohm at 125 C. The mirror gate G lags the tap and must also move about 3.5 mV further, because the shared well stays at TAP_HI and the body effect raises the threshold of MP1, MP2 and MPX. MP2's current dips by about 2 uA for 10 ns. MPX dips by the same share, but MN2 copies it through the MNX mirror, whose gate node carries about 2 pF of gate against some 200 uS, so the copy arrives about 8 ns late and at half height. The fold passed the difference to V_S, and a reference hold that closed within that interval kept it. With steps 12 and 16 ns before EN_REF falls, the step bench printed 3.61 mV at hot_high_shunt on the extracted layout (rising step, 12 ns), against the 2 mV of the reference row. Its latest step had landed 20 ns before the edge and printed 1.66 mV.

## Attempts

Each was run as a short transient of the whole macro at hot_high_shunt on the schematic, a step 12 ns before EN_REF falls, where the unchanged design gave 3.50 mV.

| Change | V_REF move (mV) | Why it was dropped |
|---|---|---|
| 2 pF from G to TAP_LO | 3.80 | G follows the tap, but the body-effect part of the move then takes longer |
| 0.5 pF on VCP, or on VCN and VCG | 3.37 to 3.48 | the bias lines are not the cause |
| MNX and MN2 at 75 by 1.33 um instead of 25 by 4 um | 1.87 | the level sigma of V_REF rose from 8.9 to 12.9 mV (80 samples, typical) |
| MNX and MN2 at 10 by 4 um | 3.23 | the gate node barely speeds up |
| 0.8 pF from TAP_LO to nx | 0.43 | the injected charge overcompensates later steps, 3.5 mV at 30 ns |
| 2 pF from y2 to VSSA | 1.0 to 1.2 | kept |

## Fix

XCY2, a 2 pF cap_cmim from y2 to VSSA, sits on MP2's side of the steering switches. It forms a low-pass with the resistance of MS2 and the fold's common-gate input, so it delays MP2's current into the fold by about as much as the MNX mirror delays MN2's copy. The two disturbances then arrive together and only their (1 - alpha) share remains. The total charge is unchanged, so a step that lands earlier is not overcompensated. In reference mode y2 sits at the fold level and in measurement mode at the park level, so the capacitor is recharged at each EN_MEAS edge, well before the reference window opens.

## Run

The step bench with its steps at 12 and 16 ns, on the schematic at the five corners before and after the change (worst 3.61 mV extracted and 1.19 mV on the schematic after it, both at hot_high_shunt), and `signoff run signoff/front_end.toml` on the redrawn layout, whose step bench printed 0.25 to 1.08 mV over the five corners with the front end extracted and the bias from its schematic.
