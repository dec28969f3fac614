# Bias core pair at fast and hot

## Cause

With the core pair 2 um long (MN1 20u/2u), IMIR at ff and 1.32 V rose from 9.81 uA at 27 C to 10.28 uA at 125 C, 4.8 percent, while tt stayed within 0.5 percent. The long LV NMOS has a low threshold, so at ff and 125 C the diode MN1 sat at V_GS = V_DS = 61 mV, under 2 U_T. MN1 left saturation and the drop across R_B grew faster than absolute temperature.

## Fix

The pair is 0.5 um long at the same W/L of 10 (MN1 5u/0.5u). Its higher threshold keeps the V_DS of MN1 at 115 mV (3.4 U_T) at ff and 125 C, and IMIR at ff now stays within 0.5 percent from -40 to 125 C. The shorter pair has more mismatch (IMIR sigma about 2.3 percent in a 30-sample run at tt), which the K trim covers.

## Run

Operating-point sweeps from -40 to 125 C at tt 1.2 V, ss 1.08 V and ff 1.32 V, plain ngspice on the draft cell.
