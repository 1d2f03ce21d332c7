# Attempts on convert_pvt, ramp80_code_error and ramp20_code_error

The three whole-channel rows of the specification that are still missed, with
every attempt aimed at them so far and what each one gave. Figures are the
largest code error after the endpoint fit, in LSB; runs as named.

## convert_pvt

Best figures (run C2, drawn subTHA and comp_fine extracted): 0.92 at tt,
85 C (met), 1.08 at ff, -40 C, 1.31 at ff, 85 C, 1.77 at tt, -40 C and at ss,
-40 C, 1.83 at ss, 85 C.

1. Ladder span to the subTHA's gain (doc/notes/convert-hot-gain.md,
   doc/notes/convert-alternating-levels.md). S1 (schematic) gave 1.75 at tt,
   85 C and 3.37 at ss, 85 C with fitted gains of 0.967 to 0.975. End
   segments outside taps -4 and 132 shrink the span by g: with one segment a
   side the drawn subTHA gave 1.67 at both hot points, with two 1.00 and 1.69
   (schematic comp_fine), and C2 0.92 and 1.83. The hot gain error is gone;
   one-code flips at single levels are left.
2. The subTHA's acquisition (doc/notes/convert-alternating-levels.md). The
   gate clamp twice and three times as wide gave 1.38 and 1.83 at ss against
   1.84, in hand runs that lacked signoff's `.spiceinit`; not kept.
3. The fine references' recovery after a jump across the sub-ranges, of the
   size of the flips (doc/notes/reference-settling.md): end followers of 48 and
   32, 16 and 12, 24 and 16 and 20 and 12 fingers, capacitive help at the
   ends, gates twice as wide, decoupling on the coarse taps, a lower-impedance
   ladder, ideal ends and a later strobe. None brought refsettle under 1 mV at
   ss (best 1.96 mV one way, with 3.32 mV the other).

What the runs also show: without `xtrtol=7` six of the seven points give
other codes, and with the extracted fingers merged one more level flips at tt
(doc/notes/channel-run-time.md). The flips lie within the numerical error of
the decks, so convert is not yet a firm figure at the one-code level.

## ramp80_code_error

Best figures (C2): 0.91 at tt (met), 1.25 at ss, 1.07 at ff.

1. Coarse taps kicked before the coarse strobe (doc/notes/coarse-taps-kicked.md):
   S1 gave 1.65 at tt with codes wrong next to coarse thresholds 1, 2 and 15;
   the subTHA now returns to track after the coarse strobe (1ad3b1e).
2. Coarse thresholds placed for the subTHA's gain, G = 0.970
   (doc/notes/coarse-taps-follow-g.md, 4392bd3).
3. Ladder span shrunk by two end segments for the drawn subTHA's g
   (eda681e).

The three changes landed before ramp80 was run again, so only their sum is
measured: 1.65 to 0.91 at tt. No ramp80 run lies between them.

4. The fine references' kick at the hold edge
   (doc/notes/fine-reference-hold-kick.md): neutralizing capacitors from each
   held output to the other sign's reference lines, 31 to 62 fF, with and
   without a switch that opens them in low-power mode, and a bottom end
   follower as strong as the top one. 62 fF makes repeated held levels read
   right at tt but takes subtha_settling to 2.16, 1.67 and 2.61 mV (at most
   2); what fits the held outputs' settling leaves the codes compressed.
   Nothing was kept, and no ramp80 run was made with any of them. With the
   ladder's ends driven ideally through 10 ohm (a study, not a design) the
   repeated levels read right and the kick at full scale is gone, which
   points the next attempt at the end buffers.
5. A shorter span in fast mode only (not kept): one more end segment at
   each end of the ladder (142 segments instead of 140), shorted in
   low-power mode by switches across it (pfet_01v8, 1500 um, at the top;
   nfet_01v8_lvt, 1400 um, at the bottom; the replica resistor's outer two
   units at each end shorted alike by switches of a twelfth of the width),
   so that the fast mode's 1.6% compression is taken back and the low-power
   mode keeps its span. Scratch worktree, `signoff sim` and `signoff run`,
   2026-12-22 05:20 to 06:52 UTC. Repeated held levels at tt, 27 C read
   3 3 3 3 3, 125 124 124 124 124, 89 89 89, 38 38 38 (right; 4 and 123 in
   the design of C6); at -40 C 2 3 3 3 3, 125 124 124 125 125; at 85 C
   3 4 3 3 4, 125 123 123 123 124. ramp80 gave 0.0002 LSB at tt (fitted
   gain 1.000), 1.0001 at ff (1.000) and 1.95 at ss (1.008: codes 122 to 126
   one high, 114 to 119 one low), against 0.91, 1.07 and 1.25 in C6. But
   convert, whose levels alternate across full scale, then read 8 of its 16
   levels one code outward at tt (3, 124, 13, 114, ... as 2, 125, 12, 115,
   ...), and up to two codes off at tt -40 C, at ss and at ff 85 C; in C6
   it reads every level right at tt. The compression belongs to inputs that
   repeat or move slowly, not to inputs that jump across the range, so no
   static span serves both, and convert_tt, a met row, would have been
   lost. The run was stopped after ramp80 and convert; its ramp20 runs at tt
   and ff were killed when memory ran out (too many runs beside it), so it
   has no ramp20 figure.

## ramp20_code_error

