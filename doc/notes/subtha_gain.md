# subTHA gain g below 0.985

## Observation

The first cell had 2 pF of C_H, a 20 um nfet_01v8 clamp and a 40 um input switch. The step bench gave g = 0.982 at tt, 0.978 at ss and 0.980 at ff.

## Cause

The gate side held about 35 fF. About 13 to 18 fF of it is the follower's gate capacitance times (1 - A_v), because A_v is only 0.97 with the follower's output conductance. The clamp added about 0.7 fF/um of junction and overlap capacitance, and the wire 5 fF. The mim capacitance is 11% low at ff, which makes that corner the worst for this share. At ss the sample delay had grown to 1.05 ns, so the acquisition window shrank to 2.0 ns and left about 0.5% of the step uncharged through the 100 ohm source, the input switch and the clamp.

## Fix

C_H was raised to 2.4 pF, the clamp became a 14 um nfet_01v8_lvt, and the input switch a 100 um nfet_01v8_lvt. The sample delay was cut to 0.40 ns at tt (0.50 ns at ss), and the input switch driver was upsized so that it closes 0.19 ns after the hold switch opens. g is now 0.9868 at tt, 0.9853 at ss and 0.9859 at ff. A larger C_H raises g at ff but lowers it at ss, where the charging loop runs out of time, so 2.4 pF is near the best balance and the margin is small.
