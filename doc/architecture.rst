Architecture
============

fletsub is a 7-bit two-step sub-ranging ADC channel in sky130 (1.8 V devices).
It converts a differential input that a front-end track-and-hold holds for a
full sample period, at 80 MS/s in fast mode or 20 MS/s in low-power mode,
chosen by the static pin SPEED. A 4-bit coarse bank picks one of 16 sub-ranges
of a resistor ladder, and a 4-bit fine bank with one bit of redundancy resolves
the subTHA's held sample against that sub-range. The subTHA holds a quarter
period after the coarse bank strobes, so coarse encoding and fine
amplification take two adjacent quarter periods.

::

   INP,INN --+--> subtha --(held, inverted)--> fine_bank: 15 x comp_fine --> THF[15:1]
   (100 ohm) |      ^ TRK, CKC                      ^ RFP/RFN[15:1]        ^ CKF
             |                                      |
             +--> cfollow --> coarse_bank: 15 x comp_coarse --> THC[15:1] --> refladder
                                 ^ RCP/RCN[15:1], CKC             (ladder, end followers, legs,
   VREFT, VREFB, VCM                                               bubble filter, selector)
   SPEED --> biasgen --> IBP, IBN to every block; SPEED to every follower and comparator
   CK2X, SYNC, RST_N --> ctrl_phase (CKC, TRK, CKF); ctrl_merge (THC, THF --> D[6:0])

This document is the project's plan. It started from the reviewed plan of the
channel and records every change made since, with its reason, in the last
section.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 8 77

   * - Pin
     - Dir
     - Description
   * - INP, INN
     - in
     - input, 0.30 V common mode, 0.05 to 0.55 V each side at full scale
       (1.0 Vpp differential, 1 LSB = 7.8125 mV)
   * - VREFT, VREFB
     - in
     - ladder ends at the input's level, 0.5656 V and 0.0344 V (140 segments
       of 3.794 mV, so taps -4 to 132 step by g times half an LSB)
   * - VCM
     - in
     - 0.30 V, the subTHA's clamp and hold level
   * - CK2X
     - in
     - clock at twice the sample rate, 50% duty (160 MHz or 40 MHz)
   * - SYNC
     - in
     - high for one CK2X period from q0 of a sample; sampled on the falling
       CK2X edge at q1, so it may arrive up to 2.8 ns early or late at
       80 MS/s (T/4 less setup and hold)
   * - RST_N
     - in
     - reset of the logic, active low
   * - SPEED
     - in
     - static: 1 selects 80 MS/s, 0 selects 20 MS/s with every bias current
       divided by four
   * - D[6:0]
     - out
     - output code, straight binary, registered on the rising CK2X edge at
       q0, two periods after its sample
   * - VDDA, VDDD, VSS
     - supply
     - 1.71 to 1.89 V analog and logic supplies, one ground

Signal plan
-----------

Thresholds are differential. Comparator k of either bank compares
(INP_s - INN_s) with (tap i - tap 128-i), where tap i lies i half-LSB steps
above tap 0. Taps run from -4 to 132, so the fine bank can look 4 LSB past
either end of full scale. Both banks use NMOS differential-difference
preamplifiers whose two pairs each compare one signal with one tap (INP with
tap i, INN with tap 128-i). The signal and the ladder reach the preamplifiers
through pfet_01v8_lvt source followers of one finger design (W = 11.2 um,
L = 0.7 um, 25 uA a finger in fast mode), so the followers' level shift
cancels against the ladder at every corner.

Every follower is drawn as two equal halves, and in low-power mode one half
has its drain opened by an nfet_01v8 switch on SPEED, so the remaining half
carries the quarter current at half the finger density of fast mode. Quarter
sections would keep the density, but one section's mismatch doubled the
low-power follower offset (12.15 mV against 7.76 mV, 3 sigma), so halves were
kept. The shift is smaller in low-power mode, and tail_headroom is judged in
both modes.

The ladder current does not scale with SPEED. It reaches the ladder through
compensation legs copied from a res_high_po replica of the ladder, so the end
followers carry only their own current. The residual common-mode difference
between signal and ladder must stay below 30 mV at every corner and mode,
and each preamplifier pair must keep half its gm across +-60 mV. The written
margins are at least 100 mV across each preamplifier tail with its gate at
tap -4 (ff, 85 C) and at least 150 mV across each follower current source
with its output at tap 132 (ss, -40 C, 1.71 V), in both modes.

