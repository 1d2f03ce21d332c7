# Where a whole-channel run spends its time

The first landed channel took 17.6 CPU-minutes for convert and 85.6 for ramp80
at tt, and ramp80 and ramp20 at ss never finished within their 90 minutes.

## Split

The split was measured on the landed schematic at tt with the first 50 ns of
convert and `rusage all` (KLU, one thread, the deck and cells that `signoff
sim` wrote, run by hand). Each variant replaced one part of the channel for
the measurement only.

| Variant | Expansion and parsing (s) | Transient (s) | Accepted / rejected points | Iterations |
|---|---|---|---|---|
| landed channel | 111 + 35 | 35 | 877 / 240 | 4394 |
| selector's 960 gates replaced by 30 resistors | 46 + 14 | 21 | 936 / 279 | 4852 |
| comp_fine replaced by its input capacitance | 71 + 25 | 31 | 845 / 235 | 4238 |
| comp_coarse replaced by its input capacitance | 72 + 25 | 27 | 765 / 201 | 3755 |
| ladder resistors as plain resistors | 102 + 27 | 32 | 880 / 244 | 4402 |
| merge and its bridges removed | 108 + 31 | 22 | 475 / 83 | 2624 |

Of the transient, device load took about 72%, factor 14% and solve 3%.
Expansion costs about 45 ms for each MOS instance, because each one copies
its model's 40 to 48 binned cards with their expressions; the selector was
60 s of it.

The merge removed half of the time points. A second set of 50 ns runs showed
that any single XSPICE instance had the same effect (one adc_bridge on RST_N
alone gave 866 accepted points), whatever its events. The cause is in ngspice
itself: when a circuit holds any XSPICE A device, ngspice lowers trtol from 7
to 1 for the whole circuit, and prints "Reducing trtol to 1 for xspice 'A'
devices" in every log. The control variable xtrtol overrides it. On the first
150 ns of convert (which include conversions) the transient took 196 s at
trtol 1 and 102 s with `set xtrtol=7`, against 103 s without the merge.

## Changes

- The whole-channel decks set `xtrtol=7` before the transient, which gives
  the channel the same truncation tolerance as a circuit without the merge.
  This is a simulator setting, so it is kept only because convert gives the
  same codes at every corner and temperature of convert_pvt, and ramp80 the
  same codes at tt, with and without it (comparison below).
- The fine reference selector was rotated (tap i feeds comparator i mod 15 +
  1), which is a design change: 540 gates instead of 960 (see
  doc/architecture.rst).

## Result

convert at tt took 5.6 to 6.6 CPU-minutes for each of its three temperatures
after both changes, on the design of that moment (run of 2026-12-21, 06:13 UTC,
`signoff sim signoff/fletsub.toml convert --corner tt`).
