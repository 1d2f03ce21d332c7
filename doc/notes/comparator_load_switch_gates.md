# Load switch gates and the first time step

The first version of the switched loads drove both load switches of a comparator from one inverter on SPEED. In mismatch runs at tt in fast mode, fine_offset stopped with "Timestep too small" within the first 5 ps in 8 of 40 samples and coarse_offset in 24 of 40 (the low-power benches in 3 and 13 of 40). The old cells ran every sample of the same benches.

## What was run

The failing samples were rerun by hand with ngspice on the decks of the run folders. They fail only in the HSPICE compatibility mode that the `signoff sim` runs select (`ngbehavior=hsa`; `hs` alone also fails, `a`, `ps` and `lt` run). The 40 coarse samples were then rerun for each variant of the cell:

| Gate node of the two switches | Failed runs of 40 |
|---|---|
| one inverter, one node (first version) | 20 |
| one node, inverter with l=0.5 | 22 |
| one node, switch of w=1, w=40, l=0.25, lvt or hvt | 7 to 26 |
| one node, held by a 1 kohm resistor or a divider instead of the inverter | 24, 27 |
| one inverter feeding each gate through its own 93 kohm and 8 fF | 22 |
| tied to VSS, inverter left without a load | 0 |
| switch replaced by a 400 ohm resistor | 0 |
| switch carries no load current | 0 |
| one node per switch, each held by its own 1 kohm resistor | 0 |
| one inverter per switch (the cells now) | 0 |

Adding devices changes which mismatch draw each device gets, so single samples were not compared across variants, only the count of failures. With one inverter per switch every mismatch run since has finished: 40 samples of each offset bench at tt and ss in both modes and at ff in fast mode.

## Still open

The cells are numerically fragile in this simulator, and which deck fails looks arbitrary. comp_kick, which has no mismatch, stopped in the first femtoseconds with the new cells at ss in both modes and at ff in low-power mode while it still had an unused 0 V ammeter in series with the coarse VRP. With that ammeter removed, it ran at every corner in both modes in under 3 s. On the failing decks, setting the switch gates to an ideal level, or holding them with a resistor, made them run. Other drives were tried on these decks and on the 40 coarse samples: a larger inverter, a resistor and capacitor between inverter and gate, a capacitor on the gate. Each passed some decks and failed others, and which one passed changed with the resistor value, so none of them was kept. Only `.option bypass=1` made every deck run, and it moved the kick figure by 1.5%, so it was not used. The cause inside the simulator was not found.

The whole channel was checked for the same failure with shortened copies of convert (40 ns, fast mode) and ramp20 (160 ns, low-power mode) at tt, ss and ff, kept outside the repository. All six started and ran to the end.

The low-power offset runs at ff are slow. Their samples take about 100,000 time points against about 31,000 for a nominal run, and about 9 minutes each.
