# Fine comparator layout

The fine comparator is drawn by layout/comp_fine.py, a gdstk script that imports the layer map, cut rules and MOS primitive of layout/draw.py. `python3 layout/comp_fine.py build/layout` writes build/layout/comp_fine.gds and build/layout/fine_pair.gds, the latter two comparators side by side as they sit in the fine bank. signoff/comp_fine.toml checks comp_fine alone, and doc/comp_fine_layout.png and doc/fine_pair_layout.png show both cells (`klayout -zz -r layout/picture.py -rd gds=build/layout/comp_fine.gds -rd png=doc/comp_fine_layout.png`).

## Floorplan

The cell is 24.0 um wide between its abutment edges and 75.4 um tall, 1832 um2 with the implant overhang. The outn side is drawn left of the vertical axis and mirrored for the outp side. The tails, the input rows, the StrongARM tail switch and the cross-coupling of the latch are drawn once, across the axis.

| Region | y (um) | Contents |
|---|---|---|
| VSS rail | 0 to 0.41 | substrate tap, m1 across the cell |
| Tails | 1.07 to 3.6 | twelve 2/1 um fingers, IBN gate bar below, ta and tb tracks over the row |
| Input row a | 4.27 to 15.53 | VRP bar below, VIP bar and track above |
| Input row b | 16.0 to 27.26 | VIN bar and track below, VRN bar above |
| Latch | 27.25 to 39.41 | CKF and SPEED tracks, VDDA rail, p row, channel, n row, VSS rail |
| Cascodes | 40.1 to 43.63 | four 3 um fingers a side, output capacitors beside them |
| Loads | 44.2 to 71.1 | three res_high_po_1p41 and four res_high_po_0p69 segments a side |
| Load switches | 71.4 to 75.4 | SPEED switch pfets in a well under the top VDDA rail |

The latch sits between the input rows and the cascodes, so that outn and outp run about 7.5 um down to the StrongARM inputs and 3 um up to the loads. Substrate ties run up both edges beside the input rows and join the VSS rails on m3 at x = ±10.8 um. cn and cp rise on m3 at the edges, x = ±10.1 um, and stay out of the latch. VDDA reaches the top rail on m3 at x = ±11.6 um.

## Pitch and abutment

The fine bank's pitch is the cell's width, 24.0 um, so fifteen comparators take 360 um. fine_pair places two of them 24 um apart with their edges touching. The rails, wells and shared tracks run to both edges and continue through the neighbour.

| Port | Layer | Place |
|---|---|---|
| VSS | m1 | bottom rail, y = 0.2 um, and the latch's VSS rail |
| VDDA | m1 | latch rail, y = 29.0 um, and the top rail |
| IBN | m2 | track under the tails, y = 1.24 um |
| VIP, VIN | m1 | tracks on the input gate bars, y = 15.37 and 16.17 um |
| SPEED | m2 | track under the latch, y = 28.1 um |
| CKF | m4 | track under the latch, y = 27.4 um |
| VRP, VRN | m3 | own drops to the bottom edge, x = -0.75 and 0 um |
| Q, QB | m1 | own drain columns of the sr latch, x = -6.4 and 6.4 um |

## Matching

Each input row holds ten fingers of 10 um by 0.9 um on one diffusion, with the row's tail on the odd strips and on both end strips. The outer two fingers on each side belong to VIP (row a) or VIN (row b) and the middle four to VRP or VRN, so both devices of a row have their centroid on the axis. One dummy finger at each end has its gate and outer strip tied to the row's tail on li. The twelve tail fingers share one row, with ta on strips 0, 4, 8 and 12 and tb on strips 2, 6 and 10, which gives both tails six fingers and a centroid on the axis.

The loads, the cascodes, the output capacitors and the latch are mirrored about the axis. The StrongARM's cross-coupled gates reach the opposite drain columns on two m2 lines that change places at the axis, one crossing on m3 and the other on m4, so that each line runs half its length beside the p row and half beside the n row. The tail switch's gates cross the channel on poly and join the reset gates' bars, so no CKF metal runs in the channel. At ff the latch's decision on 1 mV turned on differences of 0.05 to 0.1 fF between the couplings of ln and lp to CKF, tail, cn and cp, which the first drawings did not balance (see the results below).

