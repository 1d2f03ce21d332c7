# Pulse resistor's top contact outside the npc margin

## Failure

The subTHA's pulse resistor (res_high_po_0p35, layout/draw.py `resistor`)
broke licon.15, the npc enclosure of a poly contact (0.1 um), at its top head
(-29.0, -21.29 um). The top head's 0.19 x 2 um slot contact ended at the
poly's end, so the npc, drawn 0.095 um past the poly, enclosed it by 0.095 um.
The poly's own enclosure there was 0, which breaks licon.8 as well.

signoff's DRC did not show it: it runs the kit's sky130A_mr.drc, which does
not code licon.15, and Magic's rules, which did not report it. The kit's
sky130A.lydrc codes both rules and found one item of each (B54, run by hand
with FEOL set to true, 2026-12-25).

## Cause

Both heads' contacts were placed at the same offset from the head's lower
edge (0.08 to 2.08 um). For the bottom head that puts the contact 0.08 um
inside the poly's end; for the top head it puts it at the end.

## Fix

The top head mirrors the bottom one: each contact runs from the body's edge
to 0.08 um short of its poly end, which leaves 0.175 um of npc around it.
sky130A.lydrc then reports no licon.15 or licon.8 item (B54). The extracted
subTHA has the same devices and capacitances as before, and
`signoff run signoff/subtha.toml` passes with the same subtha_settling
figures (B53, 0.16 to 0.37 mV at the six points).
