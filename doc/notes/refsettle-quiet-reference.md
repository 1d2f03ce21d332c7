# refsettle read its references from an unshorted ladder that was not there

The first refsettle on the real banks gave 120.6 mV at tt and 150.9 mV at ff
against 3.4 mV at ss (2026-12-21, 05:55 UTC, schematic).

## Cause

The bench took each tap's reference value at time zero. At the operating
point the coarse SR latches sit in an undefined state (thc8 at 0.90 V at tt),
the decoder then switches several windows at once, and the fine lines short
taps of different sub-ranges through their gates: tap 117 was 1.056 V against
1.165 V in the unshorted ladder. The first strobes replace the undefined word
and the ladder recovers within about 25 ns. `.nodeset` on the latch outputs
did not hold them.

## Fix

The bench stops CK2X after the last fine strobe and reads every tap 50 ns
later, when no line moves and no latch is undefined. The ladder draws no DC
current from the lines, so those are the taps' quiet values whichever window
is on.
