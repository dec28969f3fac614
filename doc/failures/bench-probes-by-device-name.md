# Probes of the bias's devices by name

## Cause

The bias loop bench read MN5's drain current as `@n.xbias.xmn5.nsg13_lv_nmos[ids]`, to check that its two replicas of MN5 carry MN5's current, and the temperature bench read the string's PTAT current as `@n.xdut.xbias.xmptemp.nsg13_lv_pmos[ids]`. The extracted netlist that signoff simulates for a drawn cell numbers its devices anew (X0, X1 and on), so once the bias had its layout key in `signoff/measrail.toml` neither device would exist in the benches' runs.

## Fix

Both benches reach the bias only through its nets. The bias loop bench reads the started bias from the cancelling replica's current, and checks the break at 1 Hz instead: it compares the transfer to DRIVE from a current probe into CTAT, with the test signal off, against the transfer from the test signal, and stops when the ratio, the replica's error from MN5, exceeds 1e-3. A replica 10 percent wider than MN5 gave 0.18 and stopped the run; the drawn bias gives 0.5e-6 to 5e-6 at the five corners. The temperature bench reads the current of R_A in the temperature string (`@n.xdut.xtemperature.xra.nr1[ibody]`), which carries all of ITEMP at DC: on the schematics at fast_hot it read 4.16837 uA against 4.16832 uA from MP_TEMP at -40 C and 7.0908 against 7.0890 uA at 125 C. The bias loop's nets CTAT and DRIVE are labelled on their trunks in the layout, so that a layout fault keeps their names.

## Run

`signoff sim signoff/measrail.toml bias_loop` on the schematic (91.3 degrees at typical before and after) and at the five corners on the extracted bias, with the replicas widened to 2.2 um once; `signoff sim signoff/measrail.toml temperature --corner fast_hot --schematic --samples 0` with both probes printed.
