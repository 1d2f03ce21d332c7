# coarse_reference_kick missed after comp_fine was drawn

coarse_kick holds the sub-range at 1, converts a quiet sample and then one
held at -0.45 V, and compares RCP1 - RCN1 and RCP15 - RCN15 at the coarse
strobes that follow with the quiet strobe. The row asks at most 1 mV. It was
met with the schematic comp_fine and end followers of 24 and 16 fingers (0.72,
0.92 and 0.57 mV at tt, ss and ff) and missed in run C2 (1.64, 2.03 and 1.40
mV), after three changes landed together: comp_fine drawn and simulated
extracted, the end followers cut to 20 and 12 fingers, and two end segments
instead of one.

## Split

`signoff sim signoff/fletsub.toml coarse_kick --corner ss` on copies of the
design of C2 with one change each, 2026-12-21 17:12 to 17:45 UTC (extracted
subTHA in all):

| Variant | Kick at ss (mV) |
|---|---|
| design of C2 | 2.03 |
| comp_fine from its schematic | 1.55 |
| end followers of 24 and 16 fingers | 1.33 |
| one end segment instead of two | 2.02 |
| 3.8 pF of MIM on each end follower's output | 2.74 |
| 9.5 pF of MIM on each end follower's output | 3.59 |

A run of the design of C2 with the taps and the end nodes saved shows the
mechanism. At the hold edge (53 to 54 ns) RCP1 and RCN1 move apart, by up to
29 mV; when the coarse follower then returns from -0.44 V (55 ns) both fall
together, RCP1 by 18 mV and RCN1 by 2 to 6 mV, and they recover with a time
constant of about 5 ns through the end followers and the ladder, whose
resistors carry their own capacitance to the substrate; 6.9 ns later, at the
strobe, 2 mV is left. The drawn comparator's wiring adds to the charge that
reaches the taps, and the smaller followers recover more slowly; the end
segments play no part. Capacitance on the end nodes lengthens the recovery
and makes the kick worse.

## State

The stronger end followers alone leave 1.33 mV, and they cost 0.36 mW in fast
mode, which leaves power80 without margin (8.98 mW against 9), and 0.09 mW in
low-power mode, which puts power20 over its limit. The row stays in the
pending list as a regression, with this split; a fix has to lower the charge
that the preamplifiers put on the taps, or the ladder's impedance at the same
current.
