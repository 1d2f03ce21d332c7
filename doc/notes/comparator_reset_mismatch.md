# Offset from the StrongARM resets at the fast corner

The first fine comparator met its offset target at tt (2.11 mV over 40 seeds) but reached 3.12 mV at ff, with one seed at -10.2 mV.

## Cause

The reset PMOS (W = 1 um) and the output inverters were minimum-length devices (L = 0.15 um, up to 15 mV of threshold sigma). At ff the StrongARM makes most of its decision while the clock edge is still rising, so the resets are not yet off. A threshold step of 10 mV on one reset moved the trip point by 0.5 mV, and the inverters, which switch while both latch outputs are still falling together, did nearly as much. Offset sensitivities were taken by adding a 10 mV source in series with one gate at a time and rerunning fine_offset.

## Fix

The resets are now W = 1 um, L = 0.5 um, weaker and better matched, and the inverters L = 0.3 um. Their sensitivity fell to 0.1 mV or less for 10 mV of threshold error at tt and ff. Together with the changes of the two notes on the strobe charge and on recovery, the 40-seed sigma of comp_fine is now 1.95 mV at tt, 1.78 mV at ss and 2.32 mV at ff.
