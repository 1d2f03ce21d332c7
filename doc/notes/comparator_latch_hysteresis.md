# Comparator hysteresis from the SR latch load

The first comp_fine and comp_coarse drove a NAND SR latch straight from the StrongARM outputs. In comp_decide every 1 mV decision that had to reverse the previous one came out one period late at tt, so the comparator held its old state against 1 mV.

## Cause

The gate capacitance that a NAND input presents depends on the state of the latch. With Q low, the input on the side that must fall sees its series NMOS conducting to ground and so carries the full channel capacitance, while the other input sees a floating series node. The falling side of the StrongARM was therefore the more heavily loaded one, which favoured the previous decision by more than 1 mV.

## Fix

Each StrongARM output now drives its own inverter, and the inverters drive a NOR SR latch. Both latch nodes see the same load whatever the stored state. A slow ramp run up and then down gives trip points within 0.04 mV of each other at tt.
