# Time step of the whole-macro transients

The transient benches of the whole macro (chain, step, trim and the rail runs) gave ngspice a print step of 0.5 ns and no maximum step. ngspice then takes the print step as its largest internal step, so every microsecond of a frame cost at least 2000 time points, also while every node sits still in a hold. The benches now give a maximum step of 2 ns. ngspice still shortens its step at every clock and control edge, because its truncation error control and the sources' breakpoints set the step there.

## Runs

Every run is at typical. The chain runs simulate the schematics and ran three at a time on the otherwise idle machine, one thread each. The step and trim runs simulate the extracted front end, and ran two at a time. The CI run for comparison is the clean-clone run of commit 6ad75e4, with the 0.5 ns step, where up to ten benches shared the 8 cores, so its times are not comparable with the others.

| Bench | Largest step | Time | Figures |
|---|---|---|---|
| chain | 0.5 ns | 110 s | span 146.54 mV, mid error 1.0315 %, supply 237.48 uA |
| chain | 2 ns | 57 s | span 146.54 mV, mid error 1.0315 %, supply 237.48 uA |
| chain | 5 ns | 49 s | span 146.54 mV, mid error 1.0315 %, supply 237.48 uA |
| step (CI 6ad75e4) | 0.5 ns | 668 s under full load | span 146.263 mV, V_REF shift 0.7973 mV, first sample 0.0034185 % |
| step | 2 ns | 202 s | span 146.265 mV, V_REF shift 0.7961 mV, first sample 0.0034184 % |
| trim (CI 6ad75e4) | 0.5 ns | 1373 s under full load | G 3, K 5, span 147.940 mV, held 0.13112 to 0.27906 V, residual 1.0107 % |
| trim | 2 ns | 706 s | G 3, K 5, span 147.942 mV, held 0.13112 to 0.27906 V, residual 1.0106 % |

In the chain runs the six held readings agree to 0.01 mV between the three steps. The step and trim figures move by at most 2 uV and 1.2 uV of V_REF shift. The benches take 2 ns, which halves their time, and not 5 ns, which saves only another 15 percent.

## Not changed

The hold bench keeps its 0.1 ns print step as its largest step, because its droop row reads changes of well under 1 mV across the hold. The buffer step bench and the model bench's hold and buffer runs already set their own largest step.
