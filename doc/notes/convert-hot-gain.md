# convert misses 1 LSB when hot

Run S1 gave convert a largest code error of 0.83 LSB at tt, 27 C, but 1.75
LSB at tt, 85 C, 3.37 LSB at ss, 85 C and 1.53 LSB at ff, 85 C, with
fitted gains of 0.975, 0.967 and 0.975 (0.983 at 27 C). At ss, -40 C it
gave 1.83 LSB with a gain of 0.983 (schematic).

Cause, as far as the runs show: the fine path's gain falls below the
ladder's. The subTHA's gain after a full-scale step is 0.945 at tt and 0.939
at ss in subtha_step, and the fine bank compares that held sample with
references taken from the ladder at full scale, so every fine decision away
from mid-range carries the shortfall. The end segments added to the ladder
make up about 1.5% of it at 27 C. subtha_step gives 0.941 at ff, 85 C;
it was not run at tt or ss at 85 C, so the hot shortfall is inferred from
the fitted gains, not measured on the subTHA alone.

Fix: none in this first cut; convert_pvt stays pending. The choices are a
ladder span for the fine references that tracks the subTHA's gain (a
replica follower), or a subTHA with a gain closer to one.
