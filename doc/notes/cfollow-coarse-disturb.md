# coarse_disturb fails in the coarse path

## Observation

coarse_disturb (4.75 mV from the outermost coarse thresholds after a full-scale sample of the other sign) gives 2 wrong decisions at tt, 2 at ss and 1 at ff with the new subtha and cfollow. The wrong ones are the decisions that should leave the range (comparator 15 above its threshold, comparator 1 below it).

## Cause

A run at tt that saved comparator 15 showed the differential input at the strobe at 3.9 mV instead of 4.75 mV (the follower's 0.85 mV of settling) and the preamplifier output still at -54 mV, recovering from the sample of the other sign. The latch resolves about 0.6 ns after CKC, with the preamplifier output still below zero.

The subTHA is not the cause. With its acquisition start moved from 0.42 ns to 2.85 ns after CKC the same two decisions failed, and with the landed cfollow (14 fingers) they failed too. With the landed subtha, which resets at q1 + 1 ns, the other two decisions failed, because its kick moved the coarse thresholds inward by more than 4.75 mV.

## Still open

The preamplifier of comp_coarse must recover from a full-scale input of the other sign within the half period, or the coarse follower must settle earlier than the strobe needs for its own row. Neither was changed here.

## Bleeds on the cascode sources (not kept)

Hand runs of coarse_disturb through `signoff sim` on a scratch worktree that
also carried a shorter fast-mode span (attempt 5 on ramp80 in
doc/notes/ramp-and-convert-attempts.md, not kept), with comparator
15's preamplifier output and cascode sources saved, 2026-12-22 05:52 to 06:40
UTC, 6.0 CPU-minutes a run at tt.

The saved run shows where the time goes. After a full-scale sample of the
other sign, the cascode source cn of the side whose pair devices were off
reaches 1.70 V against 1.05 V at balance while the input slews (what lifts
it is in the last paragraph). Its capacitance, about 40 fF from the rate at
which it falls, then has to come down on part of the 7.5 uA of one device,
so the preamplifier output climbs from -840 mV only slowly and is near zero
at the strobe (+23 mV at tt, where +4 mV of input is meant to decide).

| Variant | Wrong decisions (coarse_disturb) | cn at its peak |
|---|---|---|
| no bleed (the worktree's design) | 2 at tt | 1.70 V |
| two pfet_01v8_lvt diodes between cn and cp, well on the source | 2 at tt | 1.55 V |
| a 1 uA bleed from each cascode source, mirrored from IBN (w 1, l 2.4) | 1 at tt | 1.53 V |
| a 2 uA bleed (w 1, l 1.2) | 0 at tt, 1 at ss, 0 at ff | 1.48 V |
| the same, coarse_disturb_lp | 0 at ff; ss not measured (its run was killed when memory ran out) | |

The 2 uA bleed leaves the preamplifier output only +6 mV (comparator 15) and
-1 mV (comparator 1) at the strobe at tt, and misses once at ss. It costs
0.11 mW in fast mode and 0.027 mW in low-power mode, where power20 has
0.031 mW left (2.469 mW in C6), so it was not kept.

The same runs on the design of C6 with the 1 uA bleed alone (07:27 to 07:45
UTC, 32 CPU-minutes for six runs side by side): coarse_disturb and
coarse_disturb_lp both 0 wrong at tt and ff and 2 wrong at ss, so neither row
would change; not kept either (the bleed rows above that name 1 wrong at tt
carried the shorter fast-mode span as well). The saved currents of
comparator 15 at tt show what holds cn up: while the input slews (29 to 33
ns) the tail node of the pair on VIN and VRN falls from 0.585 to 0.25 V,
and the two pairs carry only 7.4 and 4.4 uA of their 15 uA each at 31 ns;
the n-side cascode carries nothing from 29.5 to 33 ns, and cn still rises
from 1.15 to 1.53 V. Charge that the VIP device draws into its channel as it
turns on, taken from its drain while the cascode is off, is the likely lift;
a clamp of cn to about 0.15 V above its working point, or tails that do not
have to slew, are the next things to try.
