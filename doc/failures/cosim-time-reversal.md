# Icarus refuses a step back in time

## Cause

The first transient trim changed the load current and the K pins exactly at frame starts, which are also rising clock edges. The breakpoints of the two sources made ngspice reject a time step and go back, and the Icarus shim of d_cosim printed "time reversal" at each frame start (trim at typical). The run then stopped as a failed simulation.

## Fix

The trim bench changes its levels 15 ns into tick 0, between clock edges. The chain and step benches move their load steps off the clock edges in the same way.

## Run

trim at typical, before and after the change.
