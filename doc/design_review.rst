Design review
=============

Two design reviews of the plan found the cases below by reading and hand
calculation, before any circuit
was simulated. The table keeps each case that held for the plan, the fix that
was built and the run that now covers it. Figures quoted here come from the
schematic at tt unless a corner is named; the README lists the runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A 20 to 40 uA ladder leaves the fine references about 12 LSB off at the
       fine strobe after a sub-range jump from 0 to 13.
     - serious
     - Ladder of 2.49 kohm (186 to 235 uA over corners), six res_high_po
       strips a segment. The model's reference settling term is not built yet.
     - refsettle (row reference_settling at ss, open at 2.66 mV against 1 mV in S1);
       convert_tt, convert_pvt
   * - 2
     - Standard transmission gates at ss, -40 C leave a dead zone near 1.0 V,
       about 20 kohm a gate.
     - serious
     - lvt transmission gates, sized by tap so that every gate stays under
       about 2 kohm at ss, -40 C.
     - refsettle at ss
   * - 3
     - At ff, 85 C the bottom taps collapse a standard NMOS preamp tail, and
       every threshold outside codes 59 to 69 moves.
     - serious
     - nfet_01v8_lvt input pairs, followers near 0.2 V of overdrive,
       uncascoded follower sources.
     - headroom (rows tail_headroom at ff, source_headroom at ss); convert_pvt
   * - 4
     - In low-power mode the end followers' legs shrink with SPEED while the
       ladder current does not, and the outer tenth of full scale clips.
     - serious
     - Legs copied from a res_high_po replica of the ladder, forced by two
       amplifiers, and not switched by SPEED; within 2 uA of the ladder current
       at every corner and in both modes.
     - ramp20 (fitted_gain, clipped_samples); ladder_legs; legs_loop for the
       two amplifiers' phase margin
   * - 5
     - The divider starts on whichever edge follows reset, so half of all
       resets strobe the coarse bank on the input step.
     - serious
     - Pin SYNC loads the divider.
     - convert releases RST_N on the wrong edge (convert_tt); sync_skew
   * - 6
     - With 0.5 pF of C_H and small followers the coarse-to-fine disagreement
       reaches 40 to 44 mV against 31 mV of redundancy.
     - serious
     - C_H of 2.4 pF, followers of 78 um2 (coarse) and 157 um2 (subTHA), coarse offset
       sigma designed under 2.7 mV.
     - subtha_step prints g (row subtha_gain); coarse_offset
   * - 7
     - A 200 uA subTHA follower settles to 2 mV in 5.2 to 5.9 ns into the real
       fine bank at -25% bias.
     - serious
     - The follower was raised to 20 fingers at 500 uA at the channel's
       current density.
     - subtha_step (subtha_settling at every corner)
   * - 8
     - Faults aimed at a ramp would rerun three 24 to 46 minute runs, and the
       ramps exceed the 30-minute default time-out.
     - serious
     - minutes = 90 on ramp80 and ramp20; the planted fault aims at
       convert_tt.
     - the wall time of the CI run, in each closing note
   * - 9
     - A threshold error adds its full square to the error power, which
       lowers the ENOB budget to 6.15 to 6.25 bits at sigma = 3 mV.
     - minor
     - Fine offset designed for sigma at most 2.3 mV.
     - model80 (not built yet)
   * - 10
     - A 40-seed sigma scatters by about 11%, so a true 2.7 mV fails the
       3 mV row in 15% of seed sets.
     - minor
     - Fine offset designed for sigma at most 2.3 mV.
     - fine_offset_sigma

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The subTHA returned to track at q1 + delta and recharged 2 pF from the
       shared input 2.1 ns before the coarse strobe, leaving the coarse
       follower tens of mV off at q2 after a full-scale swing.
     - serious
     - The subTHA keeps holding through TRK's rise. A gate delay inside the
       subTHA closes the clamp and the input switch together about 0.4 ns
       (tt) to 0.6 ns (ss) after CKC rises, and C_H acquires from there to
       q3 straight from the previous sample. The subTHA takes CKC as a port.
     - coarse_settle runs the subTHA on the same 100-ohm input (row
       coarse_settling)
   * - 2
     - The coarse follower at 112 uA slews after a full-scale step and misses
       its 1 mV, and nothing measured it.
     - serious
     - cfollow at 2 x 300 uA (12 fingers) at the channel's current density,
       with 18 of each side's 60 source units driven harder by the opposite
       input through 1 pF while it slews; 250 uA alone left 6.3 mV at tt into
       the real 2.06 pF coarse bank.
     - coarse_settle with the real coarse bank (row coarse_settling);
       coarse_offset (row coarse_offset_sigma)
   * - 3
     - The model's ENOB and missing-code rows take offsets and ladder errors
       at their nominal values and pass whatever the mismatch is.
     - serious
     - Not built yet. The model must take offset and ladder sigmas from
       mismatch runs at its own corner, draw them from several fixed seeds
       and report the worst ENOB and missing-code count.
     - model80 (pending)
   * - 4
     - SYNC changes on the very edges that sample it, so a skew of a few
       hundred ps loads the divider half a period wrong.
     - serious
     - SYNC is sampled on the falling CK2X edge at q1, in the middle of its
       pulse, and loads the divider at q2. Setup and hold are T/4 either way.
     - sync_skew (0.1 to 2.5 ns late and 0.4 ns early, reset on either edge)
   * - 5
     - The agreement row compares whole output codes and cannot resolve
       0.3 LSB of INL.
     - serious
     - Not built yet. The agreement must compare INL curves computed from the
       subTHA output and the fine references at each fine strobe, which are
       continuous, on the same ramp.
     - agree (pending)

