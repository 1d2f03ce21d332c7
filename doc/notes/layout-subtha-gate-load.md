# subTHA gain and gate load after extraction

## Observation

The charge-sharing gain g of the subTHA, C_H/(C_H + C_gate), fell from 0.984, 0.981 and 0.982 (schematic, tt, ss and ff) to 0.970, 0.966 and 0.968 on the extracted netlist of the first drawing. Magic put 47.2 fF on each gate net besides its own bottom plate, with 16.4 fF to VSS, 13.9 fF to OUTP, 6.1 fF between gp and gn and 6.0 fF to dp1.

## Cause

The follower's strips run 0.06 um from its gates along 224 um of gate edge in each half. Half of that edge faces the source and half the drain, whatever the order of the strips, because every finger has one edge of each. Magic counts the fringe of the li and m1 on every strip onto the gate poly, about 46 aF per um of edge with li and m1 and 29 aF per um with li alone (test cells extracted by Magic with the kit's setup). The rest came from the fringe of the m4 top plates, the gate bar, 19 um of m1 to the gate clamp, the gate clamp's two 14 um strips and the m5 crossing at the centre of the quad.

## Fix

The gate nets were redrawn as layout-subtha.md describes under "Gate nets". `signoff extract signoff/subtha.toml subtha` after each step gave these capacitances from gp to every net but bp and bn (gn agrees within 0.5 fF):

| Step | gp (fF) | Main change |
|---|---|---|
| first drawing | 47.2 | |
| drain strips on li without m1 | 45.2 | dp1 -1.8, VSS -1.8, OUTP +1.6 |
| follower well under the gate bar | 45.2 | 1.3 fF moved from VSS to OUTP |
| straight join 0.5 um wide, bottom plates 0.8 um past the top plates | 43.2 | gn -1.1, VSS -0.3 |
| IBP track under the quad, 1.4 um of bottom plate on the outer edge | 43.0 | IBP -0.2 |
| drop at the follower's inner end, 9.5 um of track instead of 19 um | 42.3 | |
| VCM clamp beside the gate clamp | 42.2 | VSS -0.2 |
| gate clamp's m1 at ±0.78 um | 41.7 | gn -1.0, VSS +0.3 |
| drain strips contacted over 2.7 um | 37.9 | dp1 -2.5, VSS -2.5, OUTP +1.2 |

| Net coupled to gp | First drawing (fF) | Present drawing (fF) |
|---|---|---|
| OUTP | 13.93 | 17.89 |
| VSS | 16.45 | 9.90 |
| gn | 6.12 | 4.06 |
| dp1 | 6.04 | 1.77 |
| VDDA | 1.81 | 1.56 |
| IBP | 0.95 | 0.60 |
| OUTN | 0.63 | 0.56 |
| VCM | 0.45 | 0.60 |
| equalb, boostb, clamp | 0.77 | 0.94 |
| bn and other nets | 0.10 | 0.18 |
| total | 47.2 | 38.0 |
| bp, in parallel with the kit's model | 125.3 | 131.7 |

Coupling to OUTP costs little gain, because OUTP follows the gate. Without it the wiring on each gate fell from 33.3 to 20.2 fF. The gp-bp capacitance is Magic's between the plates and their fringe, and it raises C_H by about 5%. A single 27 x 26 um capacitor on a test cell keeps 3.8 fF from its top plate to the substrate with 0.14 um of bottom plate beyond the top plate, 3.6 fF with 0.8 um and 1.6 fF with 8 um, so the quad's remaining 5.4 fF per gate to VSS can only shrink with much wider plates.

subtha_step on the extracted subTHA (copy of signoff/fletsub.toml, `signoff sim CONFIG subtha_step --corner tt,ss,ff -j 3`, same fine bank and ladder in both runs):

| Figure | First drawing (tt, ss, ff) | Present drawing (tt, ss, ff) |
|---|---|---|
| g | 0.9698, 0.9663, 0.9675 | 0.9747, 0.9709, 0.9729 |
| settle_error_mv | 1.08, 1.58, 0.96 | 1.11, 1.68, 1.02 |
| offset_mv | 1.39, 3.59, 0.88 | 1.44, 3.54, 0.93 |
| Wall time of the run (s) | 79, 83, 80 | 89, 92, 84 |
| User CPU, three corners (s) | 243 | 258 |

g rose by 0.005 at every corner, about 14 fF of grounded gate load at 0.00035 per fF. The settling error grew by 0.03 to 0.10 mV and stays within its 2 mV row. Its cause was not traced.

## Tried and dropped

- The OUTP well under the whole gp track moved only 0.3 fF from VSS to OUTP and broke nwell.2a at the notch it left against the follower's well.
- Bottom plates reaching to 0.5 um from the axis in the gap between the lower capacitors saved 0.8 fF, added 0.2 fF between gp and bn and broke m3.3cd against the equalb stack.
- The equalb drop moved to x = -1.7 um lowered gp-equalb by only 0.03 fF and broke capm.2b and capm.11.
- Drain strips 0.4 um wider lower their coupling by only 20 to 25% (test cell), and they add p+ junction on OUTP.

## Still open

subtha_gain (at least 0.985 in signoff/fletsub.toml) is missed by 0.010 to 0.014. Of the wiring left on a gate, OUTP (17.9 fF) follows it, and the capacitor quad (5.4 fF to VSS, 2.5 fF between the gates) and the gate clamp (about 1.5 fF between the gates) are near what the rules allow in this floorplan. The remaining gain has to come from the schematic (C_H or the follower's own capacitance).
