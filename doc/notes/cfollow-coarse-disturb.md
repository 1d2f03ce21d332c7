# coarse_disturb fails in the coarse path

## Observation

coarse_disturb (4.75 mV from the outermost coarse thresholds after a full-scale sample of the other sign) gives 2 wrong decisions at tt, 2 at ss and 1 at ff with the new subtha and cfollow. The wrong ones are the decisions that should leave the range (comparator 15 above its threshold, comparator 1 below it).

## Cause

A run at tt that saved comparator 15 showed the differential input at the strobe at 3.9 mV instead of 4.75 mV (the follower's 0.85 mV of settling) and the preamplifier output still at -54 mV, recovering from the sample of the other sign. The latch resolves about 0.6 ns after CKC, with the preamplifier output still below zero.

The subTHA is not the cause. With its acquisition start moved from 0.42 ns to 2.85 ns after CKC the same two decisions failed, and with the landed cfollow (14 fingers) they failed too. With the landed subtha, which resets at q1 + 1 ns, the other two decisions failed, because its kick moved the coarse thresholds inward by more than 4.75 mV.

## Still open

The preamplifier of comp_coarse must recover from a full-scale input of the other sign within the half period, or the coarse follower must settle earlier than the strobe needs for its own row. Neither was changed here.
