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

## Status

power20_sine is pending at 2.539 mW (B12) after one recorded attempt. A
change of follower current in low-power mode moves the comparators' input
common mode and the tails' headroom, and a change in any current that fast mode
also uses can move convert's code at tt. The next attempt should leave fast
mode electrically as it is and the followers' levels where they are; the bias
generator's core, which draws 40 uA in both modes (0.072 mW), is the largest
static current left that does neither, though halving it in low-power mode
saves 0.036 mW, short of the 0.04 mW needed on its own.
