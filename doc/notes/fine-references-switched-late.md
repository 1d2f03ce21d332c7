# Fine references switched late at ss, 1.71 V, 85 C

## Symptom

At slow transistors, VDDA = VDDD = 1.71 V, 85 C (resistors and capacitors
high, as at ss) the whole channel missed two rows with the fine equalizer in
place: the subTHA's held output stood more than 2 mV from its settled value
5 ns after the hold edge (2.27 mV in B47 below), and ramp80 read input code 7, the first sample
after the coarse code changes, as 9, 1.11 LSB from the fitted line (1 LSB
limit). Both were read only at the locked corners before, where ss is at
-40 C.

The bench subtha_select now shows it: subtha_step's four holds on the
channel's own front (biasgen, extracted subTHA, cfollow, refladder, coarse
bank, fine bank of extracted comp_fine, ctrl_phase), with the ladder's
selector driven by the coarse bank's decisions, 40 ps time step. Its row
subtha_settling_select holds 2 mV at both ends of the temperature range of
every corner. B47 = `signoff sim signoff/fletsub.toml subtha_select --corner
ss --at temp=85` on the design as it stands (2026-12-24, 04:13 to 04:32 UTC,
18.5 CPU-minutes): 2.27 mV with the next sample of the other sign, 1.85 mV
with it equal. subtha_step, which switches the selector from ideal sources at
q2 + 0.5 ns, read 1.72 mV at ss, -40 C and was not run at 85 C in the channel.

## Cause

P7, probe copies of the subtha_select deck at ss, 1.71 V, 85 C with the clock
stopped after the hold edge of a full-scale step from sub-range 15 to 0 and
inner nodes saved (2026-12-24, 04:29 to 06:40 UTC, about 7 CPU-minutes each).
Times are after the CK2X edge at q2:

| Event | Time |
|---|---|
| CKC (flip-flop in ctrl_phase, then an inverter) | 0.61 ns |
| coarse decisions THC | 1.68 to 1.77 ns |
| selector enables (bubble filter, NOR, two drivers) | 2.20 to 2.56 ns |
| subTHA hold edge | 3.6 ns |
| fine strobe | 9.4 ns |

