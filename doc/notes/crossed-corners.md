# Crossed corners

Each block's shortest bench was run once at the corner crossings that the
locked set leaves out (`make crossed`, flow/crossed.toml; `signoff sim` on the
design of run C2, 2026-12-21, 13:58 to 14:37 UTC, drawn subTHA and comp_fine
extracted). The locked corners stay as they are.

| Crossing | Process | VDDA | Temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_low_hot | ff | 1.71 V | 85 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 85 C | high |

| Row | Limit | ss_hot | ff_cold | ff_low_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias_startup (-40 C, 85 C) | at most 1000 ns | 423, 391 | 284, 286 | 336, 262 | 340, 253 | 347, 397 |
| tail_headroom | at least 100 mV | 195.8 | 176.7 | 112.5 | 278.2 | **98.4** |
| source_headroom | at least 150 mV | 484.9 | 649.9 | 606.8 | 304.9 | 832.8 |
| reference_settling | at most 1 mV | **3.50** | **5.32** | **2.36** | **3.14** | **59.1** |
| coarse_disturb | 0 wrong | **2** | 0 | **2** | 0 | **2** |
| coarse_settling | at most 1 mV | 0.72 | 0.42 | **1.23** | 0.55 | 0.74 |
| subtha_own_settling | at most 2 mV | 1.38 | 0.11 | 1.10 | 0.39 | 1.92 |
| fine_decision, coarse_decision | at most 2.1 ns, 3.125 ns | 0.97, **wrong decision** | 0.53, 0.48 | 0.72, 0.67 | 0.91, 0.85 | 0.59, **wrong decision** |
| fine_decision_lp, coarse_decision_lp | at most 11.4 ns, 12.5 ns | 0.96, 0.93 | 0.52, 0.48 | 0.70, 0.66 | 0.90, 0.85 | 0.60, 0.57 |
| leg_match | at most 5 uA | 0.74 | 0.93 | 1.51 | 1.16 | 1.02 |
| ladder_common_mode | at most 30 mV | 0.79 | 0.96 | 1.96 | 0.74 | 1.31 |
| legs_stability | at least 45 deg | 87.1 | 86.7 | 86.9 | 87.3 | 86.1 |

Figures in bold miss their limit. The first three rows are of the bias
generator with its low-power core (`signoff sim flow/crossed.toml startup` and
`headroom` at the five crossings, runs B32 and B33, 2026-12-23 07:59 and 08:08
UTC). The decision rows are of the comparators with comp_fine's equalizer (`signoff sim
flow/crossed.toml comp_decide comp_decide_lp`, run B38, 2026-12-23 20:30 UTC; the
low-power runs are read at each crossing's own temperature).
The other rows were not run again.

## What fails

- reference_settling misses at every crossing, as it does at ss. At
  ff_rc_high it leaves 59 mV, twenty times the locked corners' worst. This
  case was not looked into.
- comp_decide gave a wrong 1 mV decision after a 250 mV sample of the other
  sign at ss_hot and ff_rc_high in all four comparators, and comp_decide_lp
  in comp_fine. comp_fine now equalizes its preamplifier outputs from q3 to
  q0 and decides right at every crossing in both modes; comp_coarse still
  decides wrong at those two crossings in fast mode, an error of about 3 mV
  at the input that the redundancy absorbs
  (doc/notes/comparator-equalizer.md).
- tail_headroom misses by 1.6 mV at ff_rc_high, coarse_settling by 0.23 mV
  at ff_low_hot, and coarse_disturb fails where it fails at the locked
  corners.

The fine comparator's case is kept as rows: fine_decision in
signoff/comp_fine.toml and fine_decision_lp and coarse_decision_lp in
signoff/fletsub.toml run at both ends of the temperature range at every
locked corner, which includes ss, 85 C. The other misses are listed for the
work that closes the corners.

At ss, 1.71 V, 85 C (the crossing ss_hot) the whole channel also
misses subtha_settling and ramp80, because the coarse decisions switch the
fine references only 1.1 ns before the hold edge there. Those two are rows
now: subtha_settling_select in signoff/fletsub.toml and ramp80_temperature in
flow/temperature.toml, both at both temperature ends of every locked corner
and both pending (doc/notes/fine-references-switched-late.md).

## Run time

Each bench took the same time as at the locked corners within about 30%
(refsettle 3.0 to 5.6 min, coarse_disturb 5.3 to 7.9 min, the rest under
2.2 min).
