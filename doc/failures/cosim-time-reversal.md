# Icarus refuses a step back in time

## Cause

The first transient trim changed the load current and the K pins exactly at frame starts, which are also rising clock edges. The breakpoints of the two sources made ngspice reject a time step and go back, and the Icarus shim of d_cosim printed "time reversal" at each frame start (trim at typical). The run then stopped as a failed simulation.

## Fix

The trim bench changes its levels 15 ns into tick 0, between clock edges. The chain and step benches move their load steps off the clock edges in the same way.

## Run

trim at typical, before and after the change.

## Second case

With steps 12 and 16 ns before EN_REF falls, the step bench stopped with the same message at hot_high_shunt, on the schematic and on the extracted layout, at the clock edge after each falling step of 16 ns. Moving that step by 0.3 ns, swapping it with the 12 ns step or halving the largest time step did not help. A repeating PWL clock with a breakpoint at half supply on each edge, where the sequencer's input bridge switches, let the step bench run at all five corners, on the schematic and in the CI run of commit 15f86c9 on the extracted layout. The waveform is the same, and the step bench's figures at typical moved by 16 uV. In that CI run the power_down bench then found its PD entry of tick 17 in tick 18, one clock after the wake from the tick 16 case, at all five corners. The fixture therefore keeps the plain pulse unless a deck sets clock_breakpoints to 1, which only the step deck does. Why the breakpoints move the power_down bench's wake by one clock was not analysed.

## Third case

The breakpoint clock of the second case did not cure the fault. It only hid it. The step deck was run again at typical on the extracted netlists of the CI run of commit 18b2045, with the falling edge of EN_REF measured in every frame. With the breakpoint clock, EN_REF of frames 14 and 15 fell 62.5 ns early, so the sequencer had gained a tick after the falling step of frame 13. The 16 ns steps then landed about 47 ns after EN_REF fell, and the CI runs of commits 15f86c9 and 18b2045 did not test them. With the plain pulse at typical, every EN_REF fell on its edge. The power_down bench's entry in tick 18 was the same gained tick.

The cause is that d_cosim cannot take back an input. An analog clock reaches Icarus through an adc_bridge, whose edge moves when ngspice rejects a time step and tries a shorter one. Icarus has then already taken the edge at the first time.

## Fix

The fixture now makes CLK a digital node, a NAND gate that inverts its own output every 31.25 ns, so no rejected step can move an edge. The clock_breakpoints switch is gone. With the digital clock alone, the step deck still printed "time reversal" at the clock edge after each step of frames 12 to 15, because ngspice rejected a long step across the edge after d_cosim had run Icarus to its end. The edges stayed in place, but signoff refuses a run that prints an error. A flat PWL source now puts a breakpoint on each clock edge, so ngspice takes a short step across it, and the message is gone. The step deck measures where EN_REF falls after each late step and prints its figures only if every step lands within 1 ns of its stated lead.

Runs of the step deck on the extracted netlists of the CI run of commit 18b2045:

| Clock | Corner | EN_REF of frames 14 and 15 | Time reversal | Held V_REF move (mV) |
|---|---|---|---|---|
| Breakpoint PWL, analog | typical | 62.5 ns early | no | 0.5267 |
| Plain pulse, analog | typical | on its edge | no | 0.5436 |
| Digital | typical | on its edge | yes | 0.5432 |
| Digital | hot_high_shunt | on its edge | yes | 1.079 |
| Digital with edge breakpoints | hot_high_shunt | on its edge | no | 1.0788 |

The last row is `signoff sim signoff/measrail.toml step --corner hot_high_shunt`, which printed a worst lead miss of 0.3 ns. At hot_high_shunt the 16 ns steps moved V_REF by 1.01 and 0.82 mV.