Review of the first landed channel
----------------------------------

The first landed channel was read against its own whole-channel waveforms at
tt. Each case below has a short bench or a project row of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - L1
     - The held outputs' return to reset at q1 + 1 ns drove about 100 fC
       through the fine preamplifiers into the bottom taps 2.1 ns before the
       coarse strobe. The coarse threshold at tap 8 moved with the history
       (28.9 mV between two histories at the strobe, tt, landed design).
     - serious
     - The subTHA returns to track a gate delay after CKC, once the coarse
       latches have decided. The kick now lands after the coarse strobe.
     - coarse_kick, row coarse_reference_kick, every corner (0.72, 0.92 and
       0.57 mV at tt, ss and ff against 1 mV)
   * - L2
     - The fine references are kicked at every hold edge, and refsettle's
       capacitor stand-ins could not show it.
     - serious
     - refsettle and refsettle_lp run the real subTHA, cfollow, both banks and
       the ladder. The quiet reference is each tap 50 ns after CK2X stops.
       The residual at ss is still over its limit (see signoff/pending and
       doc/notes/reference-settling.md for the attempts). The same kick,
       5.9 mV outward at the 80 MS/s strobe at full scale, is the fast mode's
       gain loss on the ramps (doc/notes/fine-reference-hold-kick.md);
       neutralizing capacitors that cancel it overload the held outputs,
       and ideal ladder ends remove it at full scale.
     - refsettle, row reference_settling (open); refsettle_lp, row
       reference_settling_lp
   * - L3
     - The subTHA's own time constant left about 3 mV at 5 ns before any
       reference kick.
     - serious
     - A pmos pulls each output up for about 1 ns after the hold edge in fast
       mode, the hold switch closes one stage after the clamp opens, and an
       output equalizer holds the outputs together while the clamp is
       closed.
     - subtha_step_ideal with ideal taps (row subtha_own_settling, and
       subtha_settling on the drawn subTHA in signoff/subtha.toml)
   * - L4
     - In low-power mode the preamplifier tails fell by four and their loads
       did not, so the preamplifier gain fell to about 1.5 and the latch
       offset reached the input nearly undivided (4.29 and 4.54 mV sigma at
       tt, fine and coarse, 40 samples).
     - serious
     - The preamplifier loads follow SPEED with a switched segment, 3.5 times
       the fast-mode load in low-power mode.
     - fine_offset_lp and coarse_offset_lp, rows fine_offset_lp_sigma and
       coarse_offset_lp_sigma (40 samples); comp_decide_lp
   * - L5
     - A single coarse bubble made the merge and the decoder pick different
       sub-ranges, or connected two sub-ranges at once.
     - minor
     - One majority-of-three filter in front of both the decoder and the
       merge's ones count.
     - merge_decoder in Icarus over all 32768 coarse words, rows
       merge_decoder and decoder_single_bubble
   * - L6
     - Whole-channel runs cost four times the plan, and CI took 105 of its
       120 minutes before the drawn core.
     - serious
     - The time was split first (doc/notes/channel-run-time.md). The channel
       decks use ngspice's xtrtol = 7 and skip XSPICE's operating-point
       alternation, and the planted circuit fault is aimed at a
       one-comparator bench.
     - doc/benches.md