The subTHA samples on its bottom plate. While acquiring, the input switch
drives the lower plate of C_H and a clamp holds the upper plate, the
follower's gate, at VCM. At the hold edge the clamp opens and sets the
sampling instant, the input switch opens after it, and a hold switch returns
the lower plate to VCM. The gate settles at VCM - g(V_in - VCM) with
g = C_H/(C_H + C_gate), so the output is inverted (the fine bank's positive
input comes from the INN side). g is about 0.973 on the drawn subTHA.

The fine path sees the input through g and the coarse path does not. The end
followers therefore drive the ladder through two extra segments at each end,
so taps -4 to 132 span 136/140 of VREFT - VREFB and the fine thresholds shrink
with the held signal. Coarse threshold j sits at tap 64 + (8j - 64)/G with
G = 0.970, rounded to the nearest tap and away from mid-scale on a tie
(taps 6, 15, 23, 31, 39, 48, 56, 64, 72, 80, 89, 97, 105, 113 and 122), so
each sub-range boundary falls within half a tap of 8j as the fine bank sees
it.

Fine references and the selector
--------------------------------

In sub-range C (0 to 15) the fine bank compares with the 15 taps 8C-3 to
8C+11. Tap i always feeds fine comparator (i mod 15) + 1, whose RFP line it
joins through one lvt transmission gate; tap 128-i joins the same comparator's
RFN line through a second gate. Any 15 adjacent taps meet each comparator
exactly once, so the fine thermometer of every sub-range holds the same set of
thresholds, in a rotated order. The merge counts its ones and never needs the
order. Taps -3 to 131 need 135 gates a side, and each line carries 9 of them.

Windows of neighbouring sub-ranges overlap by 7 taps. Tap 8C+4 belongs to
sub-range C alone (taps -3 to 4 to sub-range 0, 124 to 131 to sub-range 15),
and taps 8C+5 to 8C+11 to C and C+1. The decoder first filters the coarse
thermometer with a majority of three neighbours, T'(k) = maj(T(k-1), T(k),
T(k+1)) with T(0) = 1 and T(16) = 0, which removes any lone bubble. It then
switches tap 8C+4 on one_C = T'(C) and not T'(C+1), and taps 8C+5 to 8C+11 on
two_C = T'(C) and not T'(C+2). For a clean T' exactly one window is on.

The merge forms the coarse code C by the same rule, the ones count of T', so
that a single bubble gives the decoder and the merge the same sub-range.

Timing
------

Quarters of the sample period T are q0 to q3 (CK2X rises at q0 and q2 and
falls at q1 and q3). T/4 is 3.125 ns in fast mode and 12.5 ns in low-power
mode.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Event
     - Edge
     - Condition
   * - front end presents sample n
     - q0
     - 200 ps edge through 100 ohm
   * - coarse strobe CKC rises, coarse latches decide
     - q2
     - continuous follower settled to 1 mV, T/2 after the input step
   * - subTHA returns to track: clamp closes, hold switch opens, input switch
       closes
     - q2 + d, d about 0.4 ns (tt) from CKC inside the subTHA
     - after the coarse latches have decided, so the outputs' return to reset
       kicks the ladder only after the coarse strobe
   * - decoder switches the fine references
     - q2 + t_c + t_dec
     - references within 1 mV of their taps by q1 of the next period
   * - subTHA hold edge (TRK falls); fine latches reset and fine
       preamplifier outputs are equalized until q0
     - q3
     - C_H has acquired from q2 + d
   * - fine strobe CKF rises
     - q1 of period n+1
     - subTHA output within 2 mV, 5 ns after the hold edge (fast mode)
   * - merge captures THC / THF
     - q1 / q2 of period n+1
     - D[6:0] registered at q0 of period n+2 (latency two periods)

CKC, TRK and CKF come from flip-flops on both CK2X edges in ctrl_phase. SYNC is
sampled at q1 and loads the divider at q2, so q0 is the front end's sample
boundary whatever edge RST_N was released on. The sample delay d and the
ordering of the subTHA's switches are made by gates inside the subTHA. Both
StrongARM banks hold their decisions in SR latches through their reset phase.
The fine bank forms its equalizer phase EQB from CKF and CKC with one NAND
gate, so EQB is low from q3 to q0, the quarter period after the fine latches
reset. A PMOS switch in every comp_fine then pulls the preamplifier outputs
together, which clears the previous sample's overdrive and the latch's reset
kick before the preamplifier amplifies the held sample from q0 to q1. The
coarse bank has no equalizer (doc/notes/comparator-equalizer.md).