Best figures: 0.0002 at tt and ff in S1 (schematic; ss did not finish); 1.31
at tt, 1.40 at ss and 1.00002 at ff in C2. The row got worse with the drawn
core and the two end segments, and fewer than three changes have been aimed at
it; it is not claimed out of reach.

## What the codes of C2 say about the ramps

A least-squares line through the ramps' codes (samples at codes 1 to 126,
computed from samples.txt of C2) gives a channel gain of 0.985, 0.987 and
0.982 at 80 MS/s (tt, ss, ff) and 1.012, 1.013 and 0.999 at 20 MS/s, with
residuals of 0.19 to 0.51 LSB rms. The project's endpoint fit draws its line
through the integer codes of the two end samples, which sit at code centres,
so it leaves part of a pure gain error in the figure: an ideal quantizer with
a gain of 0.99 to 1.016 and an offset of a quarter LSB gives 0.69 to 0.89 LSB
on this fit (fletsub.metrics on synthetic codes, 2026-12-21). So most of the
ramps' 1 LSB goes to the channel's gain as long as it is more than about
0.4% from 1.

Why the two modes differ: at tt the ladder's span from tap 0 to tap 128 is
471.3 mV in fast mode and 470.4 mV in low-power mode (operating point of
refladder and biasgen, 2026-12-21 18:12 UTC), so the ladder moves by 0.18%
only. subtha_step gives a held-output gain of 0.9432 in fast mode and 0.9532
in low-power mode (C2), 1.1% apart, because in low-power mode the follower
runs at a quarter of the current with half its fingers. Against the span that
predicts channel gains of 1.001 and 1.013; low-power mode matches (1.012),
fast mode does not (0.985), so 1.5% of the fast mode's gain is lost in the
channel and not in the subTHA's step. The fine preamplifier's two pairs
match at equal common modes: fine_offset, whose inputs ride on the references,
has a mean offset of -0.17 mV over its 40 samples at -523 mV of reference
(C2), 0.03% of it. In the channel the held output and the references sit at
different common modes, which no bench has measured yet. The loss appears at
80 MS/s and not at 20 MS/s, so a mechanism that scales with the clock, such as
the comparators' kick charge averaged into the ladder's taps, is the other
suspect.

The same held levels give other codes in convert than on the ramp. At tt the
seven convert levels beyond 0.25 V from mid-scale read 3, 13, 22, 31, 105,
114 and 124 (all right), and the ramp's samples at the same inputs read 4,
14, 23, 32, 104, 113 and 123, one code nearer mid-scale; inside 0.25 V both
agree (C2). Each convert level follows one of the other sign, each ramp
sample its neighbour. So convert's right codes at tt hold a history effect of
about one code at the ends, of the sign that fine references still settling
from the far end of the ladder would give (doc/notes/reference-settling.md);
the ramp is the nearer measure of the static gain.

## Held levels repeated

To split the history from the static gain, the convert deck of C2 at tt and
the ramp20 deck of C2 at tt were run by hand (2026-12-21 19:34 to 19:47 UTC,
12 CPU-minutes each, extracted subTHA and comp_fine as in C2) with the input
held at -0.4727 V for six samples, +0.4727 V for six, then two of each; the
right codes are 3 and 124.

| Mode | Codes |
|---|---|
| 80 MS/s | 3 4 4 4 4 4, 123 123 123 123 123 123, 4 4, 123 123 |
| 20 MS/s | 3 3 3 3 3 2, 124 124 124 124 124 125, 3 2, 124 124 |

At 80 MS/s a level that repeats reads one code nearer mid-scale at both ends,
as on the ramp, and even the first sample after a jump from the other end
does; only the first sample after the start-up levels reads right. In convert,
where every sample jumps, the codes are right. At 20 MS/s the codes are right
or one code outward. So the fast mode compresses by about one code at full
scale when the input stays in one sub-range, the compression builds up over
more than one sample, and it is four times weaker or absent at a quarter of
the clock. The same deck with fast mode at a 20 MS/s clock reads right or one
code outward, and the fine references at the 80 MS/s strobes lie 5.9 mV
outward at full scale: the loss is charge that the fine preamplifiers' reference devices
draw from their lines at every hold edge, which the ladder's low end has not
given back 6 ns later (doc/notes/fine-reference-hold-kick.md).

Matching the channel's gain to within 0.4% in both modes, and removing that
shift at its source, are the levers for both ramp rows. The low-power mode's
gain follows the subTHA's: subtha_step and subtha_step_lp give g_lp / g =
1.007, 1.014 and 1.005 at tt, ss and ff (hand runs, 2026-12-21 23:45 UTC,
design of C4 with 31 fF neutralizing caps; the four cap variants of
doc/notes/fine-reference-hold-kick.md move g by less than 0.0005), against
fitted channel gains of 1.012, 1.013 and 0.999 in C2, so the low-power mode's
expansion is its own subTHA gain and differs between the corners.

## Fine equalizer

With comp_fine's preamplifier outputs equalized from q3 to q0
(doc/notes/comparator-equalizer.md) ramp80_code_error holds at the locked
corners: 0.64, 0.91 and 0.65 LSB at tt, ss and ff (runs B41 and B45,
2026-12-23), with the fitted gain still 0.984. At ss, 1.71 V, 85 C ramp80
reads 1.11 LSB (doc/notes/fine-references-switched-late.md). convert_pvt still misses at ss at both
temperatures and at ff, -40 C.
