Benches and their CPU time
==========================

Each run is one ngspice thread, so its wall time in a sign-off run is its CPU
time while no more runs than cores are active. The times below are from run C3
(`.ci/run` on a clean clone of commit 8601664, 2026-12-21, 18:07 to 19:33 UTC,
eight cores, nothing else running), measured from each run's command file to
its last log line. The subTHA and comp_fine are simulated from their extracted
netlists in every bench that holds them. C3 has the design of run C2; only
ladder_inl and the offset benches changed between them, and the offset benches
are back as in C2, so their times are C2's.

| Bench | What it runs | CPU a run |
|---|---|---|
| convert | whole channel, 80 MS/s, 16 held levels, reset on the wrong edge and SYNC | 12.4 min at tt; 11.4 to 17.0 min at the six corner and temperature pairs (slowest ff, -40 C) |
| ramp80 | whole channel, 80 MS/s, 128-sample ramp, with power | 59.5 min at tt, 65.3 at ss, 60.1 at ff |
| ramp20 | whole channel, 20 MS/s low-power mode, the same ramp | 64.1 min at tt, 71.2 at ss, 65.2 at ff |
| sine20 | whole channel, 20 MS/s low-power mode, 16 samples of a held full-scale sine of 29 cycles in 64, with power; tt only | 8.9 min at tt in B24 (2026-12-23, beside six other runs) |
| refsettle, refsettle_lp | channel without the merge, sub-range 0 to 15 and back | 4.7 min each at ss |
| coarse_kick | channel without the merge, sub-range held at 1 | 3.2, 3.9 and 3.1 min at tt, ss, ff |
| coarse_disturb, coarse_disturb_lp | channel without the merge, decisions 4.75 mV from the outermost thresholds | 5.1 to 7.3 min |
| subtha_step, subtha_step_lp | subTHA with phase generator, refladder and fine bank; subtha_step runs four more times, to the settled value of each of four holds | subtha_step 8.1 to 8.3 min in B1 (three runs beside nine others on eight cores, so above its CPU time), 6.1 min at ss, 85 C beside one other run; subtha_step_lp 1.5 to 1.6 min |
| subtha_select | channel without the merge, subtha_step's four holds with the selector driven by the coarse bank, 40 ps step, four more runs to the settled holds; six corner and temperature pairs | 18.5 min at ss, 85 C alone (B47, 2026-12-24); 18 to 23 min at the six points in C15 (2026-12-24, eight runs on eight cores) |
| subtha_step_ideal | subTHA and fine bank, ideal taps, with the same four settled holds | 2.9 min at ss, 85 C beside one other run; 4.2 to 6.6 min in B2 and B3 (nine runs side by side) |
| coarse_settle, coarse_settle_lp | subTHA and cfollow on one 100-ohm input, real coarse bank | 60 to 78 s |
| ladder_inl | ladder and selector at DC, 40 mismatch samples | 15 to 23 s a sample, 12.6 min in all (79 in C2) |
| fine_offset, fine_offset_lp | one comp_fine at tap -3, slow ramp, 40 samples each | 12 to 26 s and 36 to 56 s a sample in C2 (34 min for fine_offset_lp) |
| coarse_offset, coarse_offset_lp | one comp_coarse at its outermost threshold, 40 samples each | 11 to 21 s and 28 to 50 s a sample in C2 (27 min for coarse_offset_lp) |
| follower_offset, follower_offset_lp | the four signal followers at zero input, 40 samples each | 2 to 5 s a sample |
| headroom | operating points at taps -4 and 132, both modes | 65 s at ff, 99 s at ss |
| comp_decide, comp_decide_lp, fine_decide | 1 mV after 250 mV of the other sign | 4 to 7 s; fine_decide (signoff/comp_fine.toml) 3 s |
| startup, ladder_legs, legs_loop | start-up, leg match, leg loops | 2 to 12 s |
| sync_skew, merge_decoder | logic in Icarus | under 1 s |

The whole-channel benches miss their targets: ramp80 and ramp20 take 60 to 71
CPU-minutes at their corners against 45 (30 aimed for), and convert up to 17.0
against 12. The extracted comp_fine costs about 20% of a channel run, nearly
all of it in its split fingers (doc/notes/channel-run-time.md); the rest of the
rise from the 30 to 41 minutes of the ramps before comp_fine was drawn came
with the other changes of that landing. CI took 85.2 minutes of wall time in
C3 (99.5 in C2) against the 75 aimed for, under the hard limit of 120. The six
ramps took 385 CPU-minutes and set the critical path: the slowest, ramp20 at
ss, ends 71 minutes after the channel's sign-off starts. The offset benches ran
with a longer step in C3 and are back at 0.5 ns (doc/notes/channel-run-time.md).
Run C4 (`.ci/run` on a clean clone of commit 2908cb8, with the offset benches
as in C2, 2026-12-21 19:49 to 21:14 UTC) took 84.9 minutes of wall time; its
fine_offset_lp took 25.1 and coarse_offset_lp 28.7 CPU-minutes in all.
Run C5 (`.ci/run` on a clean clone of commit 3cc3772, the same circuits and
benches, 2026-12-22 00:19 to 01:45 UTC) took 85.5 minutes of wall time (.ci/run
prints 5133 s); convert took 11.4 to 16.5 CPU-minutes (12.5 at tt, slowest ff, -40 C), ramp80 56.4, 67.3
and 61.0 at tt, ss and ff, and ramp20 67.8, 70.9 and 68.8.

With comp_fine's preamplifier equalizer (runs B40 and B41, 2026-12-23, eight
runs on eight cores, so wall times a little above CPU time): convert 8.0 to
9.7 min at tt's three temperatures, ramp80 38 min at tt, sine20 9.4 min,
subtha_step 9.2 to 9.3 min and subtha_step_ideal 4.2 to 4.5 min at tt, ss and
ff. Two sign-off runs of channel benches side by side (sixteen ngspice runs of
about 2.2 GB each) exhausted the machine's 23 GB and runs were killed, so such
runs are started one set at a time.