The jump moves every fine line by about 0.45 V. The lines that rise draw
their charge from the top of the ladder and the lines that fall dump theirs at
the bottom; at the hold edge the top end stood 92 mV low and the bottom end
82 mV high. The end followers are PMOS source followers, which sink fast and
source only their current source's current, so the top end came back with a
time constant of about 2 ns: 5 ns after the hold edge it was still 3.8 mV low,
the fifteen RFN lines 6 to 8 mV low and the held output 1.96 mV from its
settled value (through the fine preamplifiers' inputs); at the fine strobe the
worst fine threshold was 6.8 mV off. The selector switched only 1.1 ns before
the hold edge.

The same decks with one change each (first column the probe's variant):

| Variant | THC (ns) | Enables (ns) | Held output 5 ns after the hold edge (mV) | Worst fine threshold at q1 (mV) |
|---|---|---|---|---|
| design before | 1.68-1.77 | 2.20-2.56 | -1.96 | 6.82 |
| coarse bank strobed by a copy of the phase generator on a CK2X 0.5 ns early | 1.10-1.21 | 1.62-1.99 | -0.92 | 0.78 |
| selector pmos at taps 72 and up 10 um wide instead of 5 | 1.68-1.77 | 2.25-2.58 | -2.32 | 9.28 |
| top end source of 150 units instead of 100 | | | -2.02 | 10.19 |
| decoder devices twice as wide | 1.72-1.83 | 2.15-2.55 | -1.98 | 7.06 |
| coarse SR latch twice as wide | 1.67-1.77 | 2.16-2.49 | -1.83 | 6.07 |
| both, and the bank's clock buffer twice as wide | 1.55-1.65 | 1.94-2.28 | -1.52 | 3.98 |
| the same with latch output inverters of 2/0.15 um pmos and 0.5/0.15 um nmos | 1.36-1.44 | 1.74-2.08 | -1.16 | 1.88 |
| bank strobe from CK2X gated by CKF | 0.94-1.07 | 1.47-1.84 | -0.66 | 0.71 |
| the same with the output inverters (attempt 2) | 0.80-0.90 | 1.32-1.68 | -0.47 | 1.68 |

So the residual follows the instant at which the selector switches; more
capacitance on the lines (wider gates) or a stronger top source made it worse.
A probe of the ramp's case (sub-range 0 to 1 at code 7 after codes 4 to 6,
stopped after its hold edge) gave a worst fine threshold at q1 of 13.10 mV
before and 12.11 mV with attempt 2, against the value 40 ns later; most
of it recurs at every sample with the clock running, so that probe only ranks
variants.

## Attempts

1. Wider logic in the path (probe only): the decoder's gates, the coarse SR
   latch and the bank's clock buffer twice as wide moved the enables 0.28 ns
   earlier and the held output's error from 1.96 to 1.52 mV (table above).
   Not built: each adds switched capacitance in low-power mode, where
   power20_sine has 8 uW of margin (an estimate from their sizes, not run).
2. The coarse bank strobed by CK2X itself, gated by CKF (high from q1 to q3)
   in a NAND gate where its first clock inverter was, so the strobe rose one
   gate pair after the q2 edge instead of after the flip-flop that makes
   CKC; and comp_coarse's latch output inverters 2/0.15 um pmos over
   0.5/0.15 um nmos instead of 1/0.3 um each. The subTHA, the fine bank and
   the merge kept CKC.
   - B48 = `signoff sim signoff/fletsub.toml subtha_select --corner tt,ss,ff
     --at temp=-40,85 -j 6` (05:07 to 05:38 UTC): subtha_settling_select met
     at all six points, 0.97 / 0.62 mV at tt -40 / 85 C, 0.39 / 0.80 at ss,
     1.37 / 1.36 at ff.
   - B50 = `signoff sim flow/temperature.toml ramp80 --corner ss --at
     temp=85` (05:07 to 05:51 UTC, 44 CPU-minutes): 1.11 LSB, code 7 still
     read as 9.
   - P7 ramp probe (codes 4 to 8 against code 7 held, clock running, read at
     the fine strobe of code 7): the fine thresholds stood 1.18 to 1.33 mV
     below their held values, against 1.86 to 2.09 mV before.
   - B51 = `signoff sim flow/crossed.toml comp_decide comp_decide_lp` at the
     locked corners and the five crossings (05:45 UTC): coarse decisions
     0.51 / 0.77 / 0.42 ns at tt / ss / ff (0.67 / 0.95 / 0.54 before);
     comp_coarse still decides wrong at ss_hot and ff_rc_high in fast mode.
   - B49 = `signoff run signoff/fletsub.toml` on the same circuit (05:39 UTC,
     stopped after its channel runs at 06:40 when the attempt was dropped):
     ramp80 0.67 / 0.67 / 0.76 LSB at tt / ss / ff, power20_sine 2.4924 mW,
     but ramp20 at ss 2 LSB (0.80 before) and at ff 1.00019 (0.98), convert
     at tt, -40 C 1.45 LSB (0.0001) and at tt, 85 C 1.31 (0.92),
     reference_settling 54.7 mV (4.04; on the jump to sub-range 15, not
     split), coarse_disturb 2 wrong at ff (1) and
     coarse_disturb_lp 2 at tt (0).
   Not kept: it moved rows that held, which were not split further.
3. The coarse comparators' reference inputs behind 10 kohm and 30 kohm from
   their ladder taps, on top of attempt 2 (ramp probe): 1.19 to 1.35 and
   1.13 to 1.28 mV, no change. The coarse inputs' capacitance on the ladder
   is not what holds the references back.

Two more probes of the ramp's case point at the ladder's ends: 1 nF on each
end node (end_top, end_bot) left 0.00 to 0.01 mV, so the ends' recovery sets
the residual; 90 instead of 60 bottom source units read 0.02 mV only because
the bottom end rose 53 mV and the sub-range changed at an earlier code, which
is no fix.

## State

Both rows stay pending as unmet after three attempts. subtha_settling_select
reads 2.27 mV at ss, 85 C on the design as it stands (B47, and C15 =
`.ci/run` on a clean clone of 3f37a67, 06:41 to 07:57 UTC); C15 reads 0.76 /
1.00 mV at tt -40 / 85 C, 1.30 at ss -40 C and 0.88 / 0.64 at ff. ramp80_temperature: B52 = `make ramp80-temperature` on 5ab330f (08:00 to
08:48 UTC, six runs, 30 to 44 CPU-minutes each) reads 1.18 / 0.64 LSB at tt
-40 / 85 C, 0.91 / 1.53 at ss and 1.35 / 0.65 at ff. At ss, 85 C the pattern
differs from B50's (1.11 LSB on attempt 2's circuit, code 7 read as 9): the
fitted gain is 0.976 against 0.984, and codes 20 to 40 and 110 to 126 lie 1.0
to 1.5 LSB below the line. None of the three misses was split. The circuit is
as it was before the bench was written.
