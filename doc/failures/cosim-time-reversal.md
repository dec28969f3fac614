# Icarus refuses a step back in time

## Cause

The first transient trim changed the load current and the K pins exactly at frame starts, which are also rising clock edges. The breakpoints of the two sources made ngspice reject a time step and go back, and the Icarus shim of d_cosim printed "time reversal" at each frame start (trim at typical). The run then stopped as a failed simulation.

## Fix

The trim bench changes its levels 15 ns into tick 0, between clock edges. The chain and step benches move their load steps off the clock edges in the same way.

## Run

trim at typical, before and after the change.

## Second case

With steps 12 and 16 ns before EN_REF falls, the step bench stopped with the same message at hot_high_shunt, on the schematic and on the extracted layout, at the clock edge after each falling step of 16 ns. Moving that step by 0.3 ns, swapping it with the 12 ns step or halving the largest time step did not help. A repeating PWL clock with a breakpoint at half supply on each edge, where the sequencer's input bridge switches, let the step bench run at all five corners, on the schematic and in the CI run of commit 15f86c9 on the extracted layout. The waveform is the same, and the step bench's figures at typical moved by 16 uV. In that CI run the power_down bench then found its PD entry of tick 17 in tick 18, one clock after the wake from the tick 16 case, at all five corners. The fixture therefore keeps the plain pulse unless a deck sets clock_breakpoints to 1, which only the step deck does. Why the breakpoints move the power_down bench's wake by one clock was not analysed.
