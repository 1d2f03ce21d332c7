Benches and their CPU time
==========================

Each run is one ngspice thread, so its wall time in a sign-off run is its CPU
time while no more runs than cores are active. The times below are from run C2
(`.ci/run` on a clean clone, 2026-12-21, 12:17 to 13:57 UTC, eight cores),
measured from each run's command file to its last log line. In the first 40
minutes of C2 one or two runs of other work shared the machine at the lowest
priority, so the whole-channel times are upper bounds by a few percent. The
subTHA and comp_fine are simulated from their extracted netlists in every
bench that holds them.

| Bench | What it runs | CPU a run |
|---|---|---|
| convert | whole channel, 80 MS/s, 16 held levels, reset on the wrong edge and SYNC | 12.8 min at tt; 12.3 to 18.5 min at the six corner and temperature pairs (slowest ff, -40 C) |
| ramp80 | whole channel, 80 MS/s, 128-sample ramp, with power | 63.1 min at tt, 70.2 at ss, 64.7 at ff |
| ramp20 | whole channel, 20 MS/s low-power mode, the same ramp | 69.2 min at tt, 77.6 at ss, 69.8 at ff |
| refsettle, refsettle_lp | channel without the merge, sub-range 0 to 15 and back | 5.0 and 4.9 min at ss |
| coarse_kick | channel without the merge, sub-range held at 1 | 3.4, 3.9 and 3.2 min |
| coarse_disturb, coarse_disturb_lp | channel without the merge, decisions 4.75 mV from the outermost thresholds | 6.0 to 8.3 min |
| subtha_step, subtha_step_lp | subTHA with phase generator, refladder and fine bank | 2.6 to 2.8 min; 1.4 to 1.8 min |
| subtha_step_ideal | subTHA and fine bank, ideal taps | 63 to 90 s |
| coarse_settle, coarse_settle_lp | subTHA and cfollow on one 100-ohm input, real coarse bank | 68 to 79 s |
| ladder_inl | ladder and selector at DC, 40 mismatch samples | 45 to 214 s a sample, 79 min in all |
| fine_offset, fine_offset_lp | one comp_fine at tap -3, slow ramp, 40 samples each | 12 to 26 s and 36 to 56 s a sample |
| coarse_offset, coarse_offset_lp | one comp_coarse at its outermost threshold, 40 samples each | 11 to 21 s and 28 to 50 s a sample |
| follower_offset, follower_offset_lp | the four signal followers at zero input, 40 samples each | 2 to 5 s a sample |
| headroom | operating points at taps -4 and 132, both modes | 72 s at ff, 114 s at ss |
| comp_decide, comp_decide_lp, fine_decide | 1 mV after 250 mV of the other sign | 2 to 9 s |
| startup, ladder_legs, legs_loop | start-up, leg match, leg loops | 1 to 11 s |
| sync_skew, merge_decoder | logic in Icarus | under 1 s |

The whole-channel benches miss their targets: ramp80 and ramp20 take 63 to 78
CPU-minutes at their corners against 45 (30 aimed for), and convert up to 18.5
against 12. Before comp_fine was drawn the same decks took about 30 to 41 and
6 to 8 CPU-minutes with the schematic comparator; the fifteen extracted
comparators add 585 devices and about 4,000 wiring capacitors and double the
transient time. CI took 99.5 minutes of wall time in C2 against the 75
aimed for (hard limit 120). The six ramps and seven converts took 515
CPU-minutes, the 280 mismatch samples 161 and the other benches about 60, and
the ramps set the critical path.
