# Whole-channel runs four times over their CPU estimate

The first convert run at tt took about 40 CPU-minutes against the plan's 5 to
9, and ramp80 and ramp20 would have passed their 90-minute time-out. A 60 ns
piece of convert with `rusage all` gave 1119 accepted and 333 rejected time
points, 5.2 Newton iterations a point, 14132 circuit equations and about 50 ms
an iteration: 25 ms to load the devices, 16 ms to factor and 7.5 ms to solve.

Cause: ngspice 45 ran every deck with SPARSE 1.3 ("Using SPARSE 1.3 as Direct
Linear Solver" in each run log). The channel's matrix, with the body and
junction nodes of about 2,800 BSIM4 devices, fills in badly under it, so
factor and solve took as long as the device load.

Fix: the configuration's [spice] options select KLU. The same 25 ns piece
took 61 s with KLU against 129 s with SPARSE 1.3, with nearly the same time
points (267 and 274 accepted). Gear integration was tried as well and was
slower (68 s, 337 accepted points), so the benches keep the trapezoidal rule.
What is left is mostly device load, about 23 ms an iteration.

After run S1 two more settings were measured on the same 60 ns piece of
convert (KLU in every case): device bypass (`bypass=1` in the [spice]
options) took it from 140 s to 121 s, and a 2 ns print step, which is also
ngspice's largest time step, took it to 107 s. A larger Newton limit
(itl4 = 40) changed nothing, so the rejected points are rejected by
truncation error, not by Newton. With both settings convert at tt took 11.7
CPU-minutes alone on the machine and gave the same codes as S1, but a CI run
with them gave 2.80 LSB and a fitted gain of 0.884 at tt, -40 C, where S1
gave 0.92 LSB and 0.992: every code away from mid-scale moved towards it.
That run was stopped, and neither setting was kept, because a solver setting
that moves the answer can't stand in a sign-off bench; which of the two moved
it was not run apart. Device bypass, which skips a device whose terminal
voltages changed by less than the tolerances, is the likelier one, since the
ladder's leg loops and the bias lines move slowly. The benches run with KLU
alone, as in S1.

What is still wrong: with KLU alone the ramps sit at their 90-minute
time-out. In S1 ramp80 and ramp20 at tt took 85.6 and 87.6 minutes and both
ss runs were stopped; in the CI run C1 the same runs were about 8% slower
(ramp80 at ff 88.1 minutes against 81), and only ramp80 at ff finished.
power80 and power20 therefore have no value in CI and stand pending with
their S1 figures. The way out is a cheaper conversion, not a longer time-out:
a selector that does the same with fewer gates, or an ngspice
setting that is shown to leave every code of convert unchanged at all six
corner and temperature pairs.
