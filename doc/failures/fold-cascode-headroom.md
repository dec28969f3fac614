# Reading bowed by the fold sink at fast_hot

## Cause

The transient trim on the extracted front end gave a residual error of 1.96 percent of span at fast_hot (ff, 125 C, VDDA 1.08 V), against the 2 percent of the residual row. Operating points of the macro at ten currents, at G code 2 and K code 4, showed the bow on V_S itself (1.82 percent), so it came from the mirror and not from the holds or the buffer. The fold node F sits a V_SG of the common gate MCG above VCG, only 0.37 V at ff and 125 C, and it rises by 75 mV as the current into R_L grows from 2 to 7 uA. The cascode MNC2 had 0.05 V across it and worked as a resistor, so the sink MN2 saw F's rise on its own drain and took more current at the top of the range. The reading was compressed where the current is high.

## Fix

The diode MNCB that sets VCN is 2 um wide instead of 1 um, which lowers VCN by about 30 mV. MNC2 now keeps more of F and MN2 less, which still leaves MN2 above its saturation voltage. The bow on V_S at fast_hot fell to 1.25 percent, and 1.36 percent at the buffer's output. The span at fast_hot grew by 4 percent, so the MP3 fingers were trimmed again to keep the centring code of hot_high_shunt near the middle (XMP3d 3.76 to 3.40 um, XMP3g1 1.08 to 1.44 um).

## Run

`signoff sim signoff/measrail.toml trim --corner fast_hot` on the extracted front end, then operating points of the schematic at ten currents, at every corner, with the device saturation voltages printed.
