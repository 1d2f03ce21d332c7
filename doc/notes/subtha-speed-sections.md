# Follower level shift in low-power mode

## Observation

At a quarter of the current the follower's level shift fell by 155 mV, and the preamplifier tail margin at tap -4 at ff in low-power mode was 64 mV against 100 mV.

## Fix

Every signal follower is drawn as four equal sections. Section 1 drains to VSS, and sections 2 to 4 drain through one nfet_01v8 each (l = 0.15, gate SPEED). In low-power mode only section 1 conducts, and the current source, which stays whole, carries a quarter of its current into a quarter of the fingers. The finger density, and with it the shift, is that of fast mode.

| Follower | Fingers | Section | Switch | Current a side |
|---|---|---|---|---|
| subtha | 20 | 5 fingers, 125 uA | 8 um | 500 uA, 125 uA in low-power mode |
| cfollow | 12 | 3 fingers, 75 uA | 4.8 um | 300 uA, 75 uA in low-power mode |

The switch is 0.064 um wide per uA of its section's fast-mode current, the rule written in fletsub/sizing/follower.py for the ladder's end followers. The drop at a section's full current is 11 mV at ss, -40 C and 16 mV at ss, 85 C, from a DC sweep of nfet_01v8 at 125 uA.

## Results

headroom (the lead's bench, both modes side by side, with the refladder of 608b989):

| | ff | ss |
|---|---|---|
| Least tail margin, fast mode | 140.7 mV | 271.9 mV |
| Least tail margin, low-power mode | 194.6 mV | 315.1 mV |
| cfollow output at tap 132, fast and low-power | 1.1076, 1.1081 V | 1.3739, 1.3740 V |
| subTHA output at tap 132, fast and low-power | 1.0965, 1.0996 V | 1.3640, 1.3686 V |
| Source margin | 781.6 mV | 336.0 mV |

The end-follower stand-in in subtha_step_ideal and subtha_step20 gives the same gain in both modes within 0.0004 at tt, ss and ff.

In low-power mode the three idle sections keep their channels at the output potential, so their gate capacitance follows the output. subTHA g in subtha_step20 is 0.9852, 0.9877 and 0.9819 at tt, ss and ff, higher than in fast mode because the acquisition has 12.5 ns.
