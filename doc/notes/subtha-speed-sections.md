# Follower level shift in low-power mode

## Observation

At a quarter of the current the follower's level shift fell by 155 mV, and the
preamplifier tail margin at tap -4 at ff in low-power mode was 64 mV against
100 mV.

## First fix, and why it was changed

Every signal follower was first drawn as four equal sections with three of
them opened by SPEED, so that a quarter of the fingers carried the quartered
current at the density of fast mode. The shift then held exactly and the tail
margin at ff rose to 194.6 mV in low-power mode (headroom, refladder of
608b989). But only a quarter of each follower then sets its Vsg, so its
threshold mismatch doubles: follower_offset_lp gave a three-sigma coarse-to-fine
disagreement of 12.15 mV over 40 samples at tt, against 7 mV in the redundancy
budget (`signoff sim`, 2026-12-21 07:25 UTC, schematic).

## Fix

Every follower, the ladder's end and replica followers included, is drawn as
two equal halves. One half drains to VSS and the other through an nfet_01v8
(l = 0.15, gate SPEED), 0.064 um wide per uA of its half's fast-mode current.
In low-power mode one half carries the quartered current at half the finger
density of fast mode.

| Follower | Fingers | Half | Switch | Current a side |
|---|---|---|---|---|
| subtha | 20 | 10 fingers, 250 uA | 16 um | 500 uA, 125 uA in low-power mode |
| cfollow | 12 | 6 fingers, 150 uA | 9.6 um | 300 uA, 75 uA in low-power mode |

## Results

Schematic, `signoff sim` on 2026-12-21 between 07:30 and 07:40 UTC, with the
comparators of 6c35a50:

| Row | Result |
|---|---|
| tail_headroom at ff, least of both modes | 117.2 mV (at least 100) |
| source_headroom at ss | 336.2 mV (at least 150) |
| follower_mismatch (fast mode, 40 samples) | 5.48 mV three sigma (at most 7) |
| follower_mismatch_lp (40 samples) | 7.76 mV three sigma (at most 7, missed) |
| subtha_settling_lp at tt, ss, ff | at most 0.69 mV (at most 2) |
| coarse_settling_lp at tt, ss, ff | at most 0.43 mV (at most 1) |

The low-power mismatch row is still 0.76 mV over; see the design review for
how the redundancy budget is split between the modes.
