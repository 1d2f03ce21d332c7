# cfollow settling misses 1 mV at ff and at reduced bias

## Observation

The coarse_settle bench gives 0.47 mV at tt, 0.12 mV at ss and 1.06 mV at ff. With the IBP stand-in 25% low it gives 2.55 mV at tt, 0.995 mV at ss and 4.43 mV at ff.

## Cause

The follower is continuous, so a full-scale step moves each side by 500 mV. The rising side is current-limited at 250 uA into 1.1 pF, about 0.18 pF of drain junctions and wire, and the 0.37 pF of gate capacitance, which loads the output because the gate is held by the 100 ohm source. The linear time constant is about 0.8 ns at tt and longer at ff, 85 C, where gm/ID is lower.

## Fix

No sizing inside the cell changes this, because the device, its current and the load are fixed. At the same current density, 14 fingers at 350 uA (70 units) give 0.03 mV at tt, 0.004 mV at ss and 0.11 mV at ff, and 0.28, 0.07 and 0.65 mV with 25% less bias. The real coarse bank then proved heavier than the stand-in (see cfollow-coarse-bank-load.md), and the cell now has 14 fingers at 350 uA.
