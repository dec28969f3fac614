# Generator gate straps at 0.5 um length

## Cause

The first drawing of the buffer joined the gates of each multi-finger transistor with the kit generator's metal2 gate strap, which it draws when it puts vias on the gate contacts. At 0.5 um gate length that strap lies 0.105 um from the ends of the metal2 drain and source strips, and the kit's DRC deck reported 84 metal2 spacing errors (M2.b) along both gate rows of the NMOS row and of the PMOS row. The single-finger bias diode's gate pads fell below the minimum metal2 area (M2.d), and without vias its spare bottom pad fell below the minimum metal1 area (M1.d).

## Fix

The transistors of 0.5 um length are generated without gate vias, so their gates join on the generator's metal1 strap alone. The layout script takes each strap to metal3 through a via stack beyond the last finger, where no strip is near. The input pair, at 1 um length, keeps the generator's gate pads, which meet both rules. The bias diode's spare gate contact is grown to the metal1 minimum area.

## Run

DRC and LVS of the buffer's analog configuration, before and after the change.