Blocks
------

Every block is one hand-written SPICE subcircuit in cells/ (refladder is
written by fletsub/gen_refladder.py), sized from gm/ID and delay tables
computed in Python. Currents are for fast mode at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 14 30 14 42

   * - Block
     - Ports
     - Current
     - Budget
   * - subtha
     - INP INN VCM TRK CKC SPEED OUTP OUTN IBP VDDA VSS
     - 2 x 575 uA at most
     - within 2 mV 5 ns after the hold edge with the fine bank as load;
       g at least 0.985; pedestal and offset under 3 mV
   * - cfollow
     - INP INN SPEED OUTP OUTN IBP VDDA VSS
     - 2 x 300 uA
     - settles to 1 mV in T/2 into the coarse bank
   * - refladder
     - VREFT VREFB THC[15:1] RCP/RCN[15:1] RFP/RFN[15:1] IBP IBN SPEED VDDA
       VDDD VSS
     - end followers + ladder
     - res_high_po ladder of 136 tap segments and two end segments at each
       end, at 150 to 250 uA; fine references
       within 1 mV by the fine strobe after a jump from sub-range 0 to 15
       and back at ss, -40 C, in both modes; reference error from mismatch
       under 0.1 LSB (1 sigma)
   * - comp_coarse
     - VIP VIN VRP VRN CKC SPEED Q QB IBN VDDA VSS
     - 2 x 15 uA
     - offset sigma at most 2.7 mV in both modes; decides 1 mV within T/4
   * - comp_fine
     - VIP VIN VRP VRN CKF EQB SPEED Q QB IBN VDDA VSS
     - 2 x 30 uA
     - offset sigma at most 2.3 mV designed (3 mV specified) in both modes;
       decides 1 mV within T/4
   * - biasgen
     - SPEED IBP IBN VDDA VSS
     - 100 uA
     - self-biased cascode constant-gm core with a start-up branch; outputs
       switch by four with SPEED; in low-power mode a quarter-size copy of
       the core replaces it; settles within 1 us of power-up; the ladder ends
       settle later, through the legs loops

The comparators' preamplifier loads follow SPEED: a load segment is shorted in
fast mode and adds three times the load in low-power mode, so preamplifier
gain and output common mode are the same in both modes and the latch offset
stays divided by that gain.

Redundancy must absorb every coarse-to-fine disagreement within +-4 LSB
(31 mV): 8 mV coarse offset (3 sigma), 7.5 mV subTHA gain loss at full scale,
7 mV follower mismatch, 3 mV subTHA pedestal and 1 mV coarse settling, 26.5 mV
in all.

Power at the typical corner is at most 9 mW in fast mode and 2.5 mW in
low-power mode, including the ladder current, which does not scale.

Logic
-----

ctrl is synthesizable SystemVerilog. The phase generator derives CKC, TRK and
CKF from both CK2X edges and is reset by RST_N. The merge captures THC and
THF, filters THC with the decoder's majority rule, counts the ones of both
words, forms D = 8C + F - 4 clamped to 0..127 and registers it. In the
transistor benches the phase generator is the Yosys netlist on
sky130_fd_sc_hd cells at transistor level, and the merge runs from the same
RTL through ngspice's d_cosim with Icarus.

Verification
------------

