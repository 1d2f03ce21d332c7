# fletsub

fletsub is a 7-bit two-step sub-ranging ADC channel on sky130 (1.8 V devices).
It converts a differential input that a front-end track-and-hold holds for a
full period, at 80 MS/s, or at 20 MS/s in a low-power mode chosen by the static
pin SPEED. A 4-bit coarse bank picks one of 16 sub-ranges of a resistor ladder,
and a 4-bit fine bank with one bit of redundancy resolves the subTHA's held
sample against that sub-range. The subTHA samples a quarter period after the
coarse bank, so coarse encoding and fine amplification take two adjacent
quarter periods (the time-shifted subTHA of "Compact low-power 7-bit 2.6 GS/s
65 nm CMOS ADC for 60 GHz applications", section "Circuit architecture").

```
 INP,INN ──┬──> subtha ──(held, inverted)──> fine_bank: 15 x comp_fine ──> THF[15:1]
 (100 ohm) │      ^ TRK, CKC                     ^ RFP/RFN[15:1]      ^ CKF
           │                                     │
           └──> cfollow ──> coarse_bank: 15 x comp_coarse ──> THC[15:1] ──> refladder
                               ^ RCP/RCN[15:1], CKC                    (ladder, end followers,
 VREFT, VREFB, VCM                                                      legs, decoder, selector)
 SPEED ──> biasgen ──> IBP, IBN to every block
 CK2X, SYNC, RST_N ──> ctrl_phase (CKC, TRK, CKF) ; ctrl_merge (THC, THF ──> D[6:0])
```

Every analog block is a hand-written SPICE subcircuit in `cells/`, sized from
gm/ID tables (`python3 -m fletsub.devices`, then `python3 -m fletsub.sizing`).
The subTHA and the fine comparator are drawn by short gdstk scripts in
`layout/` and every channel run simulates them from their extracted netlists
(capacitance only). The phase generator is synthesized by Yosys onto
sky130_fd_sc_hd and simulated with the kit's transistor netlists of those
cells; the merge runs from the same RTL in Icarus through ngspice's d_cosim.

| Drawn cell | Area | Checks |
|---|---|---|
| subtha | 6,234 um2 | DRC clean in sky130A_mr.drc and Magic, LVS match, subtha_settling on the extracted cell (`signoff/subtha.toml`) |
| comp_fine | 1,832 um2 (24.25 x 75.5 um, pitch 24 um) | DRC clean in sky130A_mr.drc and Magic, LVS match, fine_decision on the extracted cell (`signoff/comp_fine.toml`) |
| fine_pair | two comp_fine abutted | DRC clean in the kit's KLayout deck sky130A_mr.drc; not run through Magic DRC or LVS |

The kit's older KLayout deck, sky130A.lydrc, with its front-end rules on, reports items on all three cells
that were not examined (B54; doc/notes/layout-subtha.md, doc/notes/layout-comp-fine.md).

![subTHA layout](doc/subtha_layout.png)

![comp_fine layout](doc/comp_fine_layout.png)

## Results

Run C3 is `.ci/run` on a clean clone of commit 8601664, 2026-12-21 from
18:07 to 19:33 UTC on eight cores (85.2 minutes of wall time), and ended in
SIGNOFF OPEN. Its design is that of run C2 (12:17 to 13:57 UTC, 99.5 minutes),
and every figure that both runs made is equal, except for the three benches
changed between them: ladder_inl (operating-point search), and the offset
benches' largest time step, which went back to C2's after C3 because the longer
step was not converged (doc/notes/channel-run-time.md); their figures below are
C2's.
Run C4, `.ci/run` on a clean clone of commit 2908cb8 (these benches), 2026-12-21
from 19:49 to 21:14 UTC (84.9 minutes), ended in SIGNOFF OPEN with every figure
equal to C2's, and ladder_inl_sigma equal to C3's.
Run C5, `.ci/run` on a clean clone of commit 3cc3772 (the same circuits and
benches), 2026-12-22 from 00:19 to 01:45 UTC (85.5 minutes), ended in SIGNOFF
OPEN with every figure equal to C4's.
subtha_step and subtha_step_ideal read each hold against its settled value
since runs B1 to B3 (2026-12-22, the circuits of C5): B1 is
`signoff sim signoff/fletsub.toml subtha_step` (22:00 to 22:09 UTC), B2
`signoff run signoff/subtha.toml` (22:09 to 22:16 UTC), B3
`signoff sim signoff/fletsub.toml subtha_step_ideal` (22:09 to 22:14 UTC); the
rows that those benches judge carry their figures below.
Runs B23 to B30 (2026-12-23) are of the bias generator with its low-power core:
B23 is `signoff sim signoff/fletsub.toml ramp20` (07:17 to 07:54 UTC), B24
sine20 at tt, B26 startup, B27 `signoff sim signoff/fletsub.toml
coarse_disturb_lp refsettle_lp headroom` (07:28 to 07:32 UTC), B28
follower_offset_lp, B29 `make power-split` and B30 ramp80 (07:58 to 08:31
UTC); doc/notes/power20-sine.md lists them with the rest of that work.
Runs B34 to B46 (2026-12-23, 19:12 to 22:31 UTC) are of comp_fine with its
preamplifier equalizer: B38 is `signoff sim flow/crossed.toml comp_decide
comp_decide_lp` at the locked corners and the five crossings, B39 `signoff sim
signoff/fletsub.toml coarse_settle coarse_kick coarse_disturb
coarse_disturb_lp refsettle refsettle_lp`, B40 the same with fine_offset
fine_offset_lp subtha_step_ideal subtha_step, B41 convert ramp80 sine20 at tt,
B42 `signoff run signoff/subtha.toml`, B43 subtha_step_lp ramp20, B44 convert
at ss and ff, B45 ramp80 at ss and ff and B46 `signoff run
signoff/comp_fine.toml`; doc/notes/comparator-equalizer.md lists them with the
rest of that work.
Runs B47 to B51 and the probes P7 (2026-12-24, 04:13 to 06:40 UTC) are of the
fine references' timing at ss, 1.71 V, 85 C: B47 is `signoff sim
signoff/fletsub.toml subtha_select --corner ss --at temp=85` on the design as
it stands, B48 to B51 ran the attempt with the coarse bank strobed from CK2X
that was not kept; doc/notes/fine-references-switched-late.md lists them.
Run C15, `.ci/run` on a clean clone of commit 3f37a67 (the design as it
stands with subtha_select and its row), 2026-12-24 06:41 to 07:57 UTC, ended
in SIGNOFF OPEN with every failure on the pending list; CI wall time 4500 s
(75 minutes). Its figures equal the earlier runs' where the benches are
unchanged. Run C16, `.ci/run` on a clean clone of cc08629 (2026-12-25, 09:14
to 11:25 UTC), gave the same figures in 7813 s, past CI's 120-minute limit,
on a machine whose runs each took 1.6 to 2 times their C15 time
(doc/notes/channel-run-time.md).
Runs B53 and B54 (2026-12-25) are of the drawn cells: B53 is `signoff run
signoff/subtha.toml` (09:00 to 09:11 UTC, SIGNOFF PASS, spec check 659 s wall
for its six points), B54 the kit's sky130A.lydrc run by hand on the three GDS
files with its front-end rules on (15 to 22 s each).
The subTHA and comp_fine are simulated from their extracted netlists
(capacitance only) wherever a bench holds them; every other block is the
schematic, with junction areas and estimated wire loads. After `make signoff`
the figures of a run are in `build/signoff/fletsub/report.json`. Pending rows
are listed with their reasons in `signoff/pending`, those marked unmet after
three attempts with the figures of the design as it stands.

The whole-channel decks run with ngspice's `xtrtol=7`, which keeps the merge's
XSPICE bridges from cutting the truncation tolerance to 1. The same convert
decks without it gave codes that differ by one at up to 6 of 16 levels, at
six of seven corner and temperature points (doc/notes/channel-run-time.md).
The channel figures below therefore hold only to about a code; without the
setting the ramps would not finish within CI's time.

| Row | Limit | tt | ss (1.71 V, -40 C) | ff (1.89 V, 85 C) | Netlists | State |
|---|---|---|---|---|---|---|
| convert_tt | at most 1 LSB | 0.917 (B41) | | | channel, drawn cells extracted | met |
| convert_pvt | at most 1 LSB | 0.0001 at -40 C, 0.92 at 85 C | 1.77 at -40 C, 1.69 at 85 C | 1.62 at -40 C, 0.84 at 85 C | channel, drawn cells extracted (B41, B44) | pending |
| ramp80_code_error | at most 1 LSB | 0.64 (B41) | 0.91 (B45) | 0.65 (B45) | channel, drawn cells extracted | met |
| ramp20_code_error | at most 1 LSB | 1.0002 | 0.80 | 0.98 | channel, drawn cells extracted (B43) | pending |
| power80 | at most 9.0 mW | 8.63 on the ramp (B41) | | | channel, drawn cells extracted | met |
| power20 | at most 2.5 mW | 2.42 on the ramp (B43) | | | channel, drawn cells extracted | met |
| power20_sine (project) | at most 2.5 mW | 2.492 on a held near-Nyquist sine (B41) | | | channel, drawn cells extracted | met |
| subtha_settling | at most 2 mV | 1.58 | 1.72 | 1.55 | subTHA and fine bank extracted, schematic ladder (B40) | met |
| subtha_settling_select (project) | at most 2 mV | 0.76 at -40 C, 1.00 at 85 C | 1.30 at -40 C, 2.27 at 85 C | 0.88 at -40 C, 0.64 at 85 C | the selector driven by the coarse bank's decisions; channel without the merge, drawn cells extracted (C15; 2.27 also B47) | pending |
| ramp80_temperature (project, flow/temperature.toml, outside CI) | at most 1 LSB | 1.18 at -40 C, 0.64 at 85 C | 0.91 at -40 C, 1.53 at 85 C | 1.35 at -40 C, 0.65 at 85 C | channel, drawn cells extracted (B52) | pending |
| subtha_settling (signoff/subtha.toml) | at most 2 mV | 0.22 at -40 C, 0.20 at 85 C | 0.31 at -40 C, 0.32 at 85 C | 0.16 at -40 C, 0.37 at 85 C | subTHA and comp_fine extracted, ideal taps (B53) | met |
| fine_offset_sigma | at most 3 mV | 1.96 (40 samples, B40) | | | comp_fine extracted | met |
| bias_startup | at most 1000 ns | 348 at -40 C, 344 at 85 C | 423, 391 | 284, 286 | schematic (B26) | met |
| model_enob, model_missing_codes, model_agreement | | not built | | | | pending |
| logic_bench, logic_reset, flow_* | | not built | | | | pending |
| tail_headroom (project) | at least 100 mV at ff | | | 116.4 (B27) | schematic | met |
| source_headroom (project) | at least 150 mV at ss | | 336.5 | | schematic | met |
| reference_settling (project) | at most 1 mV at ss | | 4.04 (B39) | | channel without the merge, drawn cells extracted | pending |
| reference_settling_lp (project) | at most 1 mV at ss | | 2.45 (B39) | | the same, low-power mode | pending |
| coarse_reference_kick (project) | at most 1 mV | 2.70 | 2.22 | 2.68 | the same (B39) | pending |
| coarse_disturb (project) | 0 wrong decisions | 2 | 2 | 1 | the same (B39) | pending |
| coarse_disturb_lp (project) | 0 wrong decisions | 0 | 2 | 0 | the same, low-power mode (B39) | pending |
| ladder_inl_sigma (project) | at most 0.1 LSB | 0.017 (40 samples, C3) | | | schematic ladder | met |
| follower_mismatch (project) | at most 7 mV (3 sigma) | 5.42 (40 samples) | | | subTHA extracted | met |
| follower_mismatch_lp (project) | at most 7 mV (3 sigma) | 7.87 (40 samples, B28) | | | subTHA extracted | pending |
| subtha_gain (project) | at least 0.985 | 0.972 | 0.965 | 0.970 | subTHA and fine bank extracted (B40) | pending |
| coarse_settling (project) | at most 1 mV | 0.83 | 0.36 | 0.98 | subTHA and coarse bank (B39) | met |
| subtha_own_settling (project) | at most 2 mV | 0.25 | 0.39 | 0.35 | ideal taps (B40) | met |
| subtha_settling_lp, coarse_settling_lp (project) | at most 2 mV, 1 mV | 0.50, 0.24 | 0.14, 0.13 | 1.08, 0.55 | low-power mode (subtha_settling_lp B43; coarse_settling_lp not run again, its bank unchanged) | met |
| coarse_offset_sigma, coarse_offset_lp_sigma (project) | at most 2.7 mV | 2.14, 2.03 (40 samples each) | | | schematic | met |
| fine_offset_lp_sigma (project) | at most 3 mV | 1.98 (40 samples, B40) | | | comp_fine extracted | met |
| fine_decision, coarse_decision (project) | at most 2.1 ns, 3.125 ns | 0.73, 0.67 | 0.98, 0.95 | 0.60, 0.54 | comp_fine extracted (B38) | met |
| fine_decision_lp, coarse_decision_lp (project) | at most 11.4 ns, 12.5 ns | 0.75, 0.67 at 85 C | 0.96, 0.93 at 85 C | 0.60, 0.54 at 85 C | comp_fine extracted, worst of -40 and 85 C (B38) | met |
| sync_skew, merge_decoder, decoder_single_bubble (project) | 0 | 0, 0, 0 | | | RTL in Icarus | met |
| leg_match (project) | at most 5 uA | 0.83 | 0.75 | 1.41 | schematic | met |
| ladder_common_mode (project) | at most 30 mV | 0.90 | 0.50 | 1.81 | schematic | met |
| legs_stability (project) | at least 45 deg | 86.7 | 86.7 | 86.7 | schematic | met |

bias_startup covers the bias generator alone. The ladder ends settle through
the legs loops after the bias lines, and codes converted before then are wrong
(a gain error).

The subTHA's settling benches take each hold's final value from a second run
in which CK2X's pulses end at the edge that starts that hold and the input and
the coarse decisions stay, read 40 ns after the hold edge; they read four holds,
two after a full-scale step with the next sample of the other sign arriving
3.1 ns into the hold and two with it equal. subtha_step switches the selector
from ideal sources at q2 + 0.5 ns and runs at the locked corners;
signoff/subtha.toml holds the references with ideal taps at both temperature
ends. Both hold since the fine preamplifiers' outputs are equalized from q3 to
q0 (B40, B42; doc/notes/subtha-hold-settling-hot.md,
doc/notes/comparator-equalizer.md). With the selector driven by the coarse
bank's own decisions, as in the channel, subtha_select misses at ss, 1.71 V,
85 C: 2.27 mV (B47). There the coarse decisions come 1.7 ns after the q2 edge
and the selector switches 1.1 ns before the hold edge, so the fine references
are still settling at the hold edge and at the fine strobe; the same cause
reads ramp80's code 7, the first after a sub-range change, as 9 (1.11 LSB,
B50, on attempt 2's circuit; 1.53 LSB on the design as it stands, B52, with a
fitted gain of 0.976 and a different pattern, not split). Both
rows are listed unmet after three attempts
(doc/notes/fine-references-switched-late.md). ramp80_code_error holds at the
locked corners; B52 (`make ramp80-temperature`, 2026-12-24 08:00 to 08:48
UTC) also misses at tt, -40 C (1.18 LSB) and ff, -40 C (1.35), not split.

The drawn cells' own configurations: signoff/subtha.toml passes DRC, LVS, pex,
subtha_settling and the planted layout fault (B53); signoff/comp_fine.toml
passes DRC, LVS and pex and holds fine_decision on the extracted cell at -40
and 85 C of every corner, 0.53 to 0.98 ns (B46). ladder_inl's operating point
was found by ngspice's transient fallback for 4 of 40 samples in C2, whose
figures then depended on the path to the point; with 100 Gohm shunts on every
node it is found directly for 39 samples, and sample 33 still falls back, as
signoff notes (doc/notes/ladder-inl-operating-point.md).

Power by block at tt (`make power-split`, run B29, 2026-12-23 07:39 to 07:44
UTC, schematic ladder, extracted subTHA and comp_fine), on 16 held levels that
alternate across full scale:

| Block | 80 MS/s (mW) | 20 MS/s (mW) |
|---|---|---|
| biasgen | 0.28 | 0.07 |
| subtha | 2.27 | 0.52 |
| cfollow | 1.08 | 0.27 |
| coarse bank (15 comp_coarse, clock buffer) | 1.18 | 0.30 |
| fine bank (15 comp_fine, clock buffer) | 1.92 | 0.48 |
| refladder: ladder, end followers, legs | 1.92 | 0.78 |
| refladder: decoder and selector drivers (VDDD) | 0.21 | 0.05 |
| ctrl_phase (VDDD) | 0.05 | 0.01 |
| sum | 8.91 | 2.49 |

power_split converts levels that alternate across full scale, so the sub-range
changes at every sample. Its sums are above power80 and power20, which are read
on the ramps (8.62 and 2.42 mW), where each sample stays in or next to the last
sub-range; the selector's switching on VDDD costs the difference. The row
power20_sine holds power20's limit on sine20, a held full-scale sine of 29
cycles in 64 samples at code centres: 2.489 mW (VDDA 2.427, VDDD 0.059, VCM
0.002 mW; run B24, `signoff sim signoff/fletsub.toml sine20 --corner tt`,
2026-12-23 07:17 to 07:26 UTC, 8.9 minutes beside six other runs). In
low-power mode the bias generator runs a quarter-size copy of its core
(doc/notes/power20-sine.md). The merge runs in Icarus through d_cosim and
draws no power in any bench, so the logic figures hold the phase generator
alone.

The crossed corners (`make crossed`) are in doc/notes/crossed-corners.md:
reference_settling misses at every crossing (59 mV at ff with high resistors),
comp_coarse makes a wrong 1 mV decision after 250 mV of the other sign at
ss, 85 C and at ff, 85 C with high resistors (comp_fine, which did too, now
equalizes its preamplifier outputs), and tail_headroom misses by 1.6 mV at ff with high resistors.
`make convert-mismatch` (convert at tt over eight fixed mismatch seeds,
`signoff sim flow/mismatch.toml convert --corner tt --samples 8` on a clean
clone of this design, 2026-12-21 14:47 to 15:17 UTC, 13 to 17 CPU-minutes a
run) misses in every sample. The nominal runs beside it gave the same figures
as C2 (0.0001 LSB at tt).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| largest code error (LSB) | 2.31 | 2.23 | 1.17 | 1.75 | 1.09 | 2.37 | 1.92 | 1.16 |
| fitted gain | 1.0165 | 1.0083 | 0.9835 | 0.9752 | 0.9835 | 0.9669 | 0.9669 | 1.0083 |
| clipped samples | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | in | input, 0.30 V common mode, 0.05 to 0.55 V each side at full scale (1.0 Vpp differential, 1 LSB = 7.8125 mV) |
| VREFT, VREFB | in | ladder ends at the input's level, 0.5656 V and 0.0344 V |
| VCM | in | 0.30 V, the subTHA's clamp and hold level |
| CK2X | in | clock at twice the sample rate, 50% duty |
| SYNC | in | high for one CK2X period from q0 of a sample; sampled on the falling CK2X edge at q1, so it may arrive up to 2.8 ns early or late at 80 MS/s |
| RST_N | in | reset of the logic, active low |
| SPEED | in | static: 1 selects 80 MS/s, 0 selects 20 MS/s with every bias current divided by four |
| D[6:0] | out | output code, straight binary, registered on the rising CK2X edge at q0, two periods after its sample |
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V analog and logic supplies, one ground |

## Running it

The project needs ngspice 45 with d_cosim and Icarus's `ivlng` module, Yosys
with `read_slang`, Icarus Verilog, Python 3 with NumPy, gdstk and pytest, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges
the benches, the layouts and the limits in `signoff/fletsub.limits.toml`. Only
a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every
failure is on the pending list, `signoff/pending`.

```
make signoff    # builds the logic netlists and layouts, then signoff run on comp_fine, subtha and fletsub
make test       # installs the Python requirements and runs the pytest cases
```

`.ci/run` does both on a clean clone and prints `signoff/pending`. One
whole-channel bench runs for a sample with `signoff sim signoff/fletsub.toml
convert --corner tt`. `make tables sizing` rebuilds the device tables and
prints every block's sizes. Three targets run outside CI: `make crossed` (each
block's shortest bench at the corner crossings), `make convert-mismatch`
(convert at tt over eight mismatch seeds) and `make power-split` (the power
table below).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: the six leaf blocks (refladder with its leg generator), the two banks and `fletsub_core` |
| layout/ | the gdstk scripts of subtha, comp_fine and fine_pair, and their pictures |
| rtl/ | the phase generator and the merge in SystemVerilog |
| benches/ | ngspice decks, the generated whole-channel decks, and the logic testbenches in Icarus |
| fletsub/ | device tables, sizing, bench and netlist generators, and the measurements |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| flow/ | configurations for runs outside CI: crossed corners, mismatch, the power table |
| tests/ | pytest cases, their inputs in tests/cases, the planted faults in tests/faults |
| doc/ | the plan, the design reviews, bench run times and one note for each design failure met |
