# subTHA settling misses 2 mV at 5 ns

## Observation

The subtha_step bench gives a differential error 5 ns after the hold edge of 3.41 mV at tt, 1.79 mV at ss and 5.33 mV at ff. With the IBP stand-in 25% low it gives 8.0 mV at tt, 5.6 mV at ss and 10.6 mV at ff. Only ss at full bias meets 2 mV.

## Cause

Each output settles with a time constant of about 0.9 to 1.0 ns at tt. The output carries the 1.6 pF fine-bank stand-in, about 0.23 pF of drain junctions (the 70-unit source and the follower's drain to its well) and wire, and the follower's own 0.5 pF gate capacitance. Because the gate floats on C_H, it follows part of the output and the whole gate capacitance acts on the output, so the time constant is (C_L/(1 - k) + C_gg)/g_m with k = C_gg/(C_H + C_gg). The rising side also starts current-limited at 350 uA. Every hold starts from the reset level, so each side moves up to 250 mV, and about 0.43 ns of the 5 ns is spent before the hold switch closes. The design review of the fletsub plan (finding 7) estimated 4.0 to 4.5 ns to 2 mV for 200 uA, and the gate and junction terms make the real follower slower than that. At ff, 85 C, gm/ID is lower and the error is largest.

## What was tried

C_H was raised from 2 pF to 2.4 pF, which lowers k. It moved ff from 5.8 mV to 5.3 mV and left tt at 3.4 mV. The hold switch closes 0.36 to 0.55 ns after the hold edge, after the clamp and the input switch have opened in order, which costs about seven gate stages.

## Fix

The follower device and current fix the time constant, so the cell cannot meet the budget alone. At the same current density, the step bench gives:

| Follower a side | tt | ff | tt, -25% | ff, -25% | g at tt |
|---|---|---|---|---|---|
| 14 fingers, 350 uA (drawn) | 3.41 mV | 5.33 mV | 8.0 mV | 10.6 mV | 0.987 |
| 20 fingers, 500 uA, C_H 2.4 pF, 16 um clamp | 0.89 mV | 1.81 mV | 2.5 mV | 4.2 mV | 0.983 |
| 24 fingers, 600 uA, C_H 2.4 pF, 16 um clamp | 0.44 mV | 1.04 mV | 1.40 mV | 2.64 mV | 0.981 |

A larger follower lowers g, because the gate side grows with (1 - A_v) C_gg. Raising C_H to 2.8 pF with 20 fingers still gives only 0.983 at tt and 0.984 at ff, and drops g to 0.979 at ss, where the 100 ohm source cannot charge C_H within the acquisition window. The cell now has 20 fingers at 500 uA and C_H of 2.4 pF. subtha_step then gives 0.92 mV at tt, 0.31 mV at ss and 1.86 mV at ff, and g of 0.984, 0.983 and 0.982, which is 0.001 to 0.003 short of the 0.985 that the redundancy budget assumed (about 1 mV more of the 31 mV). The plan's extra budget at 25% less bias is still missed at tt and ff.
