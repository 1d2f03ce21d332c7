# Coarse taps kicked before every coarse strobe

ramp80 gave 1.65 LSB at tt on the landed schematic, with codes 12, 13, 20,
21, 114 and 115 wrong next to coarse thresholds 1, 2 and 15.

## Cause

The subTHA returned to track at q1 + 1 ns. When its clamp closed, the held
outputs swung back to the reset level, the reference devices of the fine
preamplifiers on their shared tails changed state, and their gate charge went
into the fine lines and through the selector into the taps of the selected
window. Those taps include the coarse taps, which are the same ladder nodes,
2.1 ns before the coarse strobe.

The bench coarse_kick holds the sub-range at 1, converts a quiet sample, then
one held sample at -0.45 V, and reads RCP1 - RCN1 and RCP15 - RCN15 at the
coarse strobes that follow. On the landed design (commit 5fb6909, `signoff
sim` at tt, 2026-12-21 05:45 UTC) RCP1 - RCN1 was -417.6 mV at the quiet
strobe and -388.7 mV at the strobe after the large sample, a kick of
28.9 mV, or about 4 LSB of the 4 LSB of redundancy. The coarse_disturb bench
(coarse comparators 1 and 15 at 4.75 mV either side of their thresholds after
a full-scale sample of the other sign) gave two wrong decisions of four at tt,
ss and ff on the same cells.

## Fix

The subTHA now returns to track a local delay after CKC rises, together with
the start of acquisition, so the kick lands after the coarse latches have
decided and has T - d to die away before the next coarse strobe. The rows
coarse_reference_kick (coarse_kick) and coarse_disturb hold it at every
corner.
