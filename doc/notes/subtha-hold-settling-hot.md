# subTHA hold settling at ss, 1.71 V, 85 C

## Observation

subtha_step and subtha_step_ideal took the differential output 30 ps before
the fine strobe, 1.2 ns after the instant they judge (5 ns after the hold
edge), as the final value of each hold. At ss, 1.71 V, 85 C that output is
itself still settling, so the benches passed a hold that misses 2 mV.
subtha_step had not been run at ss with 85 C; subtha_step_ideal had, only in
`make crossed` outside sign-off, against the same reference.

The benches now read each judged hold against its settled value: the same
deck runs again with CK2X's pulses ending at the CK2X fall that starts that
hold, and the input and the coarse decisions kept at that sample's values (ngspice
`alter` on the sources, no other change to the circuit); the output 40 ns
after the hold edge is the final value, and the run fails unless its last
10 ns move it by less than 20 uV (2 to 11 uV in runs B1 to B3). Four holds
are judged: samples 3 and 4 step across full scale with the next sample of
the other sign arriving 3.1 ns into the hold, samples 5 and 7 step across full
scale with the next sample equal. signoff/subtha.toml judges subtha_step_ideal
at both temperature ends of tt, ss and ff.

| Bench, run | tt | ss | ff |
|---|---|---|---|
| subtha_step_ideal, signoff/subtha.toml, B2, -40 C | 0.25 | 0.72 | 0.17 |
| subtha_step_ideal, signoff/subtha.toml, B2, 85 C | 0.84 | 2.35 | 0.51 |
| subtha_step_ideal, signoff/fletsub.toml, B3 (27, -40, 85 C) | 0.46 | 0.72 | 0.42 |
| subtha_step, signoff/fletsub.toml, B1 (27, -40, 85 C) | 1.82 | 2.23 | 1.59 |

Figures in mV, the larger of the two next-sample cases; extracted subTHA and
comp_fine, the ladder schematic in subtha_step. The same benches read
against the output before the strobe gave 0.24 to 0.92 mV at tt, ss and ff
(C2).

## Cause

Waveforms of sample 4 (a positive full-scale step) at ss, 1.71 V, 85 C,
subtha_step_ideal with the extracted cells, stopped run (a probe copy of the
B2 deck that saves the inner nodes, run with the same start-up file):

| After the hold edge (ns) | 2.0 | 3.0 | 4.0 | 5.0 | 6.0 |
|---|---|---|---|---|---|
| rising output (OUTP) above its value at 8 ns (mV) | 46.3 | 16.7 | 3.0 | 0.27 | -0.15 |
| falling output (OUTN) above its value at 8 ns (mV) | 108.0 | 32.4 | 7.95 | 2.30 | 0.71 |
| gate difference from its final value (mV) | -9.35 | -1.93 | -0.73 | -0.34 | -0.17 |

The settling boost is on from 0.28 to 2.34 ns after the hold edge at this
corner (about a nanosecond was its design). While it is on it
pulls both outputs up; the falling output's follower sinks the boost current
as well as its source current, so that output sits 108 mV above its final
value when the boost ends. From there it falls with a time constant of about
0.8 ns, which leaves
2.3 mV at 5 ns. The held gates are within 0.34 mV of their final difference at
5 ns: the error is the followers' output settling after the boost, not the held
charge. Cold, the same bench reads 0.72 mV at ss. The load that sets the time
constant was not split; by device sizes it is mostly the fine bank's 15 input
gates and the current source's drain (an estimate).

With the real ladder (subtha_step) the error is 1.1 to 1.5 mV higher than with
ideal taps at tt, ss and ff. P1, a probe copy of the subtha_step deck at tt,
1.8 V, 27 C, the stopped run of sample 5 saving the inner nodes (2026-12-23
02:29 to 02:31 UTC, the design as it stands):

| After the hold edge (ns) | 3.0 | 4.0 | 5.0 | 6.0 | 8.0 |
|---|---|---|---|---|---|
| output difference from its settled value (mV) | 3.47 | 1.22 | 1.33 | 1.13 | 0.50 |
| held gates' difference from theirs (mV) | 0.50 | 0.24 | 0.25 | 0.21 | 0.09 |
| fine line 8, one side (mV) | -18.2 | -14.3 | -9.6 | -6.5 | -3.3 |
| fine line 8, other side (mV) | 1.3 | -2.4 | -2.8 | -2.6 | -1.9 |

