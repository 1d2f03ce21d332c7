# subTHA layout

The subTHA is drawn by layout/draw.py, a gdstk script that `make layout` runs to write build/layout/subtha.gds. Every shape comes from the script, with sky130A's layers and rules. The OUTP side, which samples INN, is drawn left of the vertical axis and mirrored for the OUTN side. Only the joins between the hold capacitors, the equaliser, the gate clamp and the logic row are drawn once, on or across the axis. signoff/subtha.toml checks the block, and doc/subtha_layout.png shows it (`klayout -zz -r layout/picture.py -rd gds=build/layout/subtha.gds -rd png=doc/subtha_layout.png`).

## Floorplan

The block is 62.8 um wide and 99.3 um tall. Its width is set by the bottom plates of the capacitor quad.

| Region | y (um) | Contents |
|---|---|---|
| Capacitor quad | -0.8 to 58.8 | four cap_mim_m3_1 of 27 x 26 um, 6 um apart, bottom plates reaching past the top plates |
| Under the quad | 44.6 to 45.1 | IBP track joining the two source spines |
| Under the quad | 14.2 to 44.2 | current sources, five rows of 20 fingers a side in one VDDA well with three tap rows |
| Under the quad | -0.3 to 12.6 | followers in wells tied to OUTP and OUTN, equaliser and boost pmos in a VDDA well on the axis |
| Gate tracks | -1.8 to -1.6 | gp and gn on m1 from the drops at x = ±10.3 um to the gate clamp |
| Switch band | -17.8 to -2.5 | sampling, hold and SPEED switches, gate clamp on the axis with the VCM clamps beside it |
| Distribution | -22.9 to -18.5 | m2 tracks from the logic to m3 drops onto the switch gates |
| Logic | -40.5 to -23.3 | phase logic in one row, pulse resistor and 7 x 7 um capacitor on the left |

Each current-source row holds 20 fingers of the OUTP source left of the axis and 20 of the OUTN source right of it, so the array is mirrored like the rest. The follower half that drains straight to VSS is the outer one, and the SPEED switch sits under the inner half. The 13 um under the quad above the IBP track are empty.

## Matching

The hold capacitors form a common-centroid quad. gp's capacitors are at lower left and upper right and gn's at upper left and lower right, so the mirror maps each gp capacitor onto a gn capacitor and both centroids lie on the axis. Every capacitor has two outer and two inner edges, and no dummies are drawn. The diagonals cross in the gap at the centre, where bp and gp run straight through on m3 and m4 while bn drops to m2 and gn rises to m5. The straight join is 0.5 um wide and stays 1.2 um from the m5 on either side of the crossing. The bottom plates face the current sources below them, and each top plate is shielded from the sources by its own bottom plate.

The equaliser has 11 fingers of 9.09 um and the gate clamp one finger of 14 um, both centred on the axis, so that the mirror maps every OUTP or gp strip onto an OUTN or gn strip. The schematic keeps 10 and 2 fingers, because LVS merges parallel fingers and the widths agree within 1%. Apart from the crossing of the quad, the equaliser's two m2 tracks (OUTP at y = 6.9 um, OUTN at 2.9 um) and the equalb and boostb drops at x = -1.2 and 1.5 um are the only wiring that differs between the sides.

## Gate nets

gp and gn carry as little wiring as the rules allow, because every fF on a gate lowers the charge-sharing gain by about 0.00035.

- gp leaves its lower capacitor through an m4 tab at x = -10.3 um, over the inner end of the follower, and drops to m1 1.7 um below the quad. Magic keeps every other m3 1.34 um from a capacitor (capm.11), so the gate net can only come down outside the quad.
- From the drop, m1 goes up 2 um into the follower's gate bar near its inner end and 9.5 um along y = -1.7 um to the gate clamp. The VCM clamp sits at x = -3 um beside the gate clamp and joins the track on the way.
- The follower's well covers its gate bar, so the bar couples to OUTP, which follows the gate, rather than to the substrate.
- The follower's drain strips (VSS and dp1) are contacted on li over their middle 2.7 um only, with one via to their m2 track, and carry no m1. With 197 ohm per square of p+, the ends of a strip sit up to 30 mV above its contacts (2.2 uA per um of gate width), and up to 60 mV in low-power mode, where the VSS half carries the whole current. The follower's drain-source voltage is at least 0.88 V in subtha_step at ss. The source strips keep full contacts and m1, because a resistance there adds to the output impedance.
- The gate clamp's strips carry li, which reaches out to an m1 column 0.78 um from the axis, so that the gp and gn m1 do not run side by side along the 14 um finger.
- The bottom plates reach 0.8 um past the top plates, and 1.4 um on the outer edge where they also cover the IBP and VSS spines. They take part of the top plates' fringe off the substrate.

