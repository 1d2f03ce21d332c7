# Reference switching stored on the subTHA's hold capacitors

In the first whole-channel run at tt (convert), the codes showed a gain of
0.959 and a +7 mV offset after a full-scale sample, although the subtha_step
bench with a fixed load gave a gain of 0.955 and no offset. A debug run of the
channel that saved the subTHA's gates and outputs showed the cause.

Cause: the coarse latches decide at q2 and the fine references jump by up to
0.47 V about 0.7 ns later, while C_H acquires. Each fine preamplifier's pair
shares its tail between the subTHA output and a reference line, so the jump
kicks the subTHA outputs by tens of mV. At the hold edge the clamp opens with
the output still kicked, and the follower's Cgs (0.73 pF against 2.4 pF of
C_H) stores about 0.3 of the output's deviation on the floating gate. The
error depends on the size of the sub-range jump, so it is both a gain error
and a memory of the previous code. In low-power mode the kick has died away by
the hold edge, and the same run converted with a gain of 0.983.

Fix: an equalizer (lvt transmission gate, about 30 ohm) shorts OUTP to OUTN
from the start of acquisition until the hold switch closes, after the clamp
has opened, so the differential kick at the sampling instant is absorbed. The
subtha_step bench now loads the subTHA with the real fine bank and refladder
and switches the sub-range as the coarse latches do. At tt it gave an offset
after a full-scale sample of 0.17 mV (3.65 mV without the equalizer) and g of
0.977 (0.973 without it). The settling error 5 ns after the hold edge is
4.6 mV, because the references are still settling during the hold and keep
kicking the outputs; that part is open with the reference settling row.

## Later change

The equalizer is now a 100 um pmos alone and is on only while the clamp is closed. Once the clamp has opened, a kick on the outputs no longer changes the charge on the gates, so it only has to last until the sampling instant. The nmos half pushed the outputs down when it turned off, which slowed the rising output (subtha-settling-boost.md).