The fine references of the selected sub-range are still settling from the
sub-range jump that came about 3 ns before the hold edge, and the output error
stops falling at 4 ns and follows them. Near balance both devices of each fine
preamplifier pair conduct, so a reference line that moves drags its pair's tail
and, through the signal device's gate, the follower output. That path is read
from the waveforms; no run held the references to split it. The first run of
P1 took attempt 1's layout from a stale build/layout; with it the run with the
next sample and the stopped run read 1.220 and 1.218 mV at 5 ns, so the next
sample is not the cause at tt.

## Runs toward a fix

subtha_step_ideal at ss, 1.71 V, 85 C with the extracted netlist edited by
hand (probe copies with the start-up file that signoff writes, one ngspice
thread each, 2.5 to 6 minutes a run with several side by side), on the first
sizing (pulse resistor 14 um, boost pmos 2 x 6 um a side):

| Edit of the extracted subTHA | Error at 5 ns (mV) |
|---|---|
| none | 2.35 (0.51 at ff, 1.89 V, 85 C, B2) |
| pulse resistor 8 um long instead of 14 (shorter pulse) | 2.50 |
| pulse resistor 10 um, boost pmos 2 x 4 um a side instead of 2 x 6 | 3.11 |
| pulse resistor 20 um | 2.24 |
| pulse resistor 28 um | 2.51 |
| boost pmos 2 x 8 um | 1.78; 0.56 at ss, -40 C; 0.15 at tt, 27 C; 0.57 at ff, 85 C |
| pulse resistor 20 um and boost pmos 2 x 8 um | 1.82 |
| boost pmos 2 x 10 um | 1.37; 0.38 at tt, 27 C; 1.03 at ff, 85 C |
| pulse resistor 8 um and boost pmos 2 x 10 um | 1.44; 0.33 at ss, -40 C; 0.20, 0.15, 0.34 at tt, 27, -40, 85 C; 0.34 at ff, 85 C |
| pulse resistor 8 um and boost pmos 2 x 9 um | 1.68; 0.40 at ss, -40 C; 0.30 at ff, 85 C |
| fine bank removed from the outputs (load split only) | 0.03 |
| bias current 6 uA instead of 5 (follower current +20%) | 1.64 |

A shorter pulse is worse and a stronger boost is better at ss, 85 C, but
2 x 10 um is worse at ff, 85 C. The boost is paid from VDDA at every sample:
on the same bench at tt, 1.8 V, 27 C, VDDA's mean current over five samples rose
from 2.524 mA to 2.558 mA with 2 x 8 um and to 2.591 mA with 2 x 10 um, 0.06 and
0.12 mW, against about 1% of margin that power80 has on inputs that change
sub-range every sample. Other edits were also run at tt and ff, but their decks
held VDDA at 1.71 V by a slip, so those figures are not quoted.

The fine bank is the load that matters: without it the same hold settles to
0.03 mV. The boost pulse, read at 0.5 V on boostb, lasts 1.52 ns at tt, 2.26 and
1.85 ns at ss (-40 and 85 C) and 1.29 and 1.19 ns at ff (-40 and 85 C): it is
longest at ss, -40 C, where settling is easy, so its length alone is not the
cause. A short, strong boost slews the rising output as fast and leaves the
falling one more time, and its charge grows less than its width: VDDA's mean
current at tt was 2.538 mA with 8 um and 2 x 10 um against 2.524 mA. More
follower current also works (1.64 mV for 20% more) but costs about 0.4 mW at
80 MS/s.

## Attempt 1: a shorter, stronger boost, drawn (not kept)

Pulse resistor 8 um instead of 14 and boost pmos 2 x 9 um a side instead of
2 x 6 (9 um is the equaliser's height beside it, under the centre well's tap),
in cells/subtha.sp and layout/draw.py, with the resistor's m2 drop extended to
the capacitor's stack. DRC, LVS and pex passed. Runs on 2026-12-22: B4 =
`signoff run signoff/subtha.toml` (23:40 to 23:47 UTC), B5 = `signoff sim
signoff/fletsub.toml subtha_step` (23:40 to 23:51), B6 = `signoff sim
signoff/fletsub.toml coarse_settle subtha_step_ideal` (23:48 to 23:53), B7 =
`signoff sim signoff/fletsub.toml convert --corner tt` (23:47 to 23:55), B8 =
`signoff sim signoff/fletsub.toml subtha_step --corner ss --at temp=85` (23:51
to 23:57); the first sizing's figure at that point is from the same command run
the same evening, about 21:30 UTC.

