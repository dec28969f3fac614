# Operating points of the whole macro

## Cause

For the whole macro with its bias start-up, ngspice's gmin and source stepping do not converge, and each operating point comes from ngspice's transient fallback. The first trim_dc treated the warnings of the abandoned steps ("gmin stepping failed", and at slow_cold "singular matrix" inside gmin stepping) as failures, so two of eight mismatch samples at slow_cold gave no value.

## Fix

The bench reader accepts exactly those warnings, and still fails on any error, on a failed transient operating point and on a missing reading. The transient fallback ramps the sources from zero, as a power-up does, so the bias leaves its zero state through its start-up branch. All 18 readings of every sample are present.

## Run

trim_dc at typical and slow_cold, with 8 mismatch samples each.
