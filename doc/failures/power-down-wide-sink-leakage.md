# Power-down leakage of the wide sinks

## Cause

The first power-down only held the gate lines: every PMOS gate line of the bias at VDDA, every NMOS gate line at VSSA, IMIR at VSSA and IBUF at VDDA. With PD high the whole macro still drew 1.24 uA from VDDA and 0.96 uA from TAP_LO at fast_hot, against 1 uA and 0.5 uA. An LV NMOS with its gate at VSSA leaks about 40 nA/um at 0.5 um length, ff and 125 C, and the kit's long devices leak more, not less. The bias core's MC2 and MN2 (80 and 40 um) passed 0.46 uA from the held PGATE into R_B, the follower MQ passed 0.32 uA from the held CTAT diode into R_2, and the IBUF sink 0.06 uA. In the mirror, MN1's leakage of about 0.29 uA reached the diode MP1, and MP2, MP3 and MPX copied it, so TAP_LO carried about three times that.

## Fix

Each bias branch that still saw the whole supply gets a switch in series, so it leaks through a stack of off devices. R_B and R_2 each end in a 20 um NMOS ground switch of about 40 ohm, under a thousandth of R_B, and the IBUF sink has a 4 um output switch. In the mirror, VCN goes to VSSA and the mirror gate G to TAP_LO through a switch driven by a power-down level shifter on TAP_HI, so MP1, MP2, MP3 and MPX are off and only MN1's own leakage is left. G is held at TAP_LO rather than TAP_HI, because MN1's 0.24 uA then comes from TAP_LO, which feeds less leakage than TAP_HI. With VDDA off the shifter's inputs are both low, so a weak pull-up gated by VDDA sets it to the power-down state. At fast_hot the macro now draws 0.49 uA from VDDA, 0.36 uA from TAP_LO and 0.14 uA from TAP_HI with PD high, and 0.37 uA from TAP_LO with VDDA off.

## Run

Operating points of the whole macro with PD high at typical, fast_hot and hot_high_shunt on the schematics, printing each device's drain current (a scratch deck, not kept), then `signoff sim signoff/measrail.toml power_down` at the five corners on the schematics.
