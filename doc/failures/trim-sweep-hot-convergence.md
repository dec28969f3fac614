# Trim sweep at hot_high_shunt

## Cause
The trim sweep steps the shunt resistor in DC sweeps nested with the load current. At hot_high_shunt (ss, 125 C, VDDA 1.32 V, rail 1.08 V) Newton fails at nearly every point of such a sweep, and ngspice falls back to gmin and source stepping each time. One sweep of 108 resistances took 3.4 minutes, and the bench ran past its limit. Swapping the two sweeps and raising itl2 to 200 did not help. A sweep of the load current alone at the same corner converges at most points.

## Fix
None yet. CI runs the sweep at typical, where it converges at every point, and the five-corner record lists hot_high_shunt as not finished.

## Run
`signoff sim signoff/measrail.toml trim_sweep --corner hot_high_shunt --samples 0`, and single sweeps of its deck in ngspice by hand.
