# Preamplifier tail margin at tap -4 in low-power mode

The written margin of 100 mV across each preamplifier tail, with the pair's gates at tap -4 at ff, 85 C, holds in fast mode and fails in low-power mode. A development deck, comp_levels (not kept in benches/), gave the tail voltage of the pair at tap -4; the headroom bench now measures it.

## Cause

A development deck, follower_shift (not kept), put the follower shift at ff, 85 C at 0.521 V in fast mode and 0.366 V in low-power mode, because the follower's gate-source voltage falls by about 155 mV when its current is quartered. The input pair's gate-source voltage falls by only about 60 mV at a quarter of its current, since the pair already runs near weak inversion. The gates at tap -4 sit at 0.40 V in low-power mode against about 0.35 V of gate-source voltage, which leaves about 55 mV on the tail. The tail then delivers about 15% less current than the other pair's tail.

## Why the comparator cannot fix it

A wider pair lowers its gate-source voltage by only about 40 mV for each factor of e in W/L, and the pair must keep half its transconductance over +-60 mV at ss, -40 C in low-power mode, which it does at W/L = 44 with a ratio of 0.54. The margin has to come from the signal and ladder followers, for example by keeping their current density in low-power mode closer to that of fast mode.

## Effect

With both pairs balanced at a threshold the reduced tail current changes only the gain of the starved pair. A common-mode difference between signal and ladder then turns into offset at the outermost thresholds: comp_levels gave 0.43 mV (comp_fine) and 0.34 mV (comp_coarse) for each millivolt of difference in low-power mode at ff, against 0.24 mV and 0.20 mV in fast mode at ff and 0.11 mV and 0.10 mV at tt. Part of this imbalance is present in every mode, because the two tails sit at different drain voltages and the unit current sources have finite output resistance.

## Status

The followers are being redrawn to keep their current density in low-power mode, with a quarter of their fingers conducting, so the shift no longer depends on the mode. The tap-follower stand-ins of the comparator benches do the same: 12 fingers on 60 source units in fast mode and 3 fingers on the same 60 units in low-power mode, 25 uA a finger in both (the stand-in had 10 fingers before, which cannot be quartered). comp_headroom puts a pair's gates at tap -4 through these stand-ins and reads each tail:

| Corner | comp_fine, fast | comp_coarse, fast | comp_fine, low power | comp_coarse, low power |
|---|---|---|---|---|
| ff, 85 C, 1.89 V | 120.4 mV | 132.6 mV | 172.3 mV | 184.7 mV |
| tt | 196.8 mV | 211.3 mV | 247.4 mV | 261.4 mV |
| ss, -40 C, 1.71 V | 283.6 mV | 299.0 mV | 328.4 mV | 343.5 mV |

With the shift the same in both modes, low-power mode has the larger margin, because the pair's gate-source voltage is lower at a quarter of the current. benches/headroom.sp, which judges the row tail_headroom with the real followers, was not rerun here.