## Changes to the schematic

cells/comp_fine.sp gains the four dummy fingers as xdummya and xdummyb (drain, gate and source on ta or tb, m=2 each), and loses the six estimated wire loads (cw_outn, cw_outp, cw_lp, cw_ln, cw_q, cw_qb). The loads are folded into three 1p41 segments of 22.36 um and four 0p69 segments of 21.505 um. The kit's model adds a fixed end resistance to every segment (255 and 390 ohm), so the folded strips are 2.22 and 2.38 um shorter in all than the single 69.3 and 88.4 um strips, and each load keeps its resistance.

## DRC and LVS

LVS matched from the first drawing. The DRC failures met and their fixes:

| Failure | Cause | Fix |
|---|---|---|
| nsdm.1, psdm.1 | implants of neighbouring latch devices 0.32 um apart | one nsdm and one psdm area over each latch row |
| licon.2 | 0.165 um between two poly contacts on the switch gate bar, from rounding the centred cuts to the grid | bar end moved by 5 nm |
| LU.2 (Magic) | cascodes and row b more than 15 um from a substrate tap | substrate ties up both edges |
| diff/tap.10 (Magic) | n tap reaching the cell edge, where a single cell's well ends | tap kept 0.2 um inside, its m1 and nsdm to the edge |
| psdm.1 | ties' implant 0.34 um from the bottom rail's | ties start on the rail |
| VDDA and VSS shorted | VDDA's m1 riser crossed the latch's VSS rail after the latch moved | riser on m3 |
| licon and mcon rules, diff/tap.11, nwell.2a (Magic) | ties ran into the latch's well and n tap | ties end at y = 27.4 um |
| poly.9 (Magic), npc.2 | resistor heads 0.47 um from the cascode gate bar | loads moved up 0.3 um |
| m3.2 | VRN's drop beside the CKF drop | VRN moved to the axis |
| nsdm.1 in fine_pair | n tap implants 0.15 um apart across the abutment | nsdm of both n taps to the cell edge |

## Results

`signoff run signoff/comp_fine.toml -j 1 --out /tmp/cf/final` on the drawing described here ends in SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | 0 errors in the kit's KLayout deck sky130A_mr.drc and in Magic's full rules |
| lvs | match |
| pex | comp_fine.wiring_fF = 200 fF |
| Area | comp_fine.area_um2 = 1832 um2 |
| fine_decision | met at tt, ss and ff |

The kit's other KLayout deck, sky130A.lydrc, run by hand on build/layout/comp_fine.gds and fine_pair.gds with FEOL set to true (B54, 2026-12-25), reports 40 items under licon.7 and 2 under licon.12 in each and nothing else; these were not examined.

fine_decide holds two comparators at thresholds near both ends of the range, each deciding 1 mV after a 250 mV sample of the other sign. The extracted figures come from the Magic netlist with capacitance only. The schematic figures come from `signoff sim signoff/comp_fine.toml fine_decide --corner tt,ss,ff --schematic --out /tmp/cf/fd_sch`.

| decide_fine_ns | tt | ss | ff |
|---|---|---|---|
| schematic | 0.533 | 0.727 | 0.422 |
| extracted (/tmp/cf/final) | 0.735 | 1.059 | 0.584 |

The extracted comparator is 38 to 46% slower. Its margin is thin at ss. The preamplifier's output 0.1 ns before the strobe, after the 250 mV sample of the other sign, is about 1 mV of the right sign for both comparators (1.07 and 0.64 mV), against 2.8 and 2.7 mV on the schematic. These levels come from copies of the decks in /tmp/cf/scratch with added measures. The residue of the large sample decays through the loads, and the wiring on outn and outp (6.3 fF each, against the 2 fF estimate) slows it.

The drawing went through these steps, each checked with `signoff run signoff/comp_fine.toml -j 1`:

