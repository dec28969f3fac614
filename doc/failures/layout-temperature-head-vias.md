# Vias on the temperature path's resistor heads

## Cause

The first drawing of the temperature path joined each rppd head to its metal3 track through a via stack from metal1. The kit's rppd generator already puts a via and a metal2 pad on each head, so the stacked via1 overlapped the generator's own and Magic wrote cuts of the wrong size. The kit's DRC deck reported 4 errors of V1.a, one on each head that the script touched.

## Fix

Each head now rises to its track on metal2 alone, from the generator's own pad. The two IPED heads, which stand one above the other, share one rise.

## Run

DRC and LVS of the temperature cell alone in an analog configuration, before and after the change. Its match passed both times.
