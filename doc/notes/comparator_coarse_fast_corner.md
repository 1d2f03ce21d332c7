# Coarse offset at the fast corner

The first coarse comparator with a 0.4 V load drop had an offset sigma of 2.31 mV at tt but 3.08 mV at ff over 40 seeds, with one seed at -9.8 mV.

## Cause

At ff the load resistors sit at their low corner and the input pair's gm/ID is lower, so the preamplifier gain falls to about 3.1, and the charge taken by the latch inputs at the strobe leaves only about 1.7 of it at the decision. The latch's own offset therefore reached the input nearly undivided. Its cross-coupled NMOS pair (W = 3 um, L = 0.15 um, 5 mV of threshold sigma) moved the trip point by 1.6 mV for 10 mV of threshold error.

## Fix

The cross-coupled NMOS pair of comp_coarse is L = 0.3 um, and each preamplifier output carries 5 fF of cap_mim_m3_1. The coarse decision time at ss rose from 0.84 ns to 0.95 ns, well inside T/4. The 40-seed sigma is now 1.86 mV at tt, 1.63 mV at ss and 2.25 mV at ff. comp_fine keeps the shorter pair because its decision at ss must finish well inside the subTHA's 1 ns return to track.