| Run folder | Drawing | Wiring on outn (fF) | ln, lp (fF) | tt | ss | ff |
|---|---|---|---|---|---|---|
| /tmp/cf/full | latch above the loads, 38 um of m3 on outn | 9.4 | 5.06, 5.18 | 0.731 | wrong | 0.657 |
| /tmp/cf/full2 | latch turned over onto the cascodes | 7.8 | 5.06, 5.18 | 0.739 | wrong | wrong |
| /tmp/cf/full3 | cross-coupled lines twisted at the axis | 7.8 | 5.31, 5.55 | wrong | wrong | wrong |
| /tmp/cf/full4 | tail switch gate on poly, no CKF in the channel | 7.8 | 5.26, 5.46 | 0.731 | wrong | 0.584 |
| /tmp/cf/full5 | latch between the input rows and the cascodes | 6.6 | 5.24, 5.42 | 0.742 | 1.084 | wrong |
| /tmp/cf/full6 | cn and cp risers moved to the edges | 6.3 | 5.06, 5.22 | 0.753 | 1.109 | wrong |
| /tmp/cf/final | twist crossing on m3 and m4 | 6.3 | 5.43, 5.34 | 0.735 | 1.059 | 0.584 |

"wrong" means a 1 mV decision of the wrong sign, after which the bench prints no figure. Copies of the extracted decks in /tmp/cf/scratch, with extra measures and with groups of coupling capacitors deleted, located the causes. At ss the failures came from the preamplifier. With the couplings of outn and outp deleted, the first drawing decided correctly, with -3.7 mV at the preamplifier output where the full netlist gave +1.6 mV. At ff the preamplifier output matched the schematic within 0.1 mV, and the failures came from the latch. CKF coupled 0.17 fF to ln and 0.15 fF to lp in /tmp/cf/full2 and 0.20 and 0.15 fF in /tmp/cf/full3, and the couplings of cn and cp gave lp 0.1 fF more than ln in /tmp/cf/full5. Deleting the CKF and tail couplings of ln and lp (/tmp/cf/full2) or those of cn and cp (/tmp/cf/full5) made the ff decisions right. These copies pass or fail depending on the .spiceinit that signoff writes (ngbehavior=hsa among others), so they must run with SPICE_USERINIT_DIR set to the run's spice folder to reproduce signoff. The copy of the first drawing at ss ran without it.

## Schematic check

`signoff sim signoff/fletsub.toml fine_offset comp_decide --corner tt --samples 40 --out /tmp/cf/sch` on the changed schematic:

| Figure | Value | Limit |
|---|---|---|
| fine_offset_sigma, 40 samples | 2.23 mV | 3.0 mV |
| fine_decision, nominal | 0.543 ns | 2.1 ns |
| coarse_decision, nominal | 0.669 ns | 3.125 ns |

In 32 of the 40 mismatch runs of comp_decide a 1 mV decision came out wrong, which is expected with an offset sigma above 1 mV. The decision rows are judged on the nominal run. The new instances reshuffle ngspice's mismatch draws, so the offset sigma is not comparable sample by sample with earlier runs (comparator_offset_draws.md).

## Run time

All runs used one ngspice thread.

| Run | Wall time | CPU |
|---|---|---|
| schematic check, /tmp/cf/sch | 10.8 min | one ngspice at a time |
| fine_decide on the schematic, three corners, /tmp/cf/fd_sch | 83 s | 82 s user |
| signoff run, /tmp/cf/final | 23 s | 21 s user |
| each signoff run of the steps above | 21 to 23 s | about 20 s user |

## Not run and open

fine_pair was checked with the kit's KLayout deck only (`klayout -b -r sky130A_mr.drc` with top_cell=fine_pair, 0 errors). Magic's rules and LVS were not run on it. The low-power rows (fine_decision_lp, fine_offset_lp) were not run on the changed schematic or the extracted cell, and signoff/subtha.toml was not run.

comp_fine.gds can be listed in signoff/subtha.toml, where comp_fine now has `layout = ""`, once the layout target of the Makefile also runs `python3 layout/comp_fine.py build/layout`. The fine bank's clock buffer and its estimated wire loads on ckb, VIP and VIN stay in cells/fine_bank.sp.
