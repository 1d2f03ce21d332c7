# power20 on an input that changes sub-range at every sample

## Observation

power20 is judged on ramp20, where each sample stays in or next to the last
sub-range: 2.47 mW at tt (C9). The same channel converting sine20, a held
full-scale sine of 29 cycles in 64 samples at code centres, draws 2.539 mW
(B12 = `signoff sim signoff/fletsub.toml sine20 --corner tt`, 2026-12-23 03:00
to 03:07 UTC; VDDA 2.478, VDDD 0.059, VCM 0.002 mW), over the 2.5 mW of the
specification. The row power20_sine holds that limit on sine20.

## Cause

P3: two probe copies of the power_split_lp deck at tt (each block on its own
supply, 20 MS/s, mean over the 8 samples from 354 to 754 ns) with the held input
replaced by the same sine and by a ramp over every fourth code (-0.277 to
-0.027 V), 2026-12-23 03:14 to 03:19 UTC, 5.2 and 5.4 CPU-minutes:

| Block (mW) | sine | ramp by four codes | difference |
|---|---|---|---|
| refladder decoder and selector drivers (VDDD) | 0.0441 | 0.0083 | +0.0358 |
| coarse bank | 0.2954 | 0.2829 | +0.0125 |
| cfollow | 0.2729 | 0.2692 | +0.0037 |
| fine bank | 0.4839 | 0.4853 | -0.0014 |
| refladder: ladder, end followers, legs (VDDA) | 0.7788 | 0.7787 | +0.0001 |
| subtha, biasgen, ctrl_phase | 0.5201, 0.1237, 0.0121 | the same | 0 |
| sum | 2.531 | 2.480 | +0.051 |

The selector's switching is the cause. Each change of sub-range toggles the
enable lines of the transmission gates; 0.036 mW at 1.8 V and 20 MHz is about
0.55 pF a sample, and by device sizes the gates' pfets (5 to 12 um at 0.35 um,
270 of them) hold most of it (an estimate; no run split the decoder from the
gates). The ladder's recovery costs nothing in mean current, since the end
followers' sources are constant. The coarse bank adds 0.013 mW; that share was
not split further.

The gates' widths set the references' settling after a jump
(reference_settling_lp, 2.53 mV against 1 mV, a listed miss), so the switched
capacitance cannot shrink without slowing them. The 0.04 to 0.05 mW has to come
from static current in low-power mode.

## Attempt 1: 12 of cfollow's 60 source units a side off in low-power mode (not kept)

cells/cfollow.sp: each side's 42 plain source units split into 30 and 12, the
12 with their sources on VDDA through a pmos (40/0.15) that SPEED's complement
opens in low-power mode; 48 of 60 units conduct there, 30 uA less in all.
B14 = `signoff sim signoff/fletsub.toml sine20 --corner tt` (03:20 to 03:27
UTC), B15 = `signoff sim signoff/fletsub.toml coarse_settle_lp
coarse_disturb_lp headroom` (03:20 to 03:25), B16 = `signoff sim
signoff/fletsub.toml convert --corner tt` (03:20 to 03:28), B17 = `signoff sim
signoff/fletsub.toml headroom --corner ff` on the design as it stands (03:26 to
03:27).

| Row | Attempt 1 | Design as it stands |
|---|---|---|
| power20_sine (B14 against B12) | 2.485 mW: met | 2.539 mW |
| coarse_settling_lp (B15) | 0.38 / 0.02 / 0.66 mV at tt / ss / ff | 0.24 / 0.13 / 0.55 mV |
| coarse_disturb_lp (B15) | 2 / 2 / 0 wrong decisions | 0 / 2 / 0 |
| tail_headroom at ff (B15 against B17) | 97.2 mV: missed | 116.8 mV |
| convert_tt, convert_pvt at tt 85 C (B16) | 1.00007 LSB: missed; 0.917 LSB | 0.0001 LSB; 0.917 LSB |

Not kept. In low-power mode the coarse follower's output sits 26 mV lower at ff
(0.987 V against 1.013 V), and the preamplifier tails behind it lose 20 mV;
coarse_disturb_lp gets worse at tt. In fast mode the only change is the switch
in series with the 12 units (its drop was not measured), and convert at tt,
27 C read one code differently (the level +0.324 V, which the fine bank decides
1.7 mV from a threshold; doc/notes/subtha-hold-settling-hot.md).

## Attempt 2: a quarter-size bias core for low-power mode (kept)

cells/biasgen.sp: the constant-gm core drew 40 uA in both modes. A copy of it
at a quarter of the width, with each resistor four of the fast core's in
series, now runs in low-power mode at 5 uA a branch and feeds one IBN leg and
one IBP leg of its own. In low-power mode the fast core's gates are pulled to
the rails and its start-up is held off; in fast mode the copy is held off the
same way and the fast core is as before. The narrow devices conduct more at
the same gate voltage, so at tt the copy's gm resistors were lengthened from
2.4 to 2.46 um and its IBP leg from 1 to 1.125 um until both lines carried what
they carried before.