layout-subtha-gate-load.md gives the capacitances that Magic extracts on the gate nets.

## Other routing

bp leaves its lower capacitor on m3 down the left edge to the sampling and hold switches. OUTP runs on m1 along the follower's well tap, which takes the source strips, and on m2 up the left edge to the current-source rows. IBP leaves the source rows' gate bars on li to an m1 spine at each edge, and the spines meet on an m1 track above the top row. VDDA reaches the logic on m3 at x = ±8 um and VSS on m2 at x = ±31 um. The logic's outputs rise on m3 to the distribution tracks, which carry sample, hold and SPEED to both sides, clamp to the gate clamp and the VCM clamps within x = ±4.2 um, and equalb and boostb to the centre.

The pulse resistor, a res_high_po_0p35 with a 14 um body, stands upright at the left end of the logic row. Each head holds one 0.19 x 2 um slot contact, which runs from the body's edge to 0.08 um short of the poly's end. The npc reaches 0.095 um past the poly, so it encloses each contact by 0.175 um, where licon.15 asks 0.1 um.

The logic row holds 3.2 um of spare width after the delay chain, so that two more inverter stages fit before the nors without moving any m3 onto the VDDA drops. It also has 10 um free at its right end.

## Ports

| Port | Layer | Place |
|---|---|---|
| INN, INP | m2 | sampling switch tracks, y = -7.05 um |
| VCM | m2 | track across the switch band, y = -9.25 um |
| OUTP, OUTN | m1 | follower well taps, y = 12.26 um |
| IBP | m1 | track under the quad, y = 44.8 um |
| VDDA | m1 | spine on the axis under the quad |
| VSS | m1 | VSS rail of the logic |
| TRK, CKC, SPEED | m3 | bottom edge |

## Changes to the schematic

The four estimated wire loads (cw_gp, cw_outp, cw_gn and cw_outn) were removed from cells/subtha.sp. Nothing else changed.

## Results

`signoff run signoff/subtha.toml --only drc,lvs,pex,faults` on the drawing described here:

| Check | Result |
|---|---|
| drc | 0 errors in the kit's KLayout deck sky130A_mr.drc and in Magic's full rules |
| lvs | match |
| pex | subtha.wiring_fF = 1331 fF |
| Area | subtha.area_um2 = 6234 um2 |
| faults | hold_vcm_via caught by lvs |

sky130A_mr.drc does not code licon.15 (npc enclosure of a poly contact, 0.1 um), and Magic's rules did not report it on the resistor's heads. The kit's other KLayout deck, sky130A.lydrc, codes it. Run by hand on build/layout/subtha.gds with FEOL set to true (B54, 2026-12-25, 15 s), it reports no licon.15 or licon.8 item. It does report items under capm.10 (2746), m3.3ab (11), m4.5ab (11), licon.12 (5), capm.2b (5), capm.8 (4) and licon.7 (2); these were not examined.

The spec check of that configuration needs the fine bank drawn (see layout-subtha-spec-verdict.md).

subtha_step on the extracted subTHA, from a copy of signoff/fletsub.toml (`signoff sim CONFIG subtha_step --corner tt,ss,ff -j 3`), with the fine bank, ladder and phase generator as in the bench:

| Figure | tt | ss | ff |
|---|---|---|---|
| g | 0.9747 | 0.9709 | 0.9729 |
| settle_error_mv | 1.11 | 1.68 | 1.02 |
| offset_mv | 1.44 | 3.54 | 0.93 |
| Wall time of the run (s) | 89 | 92 | 84 |

The three corners together took 258 s of user CPU. subtha_gain (at least 0.985) is still missed, and the held offset at ss is over its 3 mV budget (layout-subtha-held-offset.md).