| Row, run | Attempt 1 | First sizing |
|---|---|---|
| subtha_settling, signoff/subtha.toml (B4 against B2) | 0.08 / 0.53 tt, 0.40 / 1.65 ss, 0.12 / 0.31 ff at -40 / 85 C: met | 2.35 at ss, 85 C |
| subtha_settling, subtha_step (B5 against B1) | 1.73 / 2.33 / 1.57 at tt / ss / ff | 1.82 / 2.23 / 1.59 |
| subtha_settling, subtha_step at ss, 85 C (B8) | 2.07 | 2.40 |
| subtha_own_settling (B6 against B3) | 0.19 / 0.39 / 0.31 | 0.46 / 0.72 / 0.42 |
| coarse_settling (B6 against C5) | 0.83 / 0.36 / 0.96 | 0.83 / 0.36 / 0.98 |
| convert_tt (B7 against C5) | 0.0001 LSB | 0.0001 LSB |
| convert_pvt at tt, -40 C and 85 C (B7 against C5) | 1.83 and 1.45 LSB | 1.77 and 0.92 LSB |
| VDDA at tt on subtha_step_ideal | +5 uA (0.009 mW) | |

Not kept: convert_pvt held at tt, 85 C (0.92 LSB) and misses there with the
attempt (1.45 LSB, fitted gain 0.992), and subtha_step at ss, -40 C moved from
2.23 to 2.33 mV. Whether the convert change is the boost's or the one-code
sensitivity of the channel decks to xtrtol (doc/notes/channel-run-time.md) was
not split; the ramps and the other convert corners were not run with it.

## Attempt 2: a boost steered by the other output (edited netlist, not drawn)

Each side's boost pmos in series with a pmos from VDDA whose gate is the other
output, so that the rising output takes the boost current and the falling one
little of it. Probe copies of the B2 deck (subtha_step_ideal) with the series
devices added by hand to the extracted subTHA, without wiring parasitics for
them, 2026-12-23 02:00 to 02:35 UTC; and of the convert deck at tt, 85 C with
the same edit, read by fletsub.post, 02:02 to 02:35 UTC. The unedited copies
gave 2.35 mV at ss, 85 C and 0.917 LSB at tt, 85 C, as B2 and C8.

| Series pmos, boost pmos a side | subtha_settling, ideal taps (mV) | convert at tt, 85 C (LSB) | VDDA at tt |
|---|---|---|---|
| pfet_01v8 36/0.15, 2 x 12 um | 0.46 ss 85 C, 1.42 ss -40 C, 0.72 tt 27 C, 0.20 ff 85 C, 0.33 ff -40 C | 1.00007 | -61 uA |
| pfet_01v8 24/0.15, 2 x 12 um | 1.32 ss 85 C, 1.38 ss -40 C | | |
| pfet_01v8 24/0.15, 2 x 6 um | 1.93 / 1.43 ss, 0.58 / 0.85 tt, 1.17 / 0.24 ff at 85 / -40 C | 1.84 | |
| pfet_01v8_lvt 36/0.35, 2 x 12 um | 0.88 / 0.29 ss, 0.63 / 0.43 tt, 0.39 / 0.09 ff at 85 / -40 C | 1.84 | -17 uA |
| pfet_01v8_lvt 24/0.35, 2 x 12 um | 1.16 / 0.22 ss at 85 / -40 C | 1.84 | |

Standard-Vt series devices barely conduct at ss, -40 C, where the outputs sit
near 1.13 V, 0.58 V below VDDA, so the rising output slews on its current
source alone; the low-Vt ones meet the row at all six points and draw less
than the boost of the design as it stands. Every variant moved convert's codes
at tt, 85 C outward by one at three to five levels of 0.25 to 0.39 V in
magnitude, so convert_pvt would lose tt, 85 C. Not drawn.

## Attempt 3: a wider boost, drawn (not kept)

