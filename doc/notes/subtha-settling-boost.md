# subTHA settling at 5 ns

## Observation

The landed cell missed the 2 mV row in subtha_step at every corner in run S1 (4.50, 2.34 and 5.89 mV at tt, ss and ff). The same cell in subtha_step_ideal, where each fine reference line is held at its tap by an ideal source through 300 ohm and no refladder is present, gave 3.71, 2.44 and 5.35 mV. The subTHA's own settling was therefore the main cause, and the reference kick added up to about 0.8 mV.

## Cause

After the hold switch closes, the output that rises is slow. Its follower is cut off and the output slews on the 500 uA source into about 2.9 pF, which includes the share of Cgs that the floating gate drags along. Near the end both sides settle with (C_L/(1 - k) + Cgs)/gm, about 1 ns at ff, 85 C. The 20 fingers cannot grow, because four equal sections at 25 uA a finger allow 20 or 24 and 24 is over 575 uA. The hold switch closed 0.43 ns after the hold edge, and the input switch's charge was dumped into the floating lower plate before it.

## What was tried

All figures are subtha_step_ideal at ff unless named, in the order tried.

| Change | ff | Kept |
|---|---|---|
| Clamp and hold logic reordered, hold switch 0.43 to 0.27 ns after the edge | 3.40 mV | yes |
| nmos half of the equalizer removed (its turn-off pushed the outputs down) | 3.11 mV | yes |
| Equalizer pmos 150 or 50 um instead of 100 um | 3.08, 3.13 mV | no |
| Dummy switches on the lower plates | 3.38 mV | no, they slowed the hold drive |
| Hold switch closed before the input switch opens, 0.15 ns after the edge | 2.68 mV | yes |
| C_H 2.8 pF instead of 2.4 pF (lower k) | 2.36 mV | yes, for g at ff |
| Source drain junction halved, as a shared-drain layout would give | 2.88 mV (from 3.27) | no, the project keeps 0.29 w |
| 200 uA of IBP units switched onto each output for 1 ns | 1.10 mV | no, IBP rippled 24 mV in the bench |
| 410 fF mim from a logic edge to each output | 1.03 mV | no, its return at the next acquisition left the outputs 12 mV low at q3 |
| pmos w=12 l=0.5 from VDDA to each output, gate pulsed low for about 1 ns | 0.70 mV | yes |

## Fix

The boost pmos in the last row is driven by a NAND of TRK's complement, TRK delayed through 14 um of res_high_po_0p35 and 98 fF, and SPEED. It delivers 0.52 to 0.63 pC a side over the corners, about 50 uA a side on average at 80 MS/s. The surplus on the falling side is removed by its own follower, which sinks fast, so nothing has to be undone during acquisition. It touches neither IBP nor VCM.

| Bench | tt | ss | ff |
|---|---|---|---|
| subtha_step_ideal | 0.61 mV | 0.67 mV | 0.74 mV |
| subtha_step_ideal, unit 3.75 uA | 1.04 mV | 1.07 mV | 1.35 mV |
| subtha_step (refladder as committed in 608b989) | 1.34 mV | 1.95 mV | 1.36 mV |
| subtha_step, unit 3.75 uA | 1.58 mV | 2.10 mV | 1.81 mV |

In low-power mode (subtha_step20, ideal taps, 20 MS/s, unit 1.25 uA) the error 20 ns after the hold edge is 0.97, 0.27 and 2.04 mV at tt, ss and ff. The boost is off there to keep power20 where it is. With it enabled, ff gave 0.53 mV for about 12 uA more a side.

## Still open

With the real ladder, ss has 0.05 mV of margin, and the bias 25% low misses at ss (2.10 mV). The difference to the ideal bench is the fine references still settling during the hold, so the ladder rework decides this row. subtha_step was not run with a ladder newer than 608b989.
