# ngspice traps met in the refladder benches

- A PWL (and a PULSE) source on THC ended refsettle with "Timestep too small" at exactly tstop when tstop was a multiple of the print step (24.5 ns at 20 ps). The bench stops at 24.55 ns with a 25 ps step.
- In a .control `let`, the character `>` redirects output to a file. Comparisons are written `gt`, and a vector named `lt` cannot be used, because `lt` is the less-than operator.
- A printed vector of several values makes `print` write a table, which signoff does not read. Figures are printed alone as scalars.
