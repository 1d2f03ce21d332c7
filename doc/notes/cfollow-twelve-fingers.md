# Coarse follower with twelve fingers

## Observation

Four equal sections at 25 uA a finger allow 12 or 16 fingers, and 16 is over the 350 uA budget, so cfollow went from 14 fingers to 12 (300 uA a side). coarse_settle then gave 0.44, 2.01 and 3.09 mV at tt, ss and ff against 1 mV.

The bench itself was changed first. It read the final value 2.5 ns after the subTHA's hold edge, and the subTHA's acquisition and hold edge load INP and INN through the 100 ohm sources, so that value was still up to 1 mV off. Each level is now held for two periods, and the error is the difference between the first strobe after the step and the next one. With the 14-finger cell the new bench gave 0.78, 0.99 and 0.39 mV.

## Cause

A full-scale step moves each input 0.5 V. The rising output's follower is cut off, and 300 uA slews about 2.3 pF at 0.13 V/ns, which takes most of the half period before the linear settling starts.

## Fix

18 of each side's 60 source units take their gate from IBP through 550 ohm and from the opposite input through a 22 um mim (about 1 pF). A falling INN turns the OUTP units on harder while OUTP rises. In steady state these units are ordinary source units, so the density is unchanged. The two gates swing in opposite directions for a differential step, so no net charge reaches IBP, and the gates return to IBP in about 0.8 ns.

| Bench | tt | ss | ff |
|---|---|---|---|
| coarse_settle | 0.86 mV | 0.42 mV | 0.88 mV |
| coarse_settle, unit 3.75 uA | 0.51 mV | not run | 6.20 mV |
| cfollow_settle20 (low-power mode, 20 MS/s, unit 1.25 uA) | 0.25 mV | 0.14 mV | 1.41 mV |

Slew-help sources of 10 to 20 units, 16 to 22 um caps and 0.4 to 1.8 kohm were run. Slow recovery (1.2 ns) left the slew-help current raised at the strobe and overshot at tt, and stronger coupling overshot at every corner. The kept one is within 0.15 mV of the limit at tt and ff.

## Still open

The help is tuned, not robust. With the bias 25% low, ff misses by 6 times. In low-power mode ff misses (1.41 mV, 1.90 mV without the help), because 75 uA slews the same load. The coupling caps also load INP and INN, and in coarse_settle the subTHA's held value at ss fell by 0.17% with them. subtha_step has no coarse follower on its inputs, so its g does not show this. 16 fingers would settle without help but need 400 uA a side.
