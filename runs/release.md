# Release runs

`signoff run --release CONFIG` holds every check to the release bars, with nothing allowed to stand open. It was run once on each configuration of the design with a two-bit gain trim, on the commit that added the real-number model, the sequencer's bench and flow and the datasheet, before the circuit fault of the model was moved to a shorter bench. The datasheet of that design took its tables and plots from the run of `signoff/measrail.toml`.

The release bars have not been run on the design with the three-bit gain trim. Its CI run is described in the README.

## signoff/measrail.toml

It ended in `SIGNOFF PASS measrail: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` after 27 min 8 s on 8 cores (148 CPU-minutes).

| Check | Result |
|---|---|
| lock | 2 of 2 items passed |
| spec | 25 of 25 rows passed at every corner they name, in 1117 s |
| faults | 3 of 3 caught, in 511 s |
| liberty, reference, arcs, logic | not applicable, because the rows judge ngspice benches and a real-number model and no Liberty is given |
| rebuilt, goals | not applicable, because no view is rebuilt and no goal has a bound |

Its notes list what was simulated from a schematic: the bias block in every bench, the kit inverters that drive the holds, and the schematic sample_hold, tg_mux and sense_mirror of the hold and offset benches. They also list the supply row as typical only, the logic and flow benches as simulating no corner, and trim, trim_dc, model, logic and flow as the project's own commands, whose figures are taken as printed.

| Fault | Caught by |
|---|---|
| EN_MEAS window one tick too long | logic_failures, 42 (at most 0) |
| Bias loop's compensation capacitor on the wrong node | bias_stability, 44.71 deg (at least 55) at cold_low_shunt, all five corners outside |
| G bits crossed between the top level and the front end | model_span, 31.07 percent (at most 3) at fast_hot, three corners outside |

The crossed G bits took most of the fault time, because they rerun the model bench at every corner. That fault was then replaced in `signoff/measrail.toml` by the buffer's bias drawn as one unit instead of four, which the row settling catches on the short buffer_step bench and which moves the model bench's buffer settling from 37.0 ns to 124 ns at typical (`signoff sim signoff/measrail.toml model --corner typical` on a patched copy). The CI run holds that fault.

## signoff/front_end.toml

It ended in `SIGNOFF PASS front_end: 5 passed; not applicable: lef, rebuilt, goals, faults` after 280 s. DRC and LVS passed, the extraction was simulated, and both rows passed at the five corners. Its notes say that density rules run only on cells marked for them, that antenna rules are not run and that mismatch was not simulated.

## signoff/buffer.toml

It ended in `SIGNOFF PASS buffer: 6 passed; not applicable: lef, rebuilt, goals` after 18 s. DRC and LVS passed, both rows passed at the five corners, and the planted layout fault (VIN and VFB labels swapped) was caught by LVS. Its notes are the same as those of front_end.
