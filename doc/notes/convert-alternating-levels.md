# convert misses with the drawn subTHA

convert holds 16 levels at code centres, alternating across mid-scale, one
sample each, and fits a line through the codes of the first two (-472.7 and
+472.7 mV, codes 3 and 124). With the drawn subTHA simulated extracted it
misses its 1 LSB at most corners, by one-code flips at single levels.

## What the runs show

`signoff sim signoff/fletsub.toml convert` on copies of the working tree,
2026-12-21, extracted subTHA, schematic comp_fine unless named. The figure is
the largest code error after the endpoint fit, in LSB.

| Channel | tt | tt, -40 C | tt, 85 C | ss | ss, 85 C |
|---|---|---|---|---|---|
| schematic subTHA, one end segment | 1.31 | 0.83 | 0.83 | | |
| drawn subTHA, one end segment | 0.96 | 1.53 | 1.67 | 1.37 | 1.67 |
| drawn subTHA, two end segments | 1.69 | 0.92 | 1.00 | 1.84 | 1.69 |

With one end segment the end codes came out as 4 or 5 and 122 or 123, so
the endpoint line itself was a code short at each end. The channel's gain
was g/s = 0.973/0.986, and a code at an end carries half an LSB of
quantization, so a pure gain error of 1.3% already gives up to 0.83 LSB on
this fit. Two end segments (s = 136/140) bring the gain to about 1.00, and
the end codes to 3 or 4 and 123 or 124.

What is left are flips of one code at single levels, of either sign and at
no fixed sub-range, for example code 21 for 22 and 30 for 31 at ss. A flip
means at least half an LSB (3.9 mV) of error at that fine decision. Each
level follows one of the other sign, so every sample jumps across most of
the sub-ranges and brings the fine references from the far end of the
ladder. refsettle leaves 3.8 mV at ss on the real banks after such a jump
(doc/notes/reference-settling.md), which is of the size of the flips.

The subTHA's memory of the previous sample was the first suspect
(doc/notes/layout-subtha-held-offset.md, about 0.7% at ss on the extracted
subTHA). The clamp between the gates sets part of the acquisition time
constant, so the extracted netlist of the ss run was rerun by hand with that
clamp twice and three times as wide:

| Gate clamp width | convert at ss (LSB) |
|---|---|
| 14 um (drawn) | 1.84 |
| 28 um | 1.38 |
| 42 um | 1.83 |

These hand runs lacked the `.spiceinit` that `signoff sim` writes
(`ngbehavior=hsa` among others), so they do not compare exactly with the
first row.

## With comp_fine drawn

Run C2 (drawn subTHA and comp_fine, both extracted, two end segments, end
followers of 20 and 12 fingers) gave 0.0001 LSB at tt, 1.77 at tt -40 C,
0.92 at tt 85 C, 1.77 at ss -40 C, 1.83 at ss 85 C, 1.08 at ff -40 C and
1.31 at ff 85 C. convert_tt is met, convert_pvt is not.

The same decks without `xtrtol=7` (ngspice's trtol back at 1) gave different
codes at six of seven points, and at tt -40 C every level right
(doc/notes/channel-run-time.md). Several of C2's flips are therefore within
the numerical error of the decks, not only of the circuit.

## State

convert_pvt stays pending. Two things have to come first: decks whose codes
do not depend on the truncation tolerance, and a shorter recovery of the fine
references after a sub-range jump (reference_settling). Only then can convert
be judged on the subTHA's memory.
