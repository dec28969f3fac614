# Sequencer left unknown by a reset low from time zero

## Cause

The sequencer's flip-flops reset on the falling edge of rst_n or at a clock edge while rst_n is low. In the first plain ngspice check RSTN was low from time zero and the clock started only after its release. Icarus then saw no falling edge, the counter stayed unknown and no output ever moved.

## Fix

A bench must either let RSTN fall after time zero or run the clock while RSTN is low. The check now pulls RSTN low from 5 ns to 50 ns, and the chain fixture already clocks through reset. sequencer.spice states the rule.
