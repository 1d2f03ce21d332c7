# ramp80 codes wrong next to three coarse thresholds

Run S1 gave ramp80 a largest code error of 1.65 LSB at tt and the same codes
at ff (schematic). Codes 12 and 13 came out as 11, 20 and 21 as 19, and 114
and 115 as 116; every other code was right within 1 LSB. The same channel
converted codes 13 and 114 right in convert, where each level follows a jump
from the other side of mid-scale.

What the codes say: 11 and 19 are the top of sub-ranges 0 and 1 with the fine
bank at its top, and 116 is the bottom of sub-range 15 with the fine bank at
its bottom. So coarse thresholds 1 and 2 decided about 6 LSB too high and
threshold 15 about 6 LSB too low, beyond the 4 LSB of redundancy, and only
when the previous sample lay next to the threshold.

Cause: not found yet. No run saved the coarse bank's inputs, references and
latch states on the ramp, so this note only records what the codes show. A
threshold that moves with the previous decision points at memory in the
coarse path (preamplifier recovery, or the ladder's coarse taps disturbed by
the selector after a one-step sub-range change); a debug run of a few samples
around code 12 with those nodes saved is the next step.

Fix: none yet; the row ramp80_code_error stays pending with this figure.