Review of the changed plan
--------------------------

One fresh reviewer read only the specification and doc/architecture.rst after
changes 1 to 8 and worked cases through them by hand. Nothing was simulated
for the review itself. The status column says what was run since.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Status
     - Test or run
   * - P1
     - Acquisition now runs from q2 + d to q3 (about 2.5 ns at ss), starting
       from the previous held charge. For samples alternating across full
       scale the held value keeps exp(-t/tau) of the previous one, and no
       bench measures it.
     - serious
     - Held. Alternating full-scale levels are what convert applies, and
       convert misses at most corners. A clamp between the gates twice and
       three times as wide (shorter tau) did not lower convert's error at
       ss, and part of convert's error changes with the decks' truncation
       tolerance, so the memory's share is not known yet (see
       doc/notes/convert-alternating-levels.md). No memory row was added.
       Open.
     - convert; subtha_step's offset after a full-scale sample
   * - P2
     - Coarse thresholds can only sit on whole taps, so four of them are
       3.4 mV off their boundaries, and with the low-power follower
       mismatch (7.76 mV, 3 sigma) the redundancy budget no longer closes in
       low-power mode.
     - serious
     - Held as arithmetic. Half-tap thresholds (RCP and RCN taps differing
       by an odd count) were not built. Open, with follower_mismatch_lp.
     - follower_mismatch_lp (pending); coarse_disturb (pending)
   * - P3
     - The subtha budget still asks for g of at least 0.985 while the ladder
       and the coarse taps are set for g of about 0.973.
     - serious
     - Held. subtha_gain stays a row at 0.985 and is pending; the channel is
       set for the drawn g.
     - subtha_step (row subtha_gain)
   * - P4
     - The return to track at q2 + d lands while the coarse latches may still
       be deciding, and coarse_kick looks only at tap voltages.
     - latent
     - Partly covered. coarse_disturb checks decisions 4.75 mV from the
       outermost thresholds after a full-scale sample of the other sign, and
       it misses.
     - coarse_disturb, coarse_disturb_lp (pending)
   * - P5
     - The low-power budget was not written down by block.
     - latent
     - Held. The power by block in both modes is in the README.
     - power_split, power_split_lp
   * - P6
     - A SYNC window of a full T/4 leaves no margin for setup and hold.
     - minor
     - Already handled: the pin is specified as plus or minus 2.8 ns at
       80 MS/s.
     - sync_skew
   * - P7
     - A fine decision that uses all of T/4 ends after THF is captured at q2.
     - minor
     - Already handled: fine_decision is limited to 2.1 ns.
     - comp_decide, fine_decide
   * - P8
     - 575 uA at 25 uA a finger is 23 fingers, which cannot be halved.
     - minor
     - Wrong for the built cell: the subTHA follower has 20 fingers in two
       halves of 10.
     - cells/subtha.sp
   * - P9
     - Numbers left stale by the extra end segments (step size, segment
       count, replica length, source margin above tap 132).
     - minor
     - The plan's numbers were updated. The replica already counts the end
       segments (140 units a leg ratio). The source margin above tap 132 was
       not checked at the end-follower node.
     - ladder_legs (leg_match), headroom
   * - P10
     - No estimate of CPU time, and capacitance-only extraction drops the
       input path's wire resistance.
     - latent
     - Run times are in doc/benches.md. RC extraction was not run.
     - doc/benches.md

