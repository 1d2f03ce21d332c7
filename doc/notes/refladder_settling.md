# Fine reference settling at ss, -40 C

## Result

refsettle leaves 2.23 mV at ss, -40 C against the 1 mV budget (1.55 mV at tt), with end followers of 24 and 16 fingers. It is not met.

## Cause

After a jump between sub-ranges 0 and 15, fifteen lines of about 210 fF each swing 469 mV at each end of the ladder, and the tail of the settling is a single time constant of about 1.4 ns at ss. It is set by the line and tap capacitance (about 4 pF near each end) through two resistances of similar size: the ladder between the end and the fifteen taps (an Elmore resistance of about 160 ohm at ss) and the follower's 1/gm. The ladder part cannot shrink, because the ladder current is already near the top of its range (235 uA at ff against 250 uA). The gate widths only trade line resistance against line capacitance, and a rebalanced set did no better.

## What was run

| Top / bottom fingers | Residual at ss | Fast-mode current | Low-power current |
|---|---|---|---|
| 24 / 16 | 2.23 mV | 1.00 mA | 0.25 mA |
| 30 / 20 | 1.65 mV | 1.25 mA | 0.31 mA |

The 30/20 pair would use 0.38 mW of the 0.4 mW that the plan leaves under the 2.5 mW limit in low-power mode, and still misses, so 24/16 was kept (0.29 mW over the plan in low-power mode, 1.1 mW in fast mode).

## What would meet it

Either more of the channel's power for the end followers (the trend suggests about twice the 30/20 current), or ends with a lower output impedance than a plain follower, such as a local loop around each end follower. The second changes the reference architecture and its legs, so it needs the plan's review first.
