# pulseslow shorted to VSS in the subTHA layout

## Observation

The first LVS after a clean DRC found one cap_mim_m3_1 too few and the net pulseslow merged into VSS. The pulse capacitor had both plates on VSS, so it was dropped as a shorted dummy.

## Cause

The logic's VSS rail continues on m1 to the VSS line at x = -31 um. On the way it crossed the upper head of the pulse resistor (res_high_po_0p35 at x = -29 um), whose m1 is pulseslow.

## Fix

The rail changes to m2 between x = -31.2 and -28.2 um, over the resistor's head. LVS then matched.
