# Fine references miss 1 mV at the fine strobe at ss

The row reference_settling asks every fine line within 1 mV of its quiet tap at
the fine strobe after a jump from sub-range 0 to 15 and back, at ss, -40 C.
refsettle now loads the ladder with the real fine and coarse banks, driven by
the real subTHA and coarse follower, and takes each tap's quiet value 50 ns
after the clock stops. The coarse latches start in an undefined state and can
short taps for the first samples, so the taps' values at time zero are no
reference.

## What the runs show

All figures are schematic, refsettle at ss unless named, `signoff sim` or the
same deck run by hand with waveforms saved, 2026-12-21 between 05:48 and 08:30
UTC.

| Variant | Up (mV) | Down (mV) |
|---|---|---|
| rotated selector, end followers of 24 and 16 fingers, subTHA of 6c35a50 | 3.41 | 1.91 |
| the same with end followers of 48 and 32 fingers | 2.78 | |
| subTHA returning to track after the coarse strobe (1ad3b1e) | 3.88 | 2.73 |
| end followers of 16 and 12 fingers | 5.60 | |
| bottom end follower of 24 fingers | 5.04 | 3.54 |
| half the end-source units driven from the end through 3.2 pF and 1.15 kohm | 8.27 | |
| gates of the bottom 28 taps twice as wide | 1.96 | 3.32 |
| 0.5 pF on every coarse tap | 6.25 | 6.42 |
| fine bank on fixed inputs (no hold-edge kick) | 2.78 | 3.48 |
| ideal ends through 10 ohm, real inputs | 2.58 | 1.02 |
| ideal ends through 10 ohm, fixed fine inputs | 3.56 | 0.67 |
| strobe read 0.6 ns later | 3.65 | 2.29 |

Three disturbances add at the strobe. The jump itself moves the window's taps
by about 150 mV, and the region near each end recovers with a time constant
of 1 to 1.8 ns through the end follower and the ladder, with a few mV of
overshoot. The held output's step at the hold edge moves every fine line
through the shared tails of the fine preamplifiers, in opposite directions on
RFP and RFN. And the input step at q0 moves the coarse follower, whose
preamplifiers kick the coarse taps, which are ladder nodes inside the fine
window, about 2 ns before the fine strobe; with ideal ends this alone left
3.4 mV on tap 117. Stronger end followers cost power that the channel does
not have, decoupling on the coarse taps slows the jump, and the
capacitively-helped source leaves a slow tail while its gate recovers.

With comp_fine and the subTHA drawn and simulated extracted, and two end
segments at each end of the ladder (`signoff sim signoff/fletsub.toml
refsettle --corner ss`, 2026-12-21 11:25 UTC, copies of the working tree):

| Variant | Worst (mV) |
|---|---|
| end followers of 24 and 16 fingers | 4.56 |
| end followers of 20 and 12 fingers | 3.80 |
| the same with seven strips a segment instead of six (235 uA) | 4.02 |

The lower ladder impedance did not help, and with it leg_match failed at ss
(29.5 uA against 5 uA), since the legs are sized for the 200 uA ladder. The
smaller end followers settle the window better here, so the followers
went to 20 and 12 fingers, which also saves 200 uA in fast mode. The
extracted comparators' wiring adds load to every fine line, which is part of
the rise from 3.88 mV.

## State

The row stays pending with its figure at ss from the last run. The
fine-threshold error that it causes is what convert and ramp80 see at ss;
those rows judge the channel.
