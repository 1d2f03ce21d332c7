# ladder_inl's operating points were not all solutions

ladder_inl solves the ladder and selector at DC for sub-ranges 0 and 4, once
for each of 40 mismatch samples. In run C2 it took 45 to 214 s a sample (79
CPU-minutes in all), and signoff noted that an operating point converged only
through ngspice's transient fallback.

## What the runs showed

One sample run by hand with `rusage all` (2026-12-21, 17:25 UTC, the deck of
C2) spent 68 of its 74 s in 6,667 Newton iterations for two DC points: gmin
stepping failed at both, source stepping then converged. In four of the 40
samples source stepping failed too, and ngspice's transient fallback gave the
point.

Those four samples gave a different figure for every way of reaching the
point. Sample 37's quarter-scale error was -0.071 LSB in C2, -0.022 LSB with
gmin stepping skipped, and +0.021 LSB with 100 source steps, each through the
fallback. A dump of every node showed why: the inner nodes of the one-hot
decoder's series stacks (xref.mjp1_1, xref.mjn11_1 and the like) sit between
two devices that are both off, so at DC only leakage sets them, and they came
out 0.02 to 0.15 V apart from run to run; the bias node ibn also differed
between the two points of one run, so the fallback's point was not settled.

## Fix

The bench puts 100 Gohm from every node to ground (`rshunt=1e11`, at most
18 pA, against 200 uA in the ladder) and skips gmin stepping. 39 of the 40
samples then converge by source stepping without the fallback (`signoff sim
signoff/fletsub.toml ladder_inl --samples 40`, 2026-12-21 18:20 UTC). Sample
1, which converged in C2, gives 0.012207 LSB against 0.012152; sample 37
gives -0.00048 LSB whichever shunt of 1 Tohm or 100 Gohm it has. In runs C3 and
C4 a sample took 15 to 23 s, 12.6 and 12.2 CPU-minutes for the 40 against 79
in C2, and ladder_inl_sigma was 0.0169 LSB in both.

Sample 33 still falls back, and gives -0.033 LSB there against +0.002 in C2,
where it converged. With 40 source steps instead of 10 it converged alone,
but in a run of all 40 samples with that setting 23 samples fell back and one
gave -1.66 LSB, so the setting was dropped. The row's figure therefore holds
one sample whose point is the fallback's; the row is met with a wide margin
(0.017 LSB against 0.1) either way, and the bench says so in its header.

The circuit is unchanged; this is the bench's operating-point search.
