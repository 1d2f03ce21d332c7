# Preamplifier memory at hot corners

At ss, 1.71 V, 85 C and at ff, 1.89 V, 85 C, both with high resistors and
capacitors, comp_decide decided the 1 mV input after a 250 mV sample of the
other sign wrongly in all four comparators, and comp_decide_lp did so in
comp_fine. The locked corners passed. Run B34: `signoff sim flow/crossed.toml
comp_decide comp_decide_lp` at the locked corners and the five crossings,
2026-12-23 19:12 UTC, extracted comp_fine, schematic comp_coarse.

## Cause

Probe copies of those decks (P6, 19:13 to 19:25 UTC) read the preamplifier
output difference 50 ps before the strobe, signed so that the right decision
is positive.

| Corner | comp_fine | comp_coarse |
|---|---|---|
| tt | 4.5 mV | 3.4 mV |
| ss (-40 C) | 1.3 mV | 1.9 mV |
| ss, 85 C | -23.4 mV | -7.0 mV |
| ff, 85 C, high resistors | -11.3 mV | -3.4 mV |

A settled 1 mV input gives about 4 to 6 mV. When the latch resets, the input
device of the side that decided low loses its channel charge into its
preamplifier output, which lifts the output to about 0.4 V above VDDA, so the
difference left from the saturated sample grows from 0.79 V to 1.17 V. That
difference then decays with the output time constant, which at 85 C with high
resistors is about 1.3 ns against 0.8 ns at ss, -40 C, and 5 ns is not enough.
In the probe decks an output clamp of two diode-connected nfets halved the
error and 1 uA bleeds on the cascode sources took off a third; an ideal switch
across the outputs for the first 1 ns after the reset removed it.

## Fix

A PMOS switch (0.84/0.15) in each comp_fine pulls the preamplifier outputs
together while EQB is low. The fine bank makes EQB with one NAND gate from CKF
and CKC, low from q3 to q0, the quarter period after the fine latches reset. A
PMOS is used because the outputs sit near 1.3 V, where an nfet with its gate at
VDDA would barely conduct; at ss, -40 C its on-resistance is about 17 kohm,
near the load's, which is still enough within a quarter period. The comparator
benches give EQB from a pulse source with the delay and 1.2 ns edges of the
bank's gate at ss, -40 C. comp_fine's layout has the switch on the axis in the
switch row and EQB as an m2 rail to both edges; DRC and LVS pass.

With the switch, comp_fine decides right at all eight corners in both modes,
in 0.52 to 0.98 ns (B38, `signoff sim flow/crossed.toml comp_decide
comp_decide_lp`, 20:30 UTC). The low-power rows and fine_decision in
signoff/comp_fine.toml now run at both ends of the temperature range at every
corner. In the channel (B40, B41, 20:43 to 21:21 UTC, drawn cells extracted):

| Row | Before (C13, clean-clone CI of the previous design) | With the fine equalizer |
|---|---|---|
| convert at tt, 27 / -40 / 85 C | 0.0001 / 1.77 / 0.917 LSB | 0.917 / 0.0001 / 0.917 LSB |
| convert at ss, -40 / 85 C and ff, -40 / 85 C | 1.77 / 1.83 / 1.08 / 1.31 LSB | 1.77 / 1.69 / 1.62 / 0.84 LSB (B44, 21:38 to 21:56 UTC) |
| ramp80_code_error at tt / ss / ff | 0.906 / 1.238 / 1.071 LSB | 0.638 / 0.906 / 0.654 LSB, met (ss and ff: B45, 21:51 to 22:31 UTC) |
| subtha_settling (subtha_step) at tt / ss / ff | 1.82 / 2.23 / 1.59 mV | 1.55 to 1.72 mV, met |
| subtha_settling (signoff/subtha.toml, ideal taps) at ss, 85 C | 2.35 mV | 0.32 mV, met (B42, 21:23 to 21:33 UTC) |
| ramp20_code_error at tt / ss / ff | 1.0002 / 1.38 / 1.00001 LSB | 1.0002 / 0.80 / 0.98 LSB (B43, 21:23 to 22:14 UTC) |
| power80, power20, power20_sine | 8.619, 2.419, 2.489 mW | 8.635, 2.422, 2.492 mW |
| coarse_reference_kick at tt / ss / ff | 1.64 / 2.03 / 1.40 mV | 2.70 / 2.22 / 2.68 mV |
| reference_settling at ss | 3.80 mV | 4.04 mV |

Both subTHA settling rows, unmet after three attempts on the subTHA itself,
now hold with the subTHA unchanged: subtha_step at the locked corners and
signoff/subtha.toml at both temperature ends of every corner. With the
selector driven by the coarse bank's own decisions the held output still
misses at ss, 1.71 V, 85 C (doc/notes/fine-references-switched-late.md). So the
falling output was most likely held up after the hold edge by the fine bank's
saturated preamplifiers recovering through the input pairs' capacitance; no
run of its own split this.

The release at q0 now swings the saturated fine preamplifiers' outputs a
quarter period later than before, and their kick into the fine references
reaches the coarse taps 6.25 ns before the coarse strobe instead of 9.4 ns,
which is the likely cause of the larger coarse_reference_kick (not split).

## The coarse bank

The same switch in comp_coarse, with EQB low from q0 to q1, also mended the
coarse decisions at the two crossings (B35, 19:31 to 19:52 UTC), but its release
at q1 kicks the continuous follower a quarter period before the coarse strobe
and coarse_settling rose to 1.39 mV at ss (0.36 before). A pulse of about 2 ns
from an RC delay line gave 1.96 mV (B37, worktree, 20:08 to 20:20 UTC). Neither
was kept, so comp_coarse has no equalizer and still decides 1 mV wrongly after
250 mV of the other sign at ss, 85 C and at ff, 85 C with high resistors. The
error there is about 2 to 3 mV at the input, which the redundancy's 4.5 mV
of margin absorbs (doc/architecture.rst, redundancy budget).
