# Terminal drops in the hold's switch row

## Cause

The first drawing of the sample-and-hold dropped each source and drain of its single-finger devices to the metal3 tracks below the row on a 0.2 um metal2 strip, and each gate on a metal1 strap from the generator's bottom gate contact. The kit's DRC deck reported 53 errors in four kinds.

- Each drop ended 0.1 um past the centre of its via, which left 0.005 um of metal2 beyond the cut against the 0.05 um endcap (V2.c1, and M2.c1 at the well tie).
- On the devices of 0.3 um width and less, a strip that dropped on metal2 kept only the generator's metal1 contact pad, below the metal1 minimum area (M1.d). A strip that rose to a tap on metal1 kept a lone metal2 pad, below the metal2 minimum area (M2.d).
- Each gate strap ran on by half its width above the centre of the gate contact, 0.165 um from the strips' metal1 (M1.b).

Once these were fixed, the well tie's via pad sat between the two PMOS supply straps, 0.145 um from one of them (M1.b).

## Fix

The drops run on 0.1 um further past their vias. Each dropped strip gets a short metal1 extension upwards, and a strip that rises to a tap is generated without its via. The gate strap starts 0.03 um below the centre of the contact, inside its pad. The well tie's via sits at the left end of the tie. The mux uses the same row procedure and passed DRC at its first drawing.

## Run

DRC of the sample_hold cell with the kit's deck, before and after each change: 53 errors, then 1, then none.
