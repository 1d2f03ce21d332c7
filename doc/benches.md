Benches and their CPU time
==========================

Each run is one ngspice thread, so its wall time in the sign-off run is its
CPU time. The times below are from run S1 (`signoff run signoff/fletsub.toml`,
2026-12-20 22:24 UTC, eight runs side by side on eight cores), at tt unless
named, measured from each run's command file to its last log line. C1 is
the CI run of 2026-12-21, 00:45 UTC, on a clean clone of the same design. S1 used KLU
and a print step of T/25; see
notes/channel-run-time.md for the settings that were tried after it and not
kept. The committed benches and options are those of S1.

| Bench | What it runs | CPU a run (S1) |
|---|---|---|
| convert | whole channel, 80 MS/s, 16 held levels, reset on the wrong edge and SYNC | 17.6 min at tt (16 to 19 min at the six corner and temperature pairs); 17.5 min at tt in C1 |
| ramp80 | whole channel, 80 MS/s, 128-sample ramp, with power | 85.6 min at tt, 81 min at ff; over 90 min at ss (stopped). In C1: 88.1 min at ff, over 90 min at tt and ss |
| ramp20 | whole channel, 20 MS/s low-power mode, the same ramp | 87.6 min at tt, 82 min at ff; over 90 min at ss (stopped). In C1: over 90 min at every corner |
| subtha_step | subTHA with phase generator, refladder and fine bank, full-scale step | 1.9 min |
| fine_offset | one comp_fine at tap -3, slow differential ramp | 14 s a sample, 40 samples |
| coarse_offset | one comp_coarse at its outermost threshold | 11 s a sample, 40 samples |
| coarse_settle | subTHA and cfollow on one 100-ohm input, real coarse bank | 44 s |
| startup | biasgen from all-off, both speed modes | 2 s |
| headroom | operating points at taps -4 and 132, both modes | 54 s at ff, 89 s at ss |
| refsettle | refladder with the fine bank's reference load, sub-range 0 to 15 and back | 48 s at ss |
| comp_decide | both comparators, 1 mV after 250 mV of the other sign | 3 s |
| ladder_legs | ladder legs and end followers, both modes | 13 s |
| legs_loop | leg amplifiers' loops, AC | 1 s |
| sync_skew | phase generator RTL in Icarus | under 1 s |

In the 80 MS/s channel a simulated nanosecond costs about 3 s: a 60 ns piece of
convert took 1,119 accepted and 333 rejected time points, 5.2 Newton iterations
a point, over 14,132 equations. Most of the time is device evaluation of about
2,800 BSIM4 instances, half of them the selector's transmission gates.