P4, an operating-point probe of biasgen with the channel's line loads (360 IBP
and 270 IBN units), before and after, at tt, ss and ff and -40, 27 and 85 C,
2026-12-23 06:43 to 07:20 UTC:

| | Before | After |
|---|---|---|
| biasgen's own VDDA current, low-power mode, tt, 27 C | 68.7 uA | 40.8 uA |
| IBP and IBN unit currents, low-power mode, nine points | | -1.6 to +0.6 % of before (-1.1 and -1.6 % at ff, 85 C) |
| IBP and IBN unit currents, fast mode, nine points | | within 0.08 % of before (ff, 85 C; 0.00 % at tt) |

A first variant had no capacitance on the copy's gates. B18 = `signoff sim
signoff/fletsub.toml sine20 --corner tt` (06:47 to 06:56 UTC, 8.5 CPU-minutes):
2.4886 mW. B19 = `signoff sim signoff/fletsub.toml convert --corner tt` (06:47
to 06:57): convert_tt 0.0001 LSB, 1.0001 at -40 C (1.77 before) and 0.917 at
85 C. B20 = `signoff sim signoff/fletsub.toml coarse_disturb_lp refsettle_lp
headroom` (06:58 to 07:03): coarse_disturb_lp 1 / 2 / 0 wrong decisions at
tt / ss / ff, against 0 at tt in B21 (the same bench at tt on the design as it
stood, 07:03 to 07:06). P5, probe copies of both tt decks with comp_coarse 1
saved (07:07 to 07:10): at the strobe of the wrong decision the input is 6 mV
below the threshold, and the preamplifier's outputs are still 0.93 mV (before)
and 1.25 mV (first variant) on the other side, falling about 4 mV/ns after a
full-scale sample of the other sign. In both designs the latch decides on the
outputs' slope, in the preamplifier recovery that coarse_disturb misses on
(doc/notes/cfollow-coarse-disturb.md). This variant's ramp20 was started
beside B20 rather than after it, and was stopped after 19 minutes without a
figure once B20 had shown the lost decision.

The copy's gates are four times softer than the fast core's, so 0.72 pF of MIM
capacitance went on vpl (to VDDA) and on vnl (to VSS), about the gate
capacitance that vp and vn carry. Runs of the design with them, which is the
one kept (B22 to B25, B27, B28, B30 and B31 in a second worktree with the same
cells):

| Row | Run (2026-12-23 UTC) | After | Before (C11; B12 for sine20) |
|---|---|---|---|
| power20_sine | B24 sine20 at tt (07:17 to 07:26) | 2.489 mW: met (VDDA 2.427, VDDD 0.059) | 2.539 mW |
| power20 | B23 ramp20 (07:17 to 07:54) | 2.418 mW | 2.469 mW |
| ramp20_code_error | B23 | 1.0002 / 1.38 / 1.00001 LSB | 1.31 / 1.40 / 1.00002 |
| convert_tt, convert_pvt at tt | B25 convert at tt (07:17 to 07:27) | 0.0001 LSB; 1.77 at -40 C, 0.917 at 85 C | the same |
| coarse_disturb_lp | B22 at tt (07:12 to 07:16), B27 (07:28 to 07:32) | 0 / 2 / 0 | 0 / 2 / 0 |
| reference_settling_lp | B27 at ss | 2.45 mV | 2.53 mV |
| tail_headroom, source_headroom | B27 at ff, ss | 116.4 mV, 336.5 mV | 116.8, 336.5 mV |
| follower_mismatch_lp | B28 follower_offset_lp (07:34) | 7.87 mV | 7.75 mV |
| bias_startup | B26 startup (07:19) | 423 ns at ss, -40 C | 466 ns |
| power_split_lp sum | B29 `make power-split` (07:39 to 07:44) | 2.490 mW (biasgen 0.073) | 2.54 mW (0.124) |
| convert_pvt at ss and ff | B31 convert at ss, ff (07:59 to 08:08) | 1.77 / 1.83 LSB at ss, 1.08 / 1.31 at ff (-40 / 85 C) | the same |
| ramp80_code_error, power80 | B30 ramp80 (07:58 to 08:31) | 0.906 / 1.238 / 1.071 LSB, 8.618 mW | 0.906 / 1.252 / 1.07, 8.619 mW |

In fast mode only ramp80 at ss moved (1.238 LSB against 1.252), with bias
currents equal to 0.00 % at ss in P4; the channel decks hold only to about a
code (xtrtol, README). follower_mismatch_lp moves by 1.6 %, likely because the
added devices take mismatch draws of their own and so shift the draws of the
devices after them (not checked). The benches that feed the comparators from ideal bias sources
(coarse_settle_lp, subtha_step_lp, comp_decide_lp, fine_offset_lp,
coarse_offset_lp) were not run again, since the lines they stand for moved by
under 2 %.

## Status

power20_sine is met at 2.489 mW (B24) with attempt 2, and power20 on the ramp
reads 2.418 mW (B23). The margin on the sine is 0.011 mW. The selector's
switching is unchanged, so an input that changes sub-range at every sample
still costs about 0.05 mW more than the ramp.
