# subtha_settling cannot pass in signoff/subtha.toml yet

## Observation

With DRC, LVS, pex and the planted fault passing, `signoff run signoff/subtha.toml` still ends in SIGNOFF FAIL. The spec check fails the row subtha_settling with "refladder, comp_fine has no layout yet; met on the schematic", although the row is met at every corner with the extracted subTHA (1.17, 1.62 and 1.05 mV at tt, ss and ff).

## Cause

subtha_step loads the subTHA with the fine bank and the reference ladder. signoff judges a row on extracted netlists only, and a bench that holds a cell whose layout is "" counts as unfinished. Listing those cells with `layout = ""` only moves them out of the DRC and LVS checks.

## Still open

The row can pass only when comp_fine, refladder and refladder_legs are drawn. Until then the row stands in signoff/pending as `subtha:spec:subtha_settling`.
