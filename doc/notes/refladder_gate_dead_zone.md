# Selector gates near 0.9 V at ss, -40 C

## Symptom

With every transmission gate at 1.5 um (nfet_01v8_lvt) and 3 um (pfet_01v8_lvt), refsettle left 7.9 mV at ss, -40 C. The lines that land on the lowest taps lagged their taps by several millivolts, and the bottom of the ladder stayed high because those lines kept dumping charge into it.

## Cause

At ss, -40 C the follower shift puts tap -4 at 0.88 V. An op sweep of a 1 um device there gave 44 kohm for the lvt NMOS at 0.90 V (it is off above 0.95 V, with its body at VSS) and 28 kohm for the lvt PMOS (its well at VDDD). Even the lvt gates keep a weak zone from 0.88 to about 1.0 V, so a uniform gate was about 7 kohm at the bottom taps.

## Fix

Gate widths now follow the tap they connect (3/12 um below tap 28, 1/8 um up to tap 71, 0.42/5 um above), which holds every gate near 1.3 to 2.1 kohm at ss, -40 C. Only four of the sixteen gates on a line are large, so the line load grew by about 40 fF rather than doubling. The select drivers were rebuilt at the same time (NAND, then a 2/4 um inverter for the NMOS gates and two stages ending in 5/10 um for the PMOS gates), because the first decoder took about 1 ns at ss to drive the larger gate load.
