# Held offset of the extracted subTHA

## Observation

subtha_step holds a zero sample right after the high full-scale sample, and prints the output difference before the fine strobe as offset_mv. At ss it rises from 2.02 mV on the schematic to 3.59 mV on the extracted subTHA of the first drawing and 3.54 mV on the present one, over the 3 mV budget. tt and ff stay under 1.5 mV.

## Cause

Most of the held offset is a memory of the previous sample. A copy of the bench with a low sample before the zero (scratch decks, same stimulus otherwise, ss) turns its sign:

| subTHA netlist | After the high sample (mV) | After a low sample (mV) | Memory (mV) | Fixed part (mV) |
|---|---|---|---|---|
| schematic | +2.02 | -1.61 | ±1.81 | +0.20 |
| extracted, first drawing | +3.59 | -3.03 | ±3.31 | +0.28 |
| extracted, present drawing | +3.54 | -2.93 | ±3.24 | +0.31 |

When the subTHA returns to track, the clamps pull the held gate difference to zero, and the charge this moves through the hold capacitors kicks the input pins through the input switches. The kick decays with a time constant of about 0.47 ns at the pins. At the hold edge, 2.4 to 2.6 ns later, 0.4% of the previous held difference is left on the schematic and 0.7% on the extracted netlist (ss). The gate difference at the end of the clamp phase (0.2 ns before the hold edge) shows the same residue, +0.82 mV on the schematic against +1.50 mV on the extracted first drawing.

The extracted netlist tracks for a shorter time and settles a little slower. The wiring on the logic nets delays the rising clamp by 0.21 ns, through the seven-stage acquisition delay (ckcd1 to ckclateb, 1.5 to 6 fF of wire each) and the clamp nor. The clamp still opens at the hold edge within 0.05 ns, so the clamp phase is 0.17 ns shorter, which leaves 1.4 times as much of the kick (exp(0.17 / 0.47)). The kick also decays 4% slower at the pins (0.48 against 0.46 ns), which is worth another factor of 1.25 over the clamp phase. Together they give the 1.8 times larger memory. Runs of the first drawing's extracted netlist at ss with the wiring capacitance of some nets deleted bear this out:

| Wiring deleted | offset_mv |
|---|---|
| none | 3.59 |
| clamp (14.2 fF) | 3.14 |
| ckcd1 to ckclateb (15.8 fF) | 2.77 |
| every coupling that touches a logic net (142 fF) | 2.43 |
| schematic | 2.02 |

The remaining 0.4 mV comes from the analog wiring (bottom plates, gates and outputs) and the extracted device geometry, not split further. Couplings of the gates to switching nets differ between the sides by at most 0.18 fF (equalb), which can move the held difference by about 0.1 mV.

## Fix and status

The present drawing keeps the clamp net within x = ±4.2 um, which cuts its wiring from 14.2 to 11.0 fF. With the other changes of the drawing, the offset at ss fell by only 0.04 mV. The offset stays at 3.54 mV at ss, over its budget. Closing it needs about 0.2 ns more of clamp phase at ss, for example a faster acquisition delay in cells/subtha.sp (one stage fewer, or drive sized for the extracted wire load) or a logic row with much shorter joints. Neither was tried here, because the schematic is fixed for this round.

Runs: subtha_step and the two offset decks at ss, one ngspice thread each, 63 to 93 s of wall time per run.
