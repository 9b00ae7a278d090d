Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and
received only the specification and the plan. Each case below was worked through by
calculation, and the plan was changed for each. Cases 11 and 12 came from a second reading
of the plan and were checked by simulation while the first circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Hold loop at 1 pF. With I5 at the current of I1, the pole at z lands near the
       crossover and the margin falls to 34 to 39 degrees.
     - blocking
     - I5 runs far below I1, its gate area on z is kept small, and z is loaded by a diode
       inverter so that the z pole sits above 5 times the crossover. The pole ratio follows
       eq. (23) and (24) of the reference paper, because eq. (28) prints it inverted.
     - hold_loop at 1, 2 and 5 pF at every corner (row phase_margin)
   * - 2
     - The hold loop reaches z only through the super-diode loop, so that loop's closed-loop
       response is a third pole, and the loop's own margin was near 35 degrees.
     - blocking
     - The super-diode loop crosses over at 4 times the hold crossover or more, with its
       own margin of 50 degrees or more. Nothing but the mirror gates sits on node b.
     - diode_loop (row diode_loop_margin and its printed ratio fc_ratio), hold_loop
   * - 3
     - Trim units gated from node b resize I2' and make the trim law logarithmic, so the
       full scale shrinks to about 14 mV at slow_cold and loads b heavily.
     - blocking
     - The units sit on z, away from b. Each unit is a scaled replica of I1' whose gate
       steps away from AGND, so its current is its own gm times the step.
     - trim-step run (Trim law); cal at every corner with mismatch (offset rows)
   * - 4
     - A search that never overshoots leaves up to one step, and at fast_hot the step is
       largest.
     - serious
     - A half unit on the chosen sign is switched on when done rises (round input), and
       is off during every trial.
     - cal (row offset_trimmed); logic bench cases on round
   * - 5
     - The offset budget was input-referred, but the flip-around multiplies every trimmed
       term by 1/beta at the held output.
     - serious
     - The budget is stated at the held output, with the comparator at 3 sigma.
     - cal (rows offset_trimmed and offset_trimmed_mismatch)
   * - 6
     - Sinks copied from an NMOS and sources from a PMOS differ by several times at sf and
       fs, so one sign of the trim loses range.
     - serious
     - Every unit holds both an NMOS and a PMOS at the ratio of I1', so a sink and a source
       both carry (gmn + gmp) times the gate step.
     - trim-step run; crossings sf and fs on cal, still to run
   * - 7
     - An output parked at a rail after an open-loop track kicks X beyond the supply at
       the start of hold, and the off S2 leaks charge from the sample.
     - serious
     - S5 closes the output inverter on itself in track, so vout rests near its trip
       point. S5 is open in hold and in the integrate cycle.
     - linearity and thd at every corner; rail-input crossings, still to run
   * - 8
     - In hold, X has no DC path, so an AC margin is taken at a wrong bias.
     - serious
     - The bench gives X its DC point through 10 Gohm from vout and runs at trim code 0,
       printing the margin at plus and minus 31 too.
     - hold_loop (row phase_margin)
   * - 9
     - If the inverters sit in weak inversion, the current falls 80 to 165 times from
       typical to slow_cold, and the slow_cold bandwidth costs too much power at typical.
     - serious
     - The inverter tables measure the factor first. It is 7 for the chosen length, and
       the self-biased core closes (Sizing from the tables).
     - make tables; openloop at slow_cold; cal power at typical
   * - 10
     - Reset released just after a phi1 edge: two synchroniser edges, a reset-state cycle
       and six bits of two cycles give done 15 cycles after release.
     - minor
     - 15 cycles is the design value, one spare against the specification's 16.
     - cal (row cal_cycles); logic bench releases at several phases
   * - 11
     - A unit current proportional to the replica's quiescent current gives an input
       step of I/(2k gm), which grows with I/gm. The tables show I/gm 3.2 times larger at
       fast_hot than at slow_cold, so a range set at slow_cold leaves too large a residual
       at fast_hot.
     - serious
     - The unit current is the replica's gm times a fixed gate step (vdd/32), so the
       input-referred step is set by a size ratio. The measured step spread over the three
       corners and both signs is 1.3 to 1.
     - trim-step run at the three corners; cal at fast_hot
   * - 12
     - A current-regulated supply for the OTA, the plan's fallback, would lower the OTA's
       rail at fast_hot to about 0.6 V, below the 85% output level, and the held gain and
       THD would fail by clipping.
     - serious
     - The fallback is not adopted, because the self-biased core closes. A future
       fallback must keep the OTA on full rails, for example a regulated well bias.
     - Sizing from the tables; linearity and thd at fast_hot
