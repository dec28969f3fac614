# Hold capacitor plates at the middle of the front end

## Cause

The two sample-and-hold cells abut on their right edges, the measurement hold mirrored. Each cell centred its 2 pF capacitor, whose Metal5 bottom plate is 37.7 um square, so each plate stood 0.15 um from the shared edge. The plates were 0.3 um apart over their whole 37.7 um run. The process specification asks 0.6 um beside a metal line wider than 10 um over a run of more than 10 um (M5.f). The kit's KLayout deck, run as the sign-off runs it, reported no error there.

## Fix

The capacitor sits 0.15 um left of the hold cell's centre, so the plates stand 0.6 um apart. The cell's width, its switch row and its ports did not move, so the front end and the macro top keep their size.

## Run

`make layout`, then the Metal5 plates of build/layout/front_end.gds and build/layout/measrail.gds read with KLayout's Python module, before and after the change. `signoff run signoff/front_end.toml` and `signoff run signoff/macro.toml` passed DRC, LVS and extraction afterwards, in the CI run of commit 07440cd.
