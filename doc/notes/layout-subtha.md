# subTHA layout

The subTHA is drawn by layout/draw.py, a gdstk script that `make layout` runs to write build/layout/subtha.gds. Every shape comes from the script, with sky130A's layers and rules. The OUTP side, which samples INN, is drawn left of the vertical axis and mirrored for the OUTN side. Only the joins between the hold capacitors, the equaliser, the gate clamp and the logic row are drawn once, on or across the axis. signoff/subtha.toml checks the block, and doc/subtha_layout.png shows it (`klayout -zz -r layout/picture.py -rd gds=build/layout/subtha.gds -rd png=doc/subtha_layout.png`).

## Floorplan

The block is 62.6 um wide and 100.2 um tall. Its width is set by the capacitor quad.

| Region | y (um) | Contents |
|---|---|---|
| Above the quad | 59.2 to 59.7 | IBP track joining the two source spines |
| Capacitor quad | 0 to 58 | four cap_mim_m3_1 of 27 x 26 um, 6 um apart |
| Under the quad | 14.2 to 44.2 | current sources, five rows of 20 fingers a side in one VDDA well with three tap rows |
| Under the quad | -0.1 to 12.6 | followers in wells tied to OUTP and OUTN, equaliser and boost pmos in a VDDA well on the axis |
| Switch band | -17.8 to -2.5 | sampling, hold, VCM clamp and SPEED switches, gate clamp on the axis |
| Distribution | -22.9 to -18.5 | m2 tracks from the logic to m3 drops onto the switch gates |
| Logic | -40.3 to -23.3 | phase logic in one row, pulse resistor and 7 x 7 um capacitor on the left |

Each current-source row holds 20 fingers of the OUTP source left of the axis and 20 of the OUTN source right of it, so the array is mirrored like the rest. The follower half that drains straight to VSS is the outer one, and the SPEED switch sits under the inner half. The top 14 um under the quad is empty.

## Matching

The hold capacitors form a common-centroid quad. gp's capacitors are at lower left and upper right and gn's at upper left and lower right, so the mirror maps each gp capacitor onto a gn capacitor and both centroids lie on the axis. Every capacitor has two outer and two inner edges, and no dummies are drawn. The diagonals cross in the gap at the centre, where bp and gp run straight through on m3 and m4 while bn drops to m2 and gn rises to m5. The bottom plates face the current sources below them, and each top plate is shielded from the sources by its own bottom plate.

The equaliser has 11 fingers of 9.09 um and the gate clamp one finger of 14 um, both centred on the axis, so that the mirror maps every OUTP or gp strip onto an OUTN or gn strip. The schematic keeps 10 and 2 fingers, because LVS merges parallel fingers and the widths agree within 1%. Apart from the crossing of the quad, the equaliser's two m2 tracks (OUTP at y = 6.9 um, OUTN at 2.9 um) are the only wiring that differs between the sides.

## Routing

gp leaves its lower capacitor through an m4 tab at x = -19.2 um and drops to m1 1.7 um below the quad. Magic keeps every other m3 1.34 um from a capacitor (capm.11), so the gate net can only come down outside the quad. From the drop, m1 goes up to the follower's gate bar, down to the VCM clamp and across to the gate clamp. bp leaves the same capacitor on m3 down the left edge to the sampling and hold switches.

OUTP runs on m1 along the follower's well tap, which takes the source strips, and on m2 up the left edge to the current-source rows. IBP leaves the source rows' gate bars on li to an m1 spine at each edge. VDDA reaches the logic on m3 at x = ±8 um and VSS on m2 at x = ±31 um. The logic's outputs rise on m3 to the distribution tracks, which carry sample, hold, clamp and SPEED to both sides, and equalb and boostb to the centre.

The logic row holds 3.2 um of spare width after the delay chain, so that two more inverter stages fit before the nors without moving any m3 onto the VDDA drops. It also has 10 um free at its right end.

## Ports

| Port | Layer | Place |
|---|---|---|
| INN, INP | m2 | sampling switch tracks, y = -7.05 um |
| VCM | m2 | track across the switch band, y = -9.25 um |
| OUTP, OUTN | m1 | follower well taps, y = 12.26 um |
| IBP | m1 | track over the quad, y = 59.45 um |
| VDDA | m1 | spine on the axis under the quad |
| VSS | m1 | VSS rail of the logic |
| TRK, CKC, SPEED | m3 | bottom edge |

## Changes to the schematic

The four estimated wire loads (cw_gp, cw_outp, cw_gn and cw_outn) were removed from cells/subtha.sp. Nothing else changed.

## Results

`signoff run signoff/subtha.toml` of 2026-12-21, 08:24 UTC:

| Check | Result |
|---|---|
| drc | 0 errors in the kit's KLayout deck and in Magic's full rules |
| lvs | match |
| pex | subtha.wiring_fF = 1362 fF |
| Area | subtha.area_um2 = 6270 um2 |
| faults | hold_vcm_via caught by lvs |
| spec | subtha_settling met on the extracted subTHA, but failed (see layout-subtha-spec-verdict.md) |

subtha_settling (mV, at most 2) from subtha_step, with the fine bank, ladder and phase generator as in the bench. Each corner is one ngspice run on one thread, and the times are the wall times of its run folder. In the `signoff sim` runs below, measured with /usr/bin/time, CPU time was 1 to 8 s below wall time.

| Netlist of the subTHA | tt | ss | ff | Run time (tt, ss, ff) |
|---|---|---|---|---|
| extracted | 1.17 | 1.62 | 1.05 | 81, 83, 74 s |
| schematic without wire loads | 1.44 | 2.08 | 1.32 | 75, 73, 72 s |
| schematic as committed in 3a04c26 | 1.45 | 2.05 | 1.34 | 80, 74, 77 s |

The two schematic rows were run as `signoff run --only spec` from scratch configurations that differ from signoff/subtha.toml only in the subTHA's files. In that setting signoff extracts the standard cells of the phase generator from the kit's layouts. `signoff sim`, which simulates their schematics, gave 1.35, 1.97 and 1.32 mV for the schematic without wire loads (67, 69 and 66 s of CPU) and 1.08, 1.58 and 0.96 mV for the extracted subTHA (80, 86 and 71 s). The committed schematic therefore misses the row at ss in a full run.

The same runs give g of 0.969, 0.965 and 0.968 on the extracted netlist against 0.984, 0.981 and 0.982 on the schematic without wire loads. layout-subtha-gate-load.md explains the difference.
