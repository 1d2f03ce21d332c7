# subTHA gain g below 0.985

## Observation

Run S1 gave g of 0.977, 0.971 and 0.976 at tt, ss and ff with the real load. The cell with the later acquisition start and the 20-finger follower now gives, in subtha_step with the refladder of 608b989:

| | tt | ss | ff |
|---|---|---|---|
| g | 0.9820 | 0.9803 | 0.9801 |
| g, subtha_step_ideal | 0.9831 | 0.9813 | 0.9815 |
| share of the gate side, C_H/(C_H + C_gate) | 0.985 | 0.987 | 0.983 |
| C_H charged at the sampling instant (high after low) | 0.997 | 0.992 | 0.998 |

The last two rows come from the gate and plate voltages in subtha_step_ideal at the clamp's opening and 6 ns later.

## Cause

The gate side holds about 45 fF at ff. The largest part is (1 - A_v) Cgg of the follower, 21 to 24 fF, because A_v is 0.969 to 0.972 with the follower's own output conductance at L = 0.7. The device, its current density and its finger count are fixed by the ladder and the settling row, so this part cannot shrink. The clamp junctions add 12 fF, the follower's overlap to its drain 4.5 fF and the wire 5 fF.

The mim capacitance is 12% low at ff and 12% high at ss, and the two corners pull C_H in opposite directions. At ff the share is the limit. At ss the acquisition is, because 100 ohm of source, the input switch and half of the clamp charge a larger C_H in a window shortened by the slower gates. Since the reset no longer has a phase of its own, a sample that follows one of the other sign has twice the step to acquire.

## What was tried

C_H of 2.4, 2.6, 2.8 and 3.2 pF were run at every corner in subtha_step_ideal. The smallest g over the corners was 0.979, 0.980, 0.981 and 0.975, so 2.8 pF is kept. A clamp between the gates (14 um) with 2 um clamps to VCM replaced one 14 um clamp a side and raised g at ss from 0.974 to 0.982 at 2.4 pF. A 20 um clamp between the gates and a 160 um input switch were run too. The wider clamp lost more on the share than it gained on acquisition, and the wider input switch is kept.

## Temperature

subtha_step_ideal at tt, with the end-follower stand-in (the same follower, four one-finger sections, DC load only) at the ladder's ends:

| Temperature | subTHA gain (held output over input) | g | End follower gain | Fine path against ladder |
|---|---|---|---|---|
| -40 C | 0.9571 | 0.9846 | 0.9722 | 0.9989 |
| 27 C | 0.9542 | 0.9831 | 0.9709 | 0.9972 |
| 85 C | 0.9514 | 0.9816 | 0.9700 | 0.9953 |

The last column is the subTHA's gain over the end follower's gain times 136/138, the span the ladder's end segments give. The follower's own gain (gain over g) tracks the end follower within 0.1% at every temperature, so the drift comes from g. It falls by 0.3% from -40 C to 85 C because A_v falls and (1 - A_v) Cgg grows.

## Still open

g stays 0.003 to 0.005 short of 0.985 at every corner. Against the ladder's 136/138 the fine path is 0.3% low at 27 C and 0.5% low at 85 C, about 0.2 and 0.3 LSB at full scale. An end segment matched to g of 0.981 would take most of it out, and that choice belongs to the ladder.