Code errors are taken after a straight line through the first and last
samples whose codes lie inside 1..126. Power is the mean of every supply's and
reference's delivered power over the converted samples. Benches feed INP and
INN as held staircases through 100 ohm with 200 ps edges, CK2X through 50 ohm
with 100 ps edges, and the references through 50 ohm, and load each block with
its next stage.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Bench
     - What it runs
     - Rows
   * - convert
     - whole channel, 80 MS/s, reset on the wrong edge, SYNC, 16 held levels
       alternating across mid-scale after 4 warm-up samples
     - convert_tt, convert_pvt
   * - ramp80, ramp20
     - whole channel, 128-sample full-scale ramp in each mode; ramp80 also at
       both ends of the temperature range of every corner, outside CI
       (flow/temperature.toml)
     - ramp80_code_error, power80, ramp20_code_error, power20,
       ramp80_temperature
   * - sine20
     - whole channel, 20 MS/s low-power mode, 16 samples of a held full-scale
       sine of 29 cycles in 64 at code centres, so the sub-range changes at
       nearly every sample
     - power20_sine
   * - subtha_step
     - subTHA with the phase generator, refladder and the fine bank, full-scale
       steps with the next sample of the other sign or equal, each hold read
       5 ns after its edge against its settled value (a second run whose clock
       stops after that hold edge)
     - subtha_settling, subtha_gain
   * - subtha_select
     - the same four holds on the analog channel without the merge, the
       selector driven by the coarse bank's own decisions, at both ends of
       the temperature range of every corner
     - subtha_settling_select
   * - refsettle, refsettle_lp
     - the analog channel without the merge: real subTHA, followers, banks and
       ladder, sub-range jumps 0 to 15 and back, fine lines against their
       quiet taps at the fine strobe
     - reference_settling, reference_settling_lp
   * - coarse_kick
     - the analog channel with the sub-range held at 1: coarse taps at the
       coarse strobe after a -0.45 V held sample against a quiet strobe
     - coarse_reference_kick
   * - coarse_settle
     - subTHA and cfollow on the same input, real coarse bank
     - coarse_settling
   * - fine_offset, coarse_offset (and _lp)
     - one comparator at its outermost threshold, slow differential ramp,
       40 fixed-seed samples, each mode
     - fine_offset_sigma, coarse_offset_sigma and their low-power rows
   * - merge_decoder
     - the merge RTL against the decoder's equations over all 32768 coarse
       words in Icarus
     - merge_decoder, decoder_single_bubble
   * - startup, headroom, ladder_legs, legs_loop, comp_decide, sync_skew
     - start-up, DC margins, leg match and loop stability, decision time,
       SYNC skew
     - bias_startup and project rows

Changes since the first review
------------------------------

The first landed channel was reviewed against its simulations, and the
changes below followed.

1. The subTHA returns to track a local delay after CKC rises, together with
   the start of acquisition, instead of 1 ns after q1. At q1 + 1 ns the held
   outputs' return to reset kicked about 100 fC into the bottom taps through
   the fine preamplifiers 2.1 ns before the coarse strobe, and the coarse
   threshold at tap 8 moved 30 mV with the history.
2. The fine references are rotated: tap i feeds comparator (i mod 15) + 1.
   The selector needs 540 transistors instead of 960, each line carries 9
   gates instead of 16, and the whole-channel runs are cheaper.
3. The decoder filters the coarse thermometer with a majority of three and
   the merge forms its coarse code by the same rule. Before, a lone bubble
   could make the merge and the decoder disagree by 8 LSB, or connect two
   sub-ranges to the fine lines at once.
4. Every follower is split in two halves, and SPEED opens the drain of one
   of them in low-power mode. Before, the whole follower ran at a quarter of
   its current, its shift fell by 155 mV, and the tail margin at tap -4
   (ff, 85 C) was 64 mV against 100 mV in low-power mode.
5. The preamplifier loads follow SPEED. Before, the low-power preamplifier
   gain fell to about 1.5 and the latch offset reached the input nearly
   undivided.
6. The coarse thresholds sit at tap 64 + (8j - 64)/G with G = 0.970 instead
   of tap 8j. The fine bank sees the input through the subTHA's
   charge-sharing gain and the coarse bank does not, so with taps at 8j the
   outermost boundaries were 1.8 LSB off, half the redundancy.
7. The end followers drive the ladder through two extra segments at each end
   instead of one, so the fine thresholds shrink by 136/140 with the drawn
   subTHA's g of about 0.973. With one segment the channel's gain was about
   0.987 and convert's end codes moved by a code.
8. subtha and comp_fine are drawn, and every channel run simulates them from
   their extracted netlists (capacitance only).
9. The fine preamplifier outputs are equalized from q3 to q0. Without it, a
   1 mV decision after a 250 mV sample of the other sign came out wrong at
   ss, 1.71 V, 85 C and at ff, 1.89 V, 85 C with high resistors, in both
   modes, because the saturated preamplifier and the reset kick left 10 to
   25 mV of the wrong sign on its outputs at the strobe.
