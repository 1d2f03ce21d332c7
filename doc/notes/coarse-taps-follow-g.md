# Coarse thresholds against the subTHA's charge-sharing gain

The fine bank sees the input through the subTHA, whose charge-sharing gain g
was 0.980 to 0.982 on the schematic and 0.965 to 0.969 on the first drawn
cell (subtha_step, extracted, tt, ss and ff), while the coarse bank sees it
through the coarse follower alone. With both banks on the same ladder, a
sub-range boundary at tap 8j sits at (8j - 64)(1 - g) LSB from where the
fine bank expects it: 1.8 LSB at the outermost boundaries for g = 0.967, out
of the 4 LSB that the redundancy provides, before any offset.

## Fix

Coarse threshold j now sits at tap 64 + (8j - 64)/G with G = 0.970, rounded
away from mid-scale on a tie so that coarse thresholds j and 16 - j stay
mirror taps (6, 15, 23, 31, 39, 48, 56, 64, 72, 80, 89, 97, 105, 113 and
122). The fine windows and the merge are unchanged. What is left of the gain
error at a boundary is the rounding, at most 0.5 LSB, and the spread of g
over corners, about 0.1 LSB.

subtha_gain (g at least 0.985) stays a row of its own and is still missed.