Boost pmos 2 x 8 um a side instead of 2 x 6, pulse resistor 14 um as before,
in cells/subtha.sp and layout/draw.py. The same edit of the extracted netlist
had read convert at tt, 85 C with the codes of the design as it stands (0.917
LSB, probe, 02:02 to 02:35 UTC). DRC, LVS and pex passed. B9 = `signoff run
signoff/subtha.toml` (2026-12-23 02:37 to 02:41 UTC), B10 = `signoff sim
signoff/fletsub.toml convert --corner tt` (02:40 to 02:48), B11 = `signoff sim
signoff/fletsub.toml subtha_step` (02:44 to 02:51).

| Row, run | Attempt 3 | Design as it stands |
|---|---|---|
| subtha_settling, signoff/subtha.toml (B9 against B2) | 0.16 / 0.32 tt, 0.57 / 1.82 ss, 0.17 / 0.56 ff at -40 / 85 C: met | 2.35 at ss, 85 C |
| subtha_settling, subtha_step (B11 against B1) | 1.39 / 1.91 / 0.92 at tt / ss / ff: met | 1.82 / 2.23 / 1.59 |
| convert_tt (B10 against C8) | 1.00007 LSB: missed | 0.0001 LSB |
| convert_pvt at tt, -40 and 85 C (B10 against C8) | 1.77 and 1.31 LSB | 1.77 and 0.92 LSB |
| ramp80_code_error and power80 at tt (B13 = `signoff sim signoff/fletsub.toml ramp80 --corner tt`, 02:40 to 03:10, against C8) | 0.906 LSB, 8.68 mW | 0.906 LSB, 8.62 mW |

Not kept: at tt, 27 C the level +0.324 V read 106 for 105, and at 85 C +0.184
V read 86 for 87 as well. P2, probe copies of the tt, 27 C convert deck with
both extractions that save the held output and the fine references (02:51 to
02:57 UTC): at the strobe that decides +0.324 V the fine bank's inputs agree
within about 0.1 mV between the two on every line, with the held output
1.7 mV below line 2's threshold (a code centre would be 3.7 mV from it) in both. The codes
differ with the same values at the strobe, so the decision follows the path of
the preamplifiers' inputs before it; which comparator changed was not saved.

## Status

subtha_settling (signoff/fletsub.toml, the specification's row on subtha_step)
and subtha_settling in signoff/subtha.toml stay unmet after three recorded
attempts, with the figures of the design as it stands (2.23 mV at ss on
subtha_step, B1; 2.35 mV at ss, 85 C with ideal taps, B2). Attempt 3 met both
rows for 0.06 mW more at 80 MS/s (power80 8.68 mW, B13), and attempt 2's low-Vt
variant met the ideal-tap row with 17 uA less VDDA, but each one moved a code
of convert at tt, where convert_tt and convert_pvt at 85 C hold now. In P2 the
held levels reach the fine bank at the strobe up to 3.3 mV off their code
centres (a centre is 3.7 mV from a threshold; 1.9 mV off at +0.324 V), so any
change in how the held output arrives can move a code. The references' kick
and residual at the strobe (doc/notes/fine-reference-hold-kick.md) are the
known part of that displacement; the rest was not split. The subTHA's mend goes
with the references' (the ladder ends); attempt 3 is the one to take up again
then.

subtha_step_lp (20 MS/s, row subtha_settling_lp) still reads each hold 20 ns
after its edge against the output 30 ps before its fine strobe, about 5 ns
later; it was left as it is.

## Fine equalizer

With comp_fine's preamplifier outputs equalized from q3 to q0
(doc/notes/comparator-equalizer.md) and the subTHA unchanged, both rows hold:
subtha_settling 1.58 / 1.72 / 1.55 mV at tt / ss / ff on subtha_step (B40,
2026-12-23 20:43 to 21:21 UTC) and 0.16 to 0.37 mV at the six corner and
temperature points of signoff/subtha.toml, 0.32 mV at ss, 85 C (B42, 21:23 to
21:33 UTC). The held output now settles within the row without a change to
the subTHA, so the hold-up of the falling output read above with the fine
bank as load was most likely the bank's saturated preamplifiers recovering
through their input pairs (not split by a run of its own). convert_tt moved from 0.0001 to 0.917 LSB at tt, 27 C
and stays met (B41).
