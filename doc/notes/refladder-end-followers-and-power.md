# End followers cannot shrink for the low-power budget

At tt the channel drew 8.98 mW at 80 MS/s and 2.63 mW at 20 MS/s (short
development runs of the whole channel over six samples, schematic, whose decks
were not kept), so the low-power mode was over its 2.5 mW
limit. The ladder's end followers were the largest share that could move, so
they were cut from 24 and 16 fingers to 12 and 12 (still at the channel's
current density).

Result: refsettle at tt went from 1.55 mV to 10.6 mV at the fine strobe.

Cause: after a jump from sub-range 0 to 15 the fifteen RFP lines draw their
charge from the top of the ladder, and the top follower can source only its
current source; halving it more than doubles the slewing time, so the tail of
the settling starts late.

Fix: none within this budget. The followers were put back to 24 and 16
fingers, and the low-power power row stays open. A lower-impedance end driver
is the way out, and it is an architecture change.

## Later cut

With the reference kicks moved off the coarse strobe, refsettle on the real
banks at ss gave 4.56 mV with 24 and 16 fingers and 3.80 mV with 20 and 12
(doc/notes/reference-settling.md), so the end followers are now 20 and 12
fingers. This saves 200 uA in fast mode and 50 uA in low-power mode
(0.36 mW and 0.09 mW at tt).
