# Bias copies from the weak-inversion core

## Cause

In the first draft of the bias, IBUF was a 4:1 copy of the core diode MN1, both 2 um long and in weak inversion, and the core's MN2 had no cascode. IBUF came out at 6.2 uA instead of 4.5 uA, and the core current moved with the supply. The kit's LV NMOS in weak inversion has a strong drain-induced barrier lowering: at 1 uA the current of a 2 um device rises by about 50 percent from 0.16 V to 0.7 V of V_DS, and a 4 um device is no better. MN1 sits at its own V_GS (about 0.16 V), while the copy sat near VDDA - 0.6 V and MN2 near VDDA - V_SG. The LV PMOS at 2 um moves only about 2 percent over the same range.

## Fix

MN2 is cascoded by MC2, whose gate is the stacked diode MC1 on top of MN1. MC2 is K times MC1, so its V_GS is smaller by the same n U_T ln K that R_B carries, and MN2 gets the V_DS of MN1. IBUF is no longer copied from the core: a PMOS copy feeds the moderate-inversion diode MN4 (1u/4u), and the IBUF sink is four units of MN4, whose current moves about 2 percent over 0.5 to 0.7 V. Every other output of the bias is a PMOS copy.

## Run

Operating points of the draft cell from -40 to 125 C at tt and 1.2 V, plain ngspice with the startup bench's loads.
