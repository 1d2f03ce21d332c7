# Coarse follower too slow for the real coarse bank

cfollow was first drawn with 10 fingers at 250 uA and checked against a 1.1 pF
stand-in. With the real coarse bank, whose 15 comparators present about
2.06 pF a side (comp_load, a development deck not kept), the coarse_settle bench gave 6.3 mV at the coarse
strobe at tt against the 1 mV budget.

Cause: after a full-scale step the rising output is slew-limited by its
current source, and the load was nearly twice the estimate.

Fix: 14 fingers at 350 uA, at the channel's current density, so the level
shift is unchanged. The same bench then gave 0.56 mV at tt, 1.65 mV at ss and
1.29 mV at ff with the ideal bias stand-in; ss and ff are still open.

The follower now has 12 fingers at 300 uA in four sections, with part of its source coupled to the opposite input (cfollow-twelve-fingers.md).