Faults found after landing
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - F1
     - Settling benches read the output before the fine strobe as final; it
       still settles at ss, 1.71 V, 85 C.
     - serious
     - Benches read the settled hold; unmet after three attempts, each of
       which moved a convert code.
     - subtha_step, subtha_step_ideal
   * - F2
     - power20 was read only on the ramp; on a held near-Nyquist sine the
       selector's switching takes it to 2.54 mW.
     - moderate
     - Row power20_sine holds it; a quarter-size bias core in low-power mode
       brings it to 2.489 mW.
     - sine20 at tt
   * - F3
     - A 1 mV decision after 250 mV of the other sign comes out wrong at ss,
       85 C and at ff, 85 C with high resistors; the saturated preamplifier
       and the latch's reset kick leave up to 25 mV of the wrong sign on its
       outputs at the strobe.
     - serious
     - comp_fine equalizes its preamplifier outputs from q3 to q0 with a PMOS
       switch, EQB from a NAND gate in the fine bank. comp_coarse is left
       without it, because its release at q1 raised coarse_settling to
       1.39 mV; its error of about 3 mV at the input is within the
       redundancy.
     - fine_decision (signoff/comp_fine.toml), fine_decision_lp and
       coarse_decision_lp at both temperature ends; make crossed
   * - F4
     - Selector switches 1.1 ns before the hold edge at ss, 1.71 V, 85 C:
       subtha_select 2.27 mV, ramp80 1.11 LSB.
     - serious
     - Unmet after three attempts; a CK2X coarse strobe met subtha_select
       but broke ramp20.
     - subtha_select; make ramp80-temperature

Review of the fine equalizer
----------------------------

The equalizer of F3 was reviewed by reading the cells, the phase generator and
the benches, with seven short ngspice decks at tt and ss, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - The NAND gates, the EQB lines and the extra clock load cost about
       13 uW at 20 MS/s with both banks equalized and 40 fF of wire on each
       line, against 11 uW of margin on power20_sine.
     - moderate
     - The coarse bank has no equalizer, and the fine line's wire estimate is
       10 fF beside the rail drawn in comp_fine. power20_sine reads
       2.492 mW.
     - sine20 at tt
   * - E2
     - At ss, -40 C the switch conducts about 17 kohm at a 1.21 V output
       level, near the 16.7 kohm load, so it pulls the outputs together
       rather than shorting them.
     - latent
     - None needed: the outputs follow the new input within the quarter
       period, and comp_fine decides right at every corner.
     - comp_decide, make crossed
   * - E3
     - The benches' EQB pulse had 150 ps edges at the clock edge, while the
       bank's gate falls 0.48 ns later with a 0.96 ns rise at ss, -40 C.
     - minor
     - The bench pulse now has 1.2 ns edges centred 0.48 ns after the clock
       edge.
     - comp_decide, fine_decide, fine_offset
   * - E4
     - The fine bank's NAND adds about 5 fF to CKC and a third more gate to
       each bank's first clock inverter.
     - minor
     - None; the channel runs include it.
     - convert, ramp80
   * - E5
     - With VDDD below VDDA the NAND's pfets see 0.18 V of gate drive when
       off and leak.
     - latent
     - None; the banks' clock inverters already take VDDD levels on VDDA.
     - not simulated
