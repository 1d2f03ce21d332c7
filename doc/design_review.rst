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
     - From q1 + delta both plates of C_H sit at VCM. The input switch closes
       about 0.4 ns after CKC rises, once the coarse latches have decided, and
       C_H settles from then to q3. The subTHA takes CKC as a port.
     - coarse_settle runs the subTHA on the same 100-ohm input (row
       coarse_settling)
   * - 2
     - The coarse follower at 112 uA slews after a full-scale step and misses
       its 1 mV, and nothing measured it.
     - serious
     - cfollow at 2 x 350 uA (14 fingers) at the channel's current density;
       250 uA left 6.3 mV at tt into the real 2.06 pF coarse bank.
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
