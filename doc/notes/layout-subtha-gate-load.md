# subTHA gain and offset after extraction

## Observation

On the extracted netlist, subtha_step gives g of 0.969, 0.965 and 0.968 at tt, ss and ff, against 0.984, 0.981 and 0.982 for the schematic in the same run setting. offset_mv rises from 0.94, 2.12 and 0.58 to 1.52, 3.74 and 0.89. The settling row improves at the same time (see layout-subtha.md).

## Cause

Magic puts about 47 fF on each gate net besides the hold capacitors: 16.4 fF to VSS, 6.0 fF to dp1, 13.9 fF to OUTP and 6.1 fF between gp and gn. The follower's drain strips lie 0.06 um from its gates along 112 um of gate edge in each half, and they are the only dp1 wiring near gp, so the dp1 part comes from them and the VSS half of the follower should add about as much to VSS. The rest of the VSS part is the fringe of the m4 plates, the follower's gate bar and the 19 um of m1 to the gate clamp (not split further). The coupling between gp and gn comes from the gate clamp's two 14 um strips and from the crossing at the centre of the quad.

Magic also extracts 125 fF between each side's m4 top plates and m3 bottom plates, in parallel with the kit's cap_mim_m3_1 model. A single 27 x 26 um capacitor on its own gave 60 fF with m4 over all of it and 28 fF with five 0.8 um m4 strips (`signoff extract` on a scratch cell). The extra capacitance raises C_H by about 4%, which lifts g a little, so the plates stay whole as the kit's PCell draws them. Whether this capacitance is physical was not settled, since capm lies between the two metals.

The offset was not traced. The two sides' extracted capacitances agree within 0.8 fF for every pair of nets. The largest difference is gp to bp (125.33 fF) against gn to bn (124.59 fF), from the different areas of the straight and the hopping joins at the centre. On the gates, couplings to switching nets differ by at most 0.1 fF (equalb and boostb).

## Still open

subtha_gain (at least 0.985 in signoff/fletsub.toml) was already short on the schematic and is now 0.015 further off. Wider drain strips with the contacts farther from the gates would lower the gate load but add drain junction on OUTP. That was not tried.
