# Short strips in the mirror logic

## Cause

The first drawing of mirror_logic had 49 DRC errors, all of them around the level shifters' PMOS loads (0.3/0.5 um) and their wiring. Each load's source ran to the TAP_HI rail as a metal1 track, and a track runs on by half its width past its end, so it reached 0.02 um below the 0.21 um strip. That brought it within 0.18 um of the gate contact's corner (M1.b). The metal1 landing below each of these gate contacts was only as wide as a 0.13 um gate's contact, 0.26 um, so it left a 0.04 um notch beside the 0.46 um contact (M1.b). The pad under each drain via, 0.32 um high on the short strip, came to less than the metal1 minimum area (M1.d). One gate line, whose track lay 0.17 um from its via, was too short for the metal2 minimum area (M2.d).

## Fix

A supply source now runs to its rail as a rectangle that starts at the strip's centre. Every gate landing is at least as wide as the contact it hangs from. The drain pad on a strip shorter than 0.46 um is 0.4 um high and extends away from the gate. A metal2 line shorter than 0.25 um runs on past its track.

## Run

DRC of mirror_logic alone in an analog configuration, before and after the change. Its match against a schematic of the same 46 devices passed both times.
