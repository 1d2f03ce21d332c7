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
| subtha | 6,234 um2 | DRC clean, LVS match, subtha_settling on the extracted cell (`signoff/subtha.toml`) |
| comp_fine | 1,832 um2 (24.25 x 75.5 um, pitch 24 um) | DRC clean, LVS match, fine_decision on the extracted cell (`signoff/comp_fine.toml`) |
| fine_pair | two comp_fine abutted | DRC clean with the kit's KLayout deck; not run through Magic DRC or LVS |

![subTHA layout](doc/subtha_layout.png)

## Results

All figures are from the schematic (no block is drawn yet), with junction areas
and estimated wire loads, from the runs named. Pending rows are listed in
`signoff/pending` with their figures.

Run S1 is `signoff run signoff/fletsub.toml` of 2026-12-20, 22:24 UTC to 00:10 UTC the next day,
on eight cores, with the committed benches and options. Run C1 is `.ci/run` on a
clean clone of the same design (2026-12-21, 00:45 UTC): it gave the same
figures for every row it finished, but ramp80 at tt and ss and ramp20 at every
corner ran past their 90-minute time-out there (ramp80 at ff took 88 minutes
against 81 in S1), so power80 and power20 have no value in C1 and stand on the
pending list with their S1 figures. After `make signoff` the figures of the
run are in `build/signoff/fletsub/report.json`.

| Row | Limit | tt | ss (1.71 V) | ff (1.89 V) | Source | State |
|---|---|---|---|---|---|---|
| convert_tt | ≤ 1 LSB | 0.83 | | | schematic, S1 | met |
| convert_pvt | ≤ 1 LSB | 0.92 at −40 °C, 1.75 at 85 °C | 1.83 at −40 °C, 3.37 at 85 °C | 0.83 at −40 °C, 1.53 at 85 °C | schematic, S1 | pending |
| ramp80_code_error | ≤ 1 LSB | 1.65 (over 90 min in C1) | no value: over 90 min | 1.65 | schematic, S1 and C1 | pending |
| ramp20_code_error | ≤ 1 LSB | 0.0002 (over 90 min in C1) | no value: over 90 min | 0.0002 (over 90 min in C1) | schematic, S1 | pending |
| power80 | ≤ 9.0 mW | 8.79 (no value in C1: time-out) | | | schematic, S1 | met in S1, pending for its run time |
| power20 | ≤ 2.5 mW | 2.58 (no value in C1: time-out) | | | schematic, S1 | pending |
| subtha_settling | ≤ 2 mV | 4.50 | 2.34 | 5.89 | schematic, S1 | pending |
| fine_offset_sigma | ≤ 3 mV | 1.95 (40 samples) | | | schematic, S1 | met |
| bias_startup | ≤ 1000 ns | 398 at −40 °C, 302 at 85 °C | 465, 351 | 333, 258 | schematic, S1 | met |
| model_enob, model_missing_codes, model_agreement | | not built | | | | pending |
| logic_bench, logic_reset, flow_* | | not built | | | | pending |
| tail_headroom (project) | ≥ 100 mV at ff | | | 64.4 (low-power mode; 140 in fast mode) | schematic, S1 | pending |
| source_headroom (project) | ≥ 150 mV at ss | | 337 | | schematic, S1 | met |
| reference_settling (project) | ≤ 1 mV at ss | | 2.66 | | schematic, S1 | pending |
| subtha_gain (project) | ≥ 0.985 | 0.977 | 0.971 | 0.976 | schematic, S1 | pending |
| coarse_settling (project) | ≤ 1 mV | 0.54 | 1.55 | 1.20 | schematic, S1 | pending |
| coarse_offset_sigma (project) | ≤ 2.7 mV | 1.86 (40 samples) | | | schematic, S1 | met |
| sync_skew (project) | 0 failed checks | 0 | | | RTL in Icarus, S1 | met |
| fine_decision, coarse_decision (project) | ≤ 3.125 ns | 0.58, 0.67 | 0.80, 0.95 | 0.46, 0.55 | schematic, S1 | met |
| leg_match (project) | ≤ 5 µA | 1.00 | 0.76 | 1.90 | schematic, S1 | met |
| ladder_common_mode (project) | ≤ 30 mV | 0.78 | 0.40 | 1.69 | schematic, S1 | met |
| legs_stability (project) | ≥ 45° | 86.8 | 86.7 | 86.8 | schematic, S1 | met |

Other figures at tt from S1: power at 80 MS/s 8.79 mW and at 20 MS/s 2.58 mW
(ramp input); ramp20's fitted gain 0.999998 with no clipped sample; subTHA
gain 0.945 after a full-scale step with 0.16 mV of offset; fletsub_core has
2,349 MOS devices (2,809 counting multipliers), 1,200 of them in refladder.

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
