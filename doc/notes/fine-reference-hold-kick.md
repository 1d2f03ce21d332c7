# Fast mode compressed by the fine references' kick at the hold edge

## Observation

At 80 MS/s a held level that repeats reads one code nearer mid-scale at both
ends of the range (doc/notes/ramp-and-convert-attempts.md, "Held levels
repeated"), and the ramps' fitted gain in fast mode is 0.985 against 1.001
predicted from subtha_step and the ladder's span. The question left open there
was whether the loss belongs to the fast mode or to the clock rate.

## Runs

The runs of this section and of the next two are hand runs on scratch
worktrees of the design of C4 (ee18ec5), drawn
subTHA and comp_fine extracted as in every channel run, tt, 2026-12-21 23:03
to 23:59 UTC. The input of the convert deck (80 MS/s) and of the ramp20 deck
(20 MS/s) was replaced by held levels: three quiet samples, -0.4727 V five
times, +0.4727 V five times, +0.2 V three times and -0.2 V three times (right
codes 3, 124, 89 and 38), and the fine reference lines, the held outputs and
CKF were saved. `signoff sim signoff/fletsub.toml convert --corner tt` runs
the deck at 27, -40 and 85 C, of which only the 27 C runs were read;
7.8 CPU-minutes a run at 80 MS/s, 7.7 to 8.3 at 20 MS/s.

| Run | Codes of the held levels (27 C) |
|---|---|
| fast mode, 80 MS/s | 4 4 4 4 4, 123 123 123 123 124, 89 89 89, 38 38 38 |
| fast mode with a 20 MS/s clock (SPEED high in the ramp20 deck) | 3 3 3 3 2, 125 125 125 125 124, 90 90 90, 38 38 38 |
| low-power mode, 20 MS/s | 3 2 2 2 2, 124 125 125 125 124, 90 90 90, 38 38 38 |

The fast mode reads right or outward at 20 MS/s, so the compression goes with
the clock rate. At each fine strobe the fifteen differential references
(RFPk - RFNk) of the 80 MS/s run lie further from mid-scale than those of the
20 MS/s run: by 5.9 mV at +0.448 V held, 5.3 mV at -0.448 V, 3.0 mV at
+0.19 V and 2.5 mV at -0.19 V, about 1.3% of the level. The held output
itself is 1.7 mV (0.4%) smaller at 80 MS/s.

The lines' waveforms at the +0.448 V level show where it comes from. At the
hold edge the RFN lines, which for the upper sub-ranges sit near the ladder's
low end, fall by 22 mV and recover with a time constant of about 3 ns; the
RFP lines, near the high end, rise by 24 mV and recover within about 1 ns.
At the fine strobe, 6 ns after the hold edge, RFN is still 6.1 mV low and RFP
0.3 mV low. At the return to track the kicks reverse (RFN +41 mV, RFP
-30 mV) and are not over by the next hold edge.

## Mechanism

One comp_fine at tt, fast mode, ideal reference sources, the held inputs
stepping from 0.97 V by a a side, references a from mid so that the pairs end
balanced (ngspice on the kit's tt models, 2 s a run). Charge drawn from each
reference source at the hold edge:

| a (V) | RFP (fC) | RFN (fC) | differential (fC) |
|---|---|---|---|
| 0.03 | -2.0 | +2.2 | 4.2 |
| 0.06 | -4.0 | +4.8 | 8.8 |
| 0.10 | -6.1 | +8.7 | 14.8 |
| 0.15 | -7.6 | +13.6 | 21.2 |
| 0.22 | -8.6 | +19.8 | 28.4 |

The half whose held input falls toward its lower reference turns that
reference device from off to half the tail current, and its gate charge comes
from the line; the other half's reference device goes from the whole tail
current to half and gives a little charge back. The lower line is pulled down
and the upper one up in every sub-range, so the references at the strobe are
wider than the taps by an amount that grows with the held level: a gain loss.
The low end of the ladder takes the larger charge and recovers through the
bottom end follower: 12 fingers with a 1/gm of about 420 ohm against 20
fingers and 250 ohm at the top (`make sizing`, from the device tables), so
the 3 ns time constant points at about 7 pF of ladder, selector and
comparator input on that end. In low-power mode the kick is the same
(23 fC at a = 0.22 V) but the strobe comes 12.5 ns later.

The comparator alone keeps no memory: with ideal references, the same held
steps at 80 and 20 MS/s timing move its threshold by less than 0.05 mV at
a = 0 to 0.44 V.

## Attempts

Figures at tt unless named; "outward" is the references' excess at the
strobe over the 20 MS/s run at +0.448 V; subtha_settling is the spec row
(at most 2 mV, 0.68, 0.92 and 0.36 mV at tt, ss and ff in C4) and
subtha_settling_lp the project row (at most 2 mV, 0.54, 0.20 and 1.11 mV).
`signoff sim ... subtha_step subtha_step_lp --corner tt,ss,ff`, 2 to 3
CPU-minutes a run.

| Variant | Outward (mV) | Repeated levels | subtha_settling tt, ss, ff | subtha_settling_lp tt, ss, ff |
|---|---|---|---|---|
| design of C4 | 5.9 | 4, 123 | 0.68, 0.92, 0.36 | 0.54, 0.20, 1.11 |
| 62 fF from each held output to the other sign's fifteen lines (VIP to RFNk, VIN to RFPk) | 2.4 | 3, 124 | 2.16, 1.67, 2.61 | 2.21, 1.22, 3.22 |
| 45 fF | not run | | 1.29, 0.89, 1.59 | 1.62, 0.82, 2.52 |
| 31 fF | 4.6 | 4, 123 | 0.79, 0.50, 0.92 | 1.21, 0.56, 2.00 |
| 45 fF behind one transmission gate a side, open in low-power mode (6 and 12 um) | | | 2.93, 2.71, 2.22 | 0.56, 0.20, 1.12 |
| the same with 24 and 48 um gates | | | 1.97 at tt | |
| bottom end follower as strong as the top one (20 fingers, 100 source units, 0.36 mW more) | 3.7 | 4, 123 | not run | |
| bottom end as a flipped follower (4 fingers at 100 uA from a current sink, a pfet supplying the node, 2.5 kohm and 1.8 pF at its gate; loop not designed) | see below | 3, 123 to 125 | not run | |

On one comp_fine, 62 fF cancels the differential kick to within 2.6 fC over
the whole range (1.2 fC at a = 0.22 V), and in the channel the repeated
levels then read right. But the caps load the held outputs with 0.9 pF a side,
and they couple the lines' own recovery after a window change back into the
held outputs, against the held signal: in subtha_step, where the window
changes at the hold edge, the falling output still moves 1.2 mV between 5 ns
and the strobe. The held outputs have no room for that load, with or without
a switch in series, and in low-power mode the quarter-current followers take
the coupling worse still. A stronger bottom end follower takes 40% of the
kick off for the power margin that fast mode has left, and the codes do not
change. The flipped-follower sketch moves the ladder's DC, so it has no
20 MS/s reference; against the end of the previous hold it leaves 5.7 mV of
differential kick at the strobe, against 3.6 mV with the stronger follower and
1.9 mV with 62 fF, and its lines still drift from sample to sample, so its
loop would have to be designed before it says anything.

## Ideal ends

To see whether the ends or the ladder between them hold the kick, each end
follower was left driving a copy of its node, and an ideal unity-gain source
copied that node onto the ladder's end through 10 ohm (hand runs of the same
held-level decks at 80 and 20 MS/s in fast mode, tt, 2026-12-22 01:48 to
01:57 UTC, on a scratch worktree of 2cfd2d8, 8 CPU-minutes a run). At the
80 MS/s strobe the references then lie 0.24 mV outward of the 20 MS/s run at
-/+0.449 V (5.9 mV with the real followers) and 1.6 to 1.7 mV at -/+0.19 V,
whose lines sit in the ladder's middle, and the repeated levels read 3 and
124 (codes 4 3 3 3 3, 124 124 124 124 125, 89 89 89, 38 38 38). The same
pair of runs with 50 and 150 ohm in place of 10 ohm (02:00 to 02:12 UTC,
8 to 11 CPU-minutes a run, eight runs side by side):

| Ideal ends through | Outward at -0.449 V, +0.449 V (mV) | at +0.19 V, -0.19 V (mV) | Repeated levels |
|---|---|---|---|
| 10 ohm | 0.24, 0.24 | 1.68, 1.58 | 3, 124 |
| 50 ohm | 0.55, 0.56 | 1.79, 1.68 | 3, 124 |
| 150 ohm | 1.70, 1.72 | 2.01, 1.89 | 3, 124 |
| the end followers of C4 (1/gm about 250 and 420 ohm) | 5.3, 5.9 | 3.0, 2.5 | 4, 123 |

Each figure is the mean excess of the fifteen differential references over
the 20 MS/s run with the same ends, at the third sample of each full-scale
level, the second at +0.19 V and the third at -0.19 V. The row of C4 is from
the first pair of runs and was read on three of the fifteen lines (RFP1 -
RFN1, RFP8 - RFN8, RFP15 - RFN15), not their mean.

The ends' impedance is what holds the kick at full scale, and an end that
behaves as 150 ohm or less at the strobe is enough there; the ladder's middle
keeps about 2 mV whatever the ends do.

## Fast or slow: which part of the ends' impedance

Two more studies, not designs, on scratch worktrees of the design of C6 with
the held-level deck above (`signoff sim ... convert --corner tt`, 2026-12-22
06:53 to 07:10 UTC, three runs each side by side, about 12 CPU-minutes a
run). Copies of the two end followers drive unloaded nodes, and an ideal
unity-gain source copies each onto its ladder end through:

| Path | Codes at 27 C | at -40 C | at 85 C |
|---|---|---|---|
| 10 ohm and 100 nF (stiff from about 0.2 MHz up, no DC) | 3 3 3 3 3, 124 124 124 124 124, 89 89 89, 38 38 38 | 3 3 3 3 3, 124 125 125 125 125, 89 89 89, 39 38 38 | 0 and 127 throughout |
| 10 ohm and 10 uH (stiff at DC, about 5 kohm at 80 MHz) | 5 5 5 4 4, 122 122 123 123 123, 88 89 89, 38 39 39 | 6 5 5 5 5, 122 123 123 123 124 | 8 7 7 6 5, 122 121 121 122 122 |

With the fast path the repeated levels read right at 27 C, as they do with
the ideal ends of the table above; at 85 C the ladder's span at the start of
the run was 10% short (end nodes 1.1425 and 0.6750 V against 1.226 and 0.711 V
at 27 C), which the 100 nF then held for the whole run, so that run says
nothing about the kick. The inductive path made things worse: each window
change swings the ends by up to 100 mV against the inductors (end_bot
0.697 V at 40 ns, 0.800 V at 100 ns at 27 C). So what the codes need is an
end that is stiff over the tens of nanoseconds between a hold edge and the
strobe; a DC correction alone does not stand in for it.

A first sketch of such an end, on a lumped stand-in (bottom end only: the
end node with 1.5 pF, 200 ohm to 5 pF for the selected lines, 2.4 kohm to an
ideal top, a 207 uA leg; 300 fC drawn at each hold edge and 500 fC returned
at each return to track, 12.5 ns period; ngspice, tt, 2026-12-22 05:15 to
07:20 UTC, seconds a run, scripts not kept). A super source follower (the
follower's drain into a current sink, whose node drives an nfet_01v8_lvt
that shunts the end, 2 to 3 kohm and 1 to 2 pF from that node to VSS, 300 uA
in all as the bottom follower draws now) leaves 0.1 to 0.7 mV at the strobe
against 7.7 mV for the bottom follower of C6, with 82 to 94 ohm at 1 MHz and
120 to 170 ohm at 30 to 100 MHz. But it puts the end 25 to 42 mV above the
follower's level: its follower device's drain sits at the shunt's gate,
0.50 to 0.56 V, so the device runs with 0.2 V across it, near triode, where
the signal followers have about 0.7 V. Its level would have to be set by
something that tracks the signal followers (the plain follower, with the
helper's DC current servoed to zero, is one way), and its loop designed at
every corner, before it can go into the ladder.

## State

Nothing was kept; the design is that of C4 (and of C6, which repeats its
figures). A shorter span in fast mode only (attempt 5 in
doc/notes/ramp-and-convert-attempts.md) made the repeated levels and the ramp
read right at tt but moved convert's alternating levels outward, so the
compression depends on the inputs' history and cannot be trimmed out. The
cause of the fast mode's gain loss is known: charge that the fine
preamplifiers' reference devices draw at every hold edge, which the ladder's
low end has not given back by the strobe. With ideal ends the fast mode's
compression is gone at full scale, so the fix is ends that are stiffer at the
strobe without more current (for instance an end buffer with local feedback,
whose output impedance falls by its loop gain, designed with its loop and the
legs' loops together), or a cancellation from a node that the held outputs do
not carry. Both change the plan, and neither fitted in the time this attempt
had. The fast stand-in above (10 ohm and 100 nF) says that an end stiff over
the tens of nanoseconds before the strobe is what is needed.
