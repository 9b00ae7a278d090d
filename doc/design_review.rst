Design review
=============

Rows 1 to 10 came from the review of the design before it was built. The reviewers had no
part in the design and received only the specification and the design description. They
worked each case through by calculation, and the design was changed for each. Where a fix
quotes a measured figure (row 9), the figure comes from the later run named in the last
column.

Rows C1 to C9 came from the review of the first transistor-level stage, which read the
netlists, benches and records and ran the cal bench on two of the sign-off's mismatch draws.
Each fix was then simulated in the run named in the last column.

Rows D1 to D7 came from a review of the signed-off stage, which ran diode_loop on 16 fixed-seed
draws, the cal bench on the nominal and the worst fast_hot draw and linearity at the skewed
crossings, compared the records with a clean-clone CI run and swept the drawn core's common-mode
rejection. Rows P1 to P7 came from a review, by calculation, of the robust core, the drawn stage and
the programmable-gain variant before they were built. The variant's rows P4 and P5 are for the
variant's own work and are not built here.

Rows E1 to E7 came from a review of the robust core, which ran the trim bench on 16 draws at fs,
-20 C, 0.75 V, hold_loop on 16 draws at slow_cold and 8 at sf cold and hot at code 0 and both full
scales, diode_loop on 16 draws, the comparator's decision time at slow_cold, a clean-clone CI run
and the common-mode comparison of the converters. Each fix was then simulated in the run named in
the last column.

Rows 11 and 12 came from later work, a second reading of the design while the first circuit
was built, and both were worked through by calculation. Row 11 uses the inverter tables
(``make tables``, Sizing from the tables), and its fix is measured by the trim-step run
(``make trimstep``, Trim law). Row 12 is an estimate, and no regulated supply was simulated.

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
       eq. (23) and (24) in Section IV-A of "A Novel Differential to Single-Ended Converter
       for Ultra-Low-Voltage Inverter-Based OTAs", because eq. (28) in Section V-C prints it
       inverted.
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
       step of I/(2k gm), which grows with I/gm. At L = 1 um the tables give I/gm of 20.2 mV
       at slow_cold and 55.4 mV at fast_hot, 2.7 times larger, so a range set at slow_cold
       leaves too large a residual at fast_hot.
     - serious
     - The unit current is the replica's gm times a fixed gate step (vdd/32), so the
       input-referred step is set by a size ratio. Over the three corners and both signs
       the trim-step run gives mean steps of
       1.08 to 1.34 mV (1.24 to 1) and single steps of 0.90 to 1.43 mV (1.59 to 1).
     - trim-step run at the three corners; cal at fast_hot
   * - 12
     - A current-regulated supply for the OTA, kept as the fallback in case the
       self-biased core did not close, would lower the OTA's rail at fast_hot to about
       0.6 V, below the 85% output level, and the held gain and THD would fail by clipping.
     - serious
     - The fallback is not adopted, because the self-biased core closes. A future
       fallback must keep the OTA on full rails, for example a regulated well bias.
     - Sizing from the tables; linearity and thd at fast_hot
   * - C1
     - slow_cold draw 8. The MSB gate reached 52% of its step by its strobe, because two minimum
       transmission gates in series near AGND are subthreshold there. The MSB was kept and
       calibration ended with 6.05 mV held.
     - blocking
     - Long-channel switches in the gate path (NMOS at L = 1 um, PMOS at L = 0.3 um), 2 um for a
       bit, 4 um for the MSB, 8 um for the shared sign switches. The cal bench prints
       gate_settle_pct at every strobe.
     - cal (gate_settle_pct; rows offset_trimmed_mismatch), make mismatch
   * - C2
     - fast_hot draw 1. S3 opened before S2 and S4 closed at the end of a reset cycle, so x floated
       with the OTA open loop and was kicked by 51 mV. The decision threshold moved about
       0.7 of a step.
     - blocking
     - Make-before-break in calibration: S2 and S4 close as phi2 falls, and S3 opens four delay
       stages later. The cal bench prints the threshold referred to x, x_threshold_mv.
     - cal (x_threshold_mv; rows offset_trimmed, offset_trimmed_mismatch)
   * - C3
     - Nominal draw, every corner: 1.19 to 1.27 mV held after calibration, most of it the bias of
       C2.
     - serious
     - Mended with C2 and C5. What stays systematic is the rounding residual and the S2 pedestal.
     - cal (row offset_trimmed)
   * - C4
     - fast_hot: the DC gain falls from 50.9 dB at mid-supply to 24 dB at 15% output, which sets
       the held-gain slope and THD there.
     - serious
     - Decided with the openloop bench's gain at 15% and 85% and its split into stages: the loss is
       in the output inverter, which a centred trip point would not change, and every row
       holds at fast_hot. No well bias is added.
     - openloop (gain_low_db, gain_high_db); linearity and thd at fast_hot; crossings
   * - C5
     - slow_cold, normal mode: S5 could not park vout within phi1, so x started a 15% hold 24 mV
       above vdd.
     - serious
     - S6 parks vout at AGND with S5. The cal bench prints x_excursion_mv after calibration.
     - cal (x_excursion_mv); crossings with inputs at 2% and 98% and at ss hot
   * - C6
     - AGND away from vdd/2: the on levels came from a string across the supply and the off level
       from AGND, so an AGND error split the two steps.
     - serious
     - The string's centre is AGND itself, so both on levels sit a step from the same AGND.
     - crossings with AGND 10 mV above and below vdd/2 on cal
   * - C7
     - diode_loop measured the super-diode loop and the hold loop together, because node b lies in
       both.
     - minor
     - x is grounded for AC for the row, and the combined figure is printed beside it
       (pm_combined_deg).
     - diode_loop (row diode_loop_margin)
   * - C8
     - fast_hot draw 1 stopped with timestep too small 2 ns into a phi2 edge with every node at an
       ordinary level.
     - serious
     - The collapse is a Newton failure on agnd where several switches on it change state in one
       step; it followed neither the rhigh string nor the node's capacitance. Every
       configuration runs with reltol 1e-4 (Timestep too small on agnd at a clock edge).
     - offset_trimmed_mismatch at every corner; make mismatch; the ff and -20 C crossing on
       linearity
   * - C9
     - Records: figures that disagreed between documents, citations of a document that is not in
       the project, a test waveform without its generator, CI that skipped apt, and set-up
       missing from the two README commands.
     - minor
     - Corrected from the runs; the generator is committed in tests/cases; one requirements file
       that .ci/run and both README commands install; the pending list is printed before the
       verdict.
     - reading the files; a clean-clone CI run
   * - D1
     - slow_cold, 16 fixed-seed draws: the super-diode loop's margin spread from 41.7 to 62.5 deg
       on the drawn core, and its crossover was 3.5, 5.5 and 2.7 times the hold crossover.
     - blocking
     - Aux devices from one unit finger wider than minimum (NMOS 0.15/2 um, PMOS 1/0.2 um), whose
       current follows the hold crossover across the corners, units on a gathered in one row beside
       the core (44 fF on a), and I6 at 2.5 times the current of I6' (Super-diode loop margin over
       mismatch).
     - row diode_loop_margin_mismatch (8 draws at each corner); diode_loop's fc_ratio; 16 draws at
       slow_cold and at fs, -20 C outside CI
   * - D2
     - fast_hot, every draw: S2's charge on opening landed on x outside the trim and left the held
       offset about 0.6 mV negative.
     - serious
     - The integrate cycle parks the output through phi1, opens S2 on phi1e exactly as in track
       while S4 holds p at AGND, releases the park on phi2 and strobes after phi2 falls, so the
       search trims the pedestal with the offset in 15 cycles (S2 pedestal inside the trim).
     - cal (offset_signed_mv, x_threshold_mv); make mismatch (mean and spread of the signed offset)
   * - D3
     - The held-gain row was never measured at the crossings, and linearity at sf, 85 C, 0.85 V
       stopped with timestep too small.
     - serious
     - Every bench runs at every crossing, sf at 85 C and 0.85 V among them, on the redrawn core. No
       step ceiling was added; the run record says whether the case converges.
     - make crossings (doc/crossings.md)
   * - D4
     - The model's nominal trimmed offset at fast_hot and its 99% figure disagreed with the
       transistor draws, and seven mutations of the model passed its tests.
     - serious
     - Here the model's search trims the pedestal as the circuit now does, and its integration lasts
       phi2. The rest of the model's repair belongs to the programmable-gain work.
     - pytest (the pedestal and integration-time cases); model bench
   * - D5
     - Records: start-up read on a 10 us grid, the kit's LVS deck outside CI, figures that disagreed
       with CI, ideal load capacitors in four benches and an ideal transconductor in the sampler
       bench.
     - minor
     - Start-up is read on a 0.5 us grid against the last cycle; ``make test`` runs the kit's LVS deck;
       the benches load with cap_cmim; the sampler bench simulates ota_core; the records are rerun.
     - startup (row startup); make kit-lvs in CI; reading the files
   * - D6
     - The trim DAC took 33% of the core current at typical and 50% at fast_hot, and the device rows
       covered 31% of a 7,405 um2 core with no end dummies on the input and mirror strips.
     - serious
     - A two-bank DAC at 1/64 of I1 (see P2) on its own supply pin vddt; the core folded into an
       NMOS and a PMOS row, trim units as inverter columns, an off dummy at each strip end.
     - cal and trim (dac_share_pct); ota_core.area_um2 in signoff/ota_core.toml
   * - D7
     - fast_hot: the converter's CMRR fell from 27.6 dB at AGND to 3.5 dB at AGND - 100 mV, because
       the aux output PMOS left saturation.
     - serious
     - The aux devices of D1 leave the current-carrying output PMOS about 107 mV of saturation
       margin at fast_hot, against 64 mV. On the schematic the converter's CMRR at fast_hot is now
       22.6, 23.1 and 21.2 dB at AGND - 50 mV, AGND and AGND + 50 mV, and 10.7 dB at AGND - 100 mV
       (3.5 dB before). The trip point is not centred, so the margin below AGND stays the thinnest.
     - make cmrr (CMRR at AGND and 50 mV either side at every corner)
   * - P1
     - With I6 and I6' both switched out in the variant's mode, the super-diode loop's margin would
       fall to about 15 deg.
     - blocking
     - Only I6' has a switch, in its sources, from the core's zload pin; I6 stays. With I6' out the
       super-diode loop keeps 65.0 deg at typical (61.4 to 67.2 over 8 draws).
     - diode_loop with zload low at typical, recorded in Sizing from the tables
   * - P2
     - A trim DAC at 10% of the core current needs a gate step that leaves the units' small-signal
       region at slow_cold, which grows the step to about 4.7 mV and splits the signs.
     - serious
     - The gate step stays vdd/32 and each bit gets a twin bank on a stepped the other way, so the
       units can be 1/64 of I1 and sinks and sources stay equal (Trim steps split by sign on lighter
       units).
     - trim (steps, range) and cal (dac_share_pct) at every corner
   * - P3
     - Opening S2 on phi1e but strobing as phi2 rises, or releasing the park on that edge, would
       remove only 4% of the pedestal or lose the integration gain.
     - serious
     - The park is released on phi2 and the strobe spans the gap after phi2 falls, with 4.8 us of
       integration.
     - cal (integration_gain, x_threshold_mv)
   * - P4
     - Variant: switching a load between phases moves the stored and held balance points apart by
       5 to 7 mV.
     - serious
     - For the variant: store the offset with the same bias in both phases. Not built here.
     - the variant's offset rows, when it is built
   * - P5
     - Variant: the input-referred kT/C is sqrt(kT (9 Cu + Cp))/(G Cu), not sqrt(kT/(G Cu)).
     - serious
     - For the variant's model and datasheet. Not built here.
     - the variant's noise figures, when it is built
   * - P6
     - Each phi1 the park switch dumps the 2 pF load into AGND, 27 mV with 20 pF of decoupling and
       85 mV with 5 pF.
     - serious
     - S6 parks through 72 to 153 kohm of rhigh, so its current bounds AGND's move to about 4 mV
       through 1 kohm whatever the decoupling (Park current into AGND). The sampler's own charge still
       moves AGND by about 8 mV at fast_hot, so the pin table keeps 20 pF and 1 kohm.
     - cal (agnd_excursion_mv)
   * - P7
     - Step order: the variant's load switch would change the core after its layout; the loop was
       to be mended by less spread, not by less gain.
     - minor
     - The I6' switch is drawn with the robust core. The aux spread was cut first; I6 was then
       widened because the drawn node a carries 44 fF, which lowers the loop gain a little while the
       crossover ratio stays above 4.
     - diode_loop_margin_mismatch; fc_ratio
   * - E1
     - fs, -20 C, 0.75 V: the untrimmed offset at x spread from -33.3 to -9.4 mV over 16 draws
       (-17.7 mV nominal), and on one draw it lay beyond the clear side's reach, so the search ended
       at full scale. The margin of the reach over the offset was 34 / 29 / 24 mV at typical /
       slow_cold / fast_hot on the nominal draw, against 4 sigma of about 25 mV.
     - serious
     - The systematic offset is cut at its cause. I6' is sized as twice the output stage's balance
       pair, so it carries nothing where z balances, and a copy of I6 with its gate at agnd sits on
       z. The margin is now 28.5 mV or more on the nominal draw at every corner and skewed crossing
       (Untrimmed offset beyond the trim's reach at the skewed corners).
     - trim (new row trim_margin, at least 25 mV); make mismatch (16 draws at fs and sf, -20 C and
       85 C)
   * - E2
     - slow_cold, 1 pF, set-side full code: the hold loop kept 45.1 deg on the worst of 16 draws and
       47.0 on the worst of 8 at sf, -20 C, because I1's weakly inverted PMOS raises the crossover
       when the code moves x down. The row judged code 0 alone.
     - serious
     - hold_loop's pm_deg is the least of code 0 and both full scales. The hold crossover is lowered
       at every corner by the load twins of E1 and by both output currents at 0.8, the ratio taken
       in the output NMOS pair (Hold loop margin at the set-side full-scale code).
     - hold_loop (row phase_margin at 1, 2 and 5 pF); make mismatch (16 draws at slow_cold and sf,
       -20 C)
   * - E3
     - The README and the datasheet quoted the CI run of the commit before the redesign, and the
       pin table lacked vddt.
     - serious
     - Both are written again from the clean-clone CI run of the submitted commit, which they name.
     - reading the files against the CI run
   * - E4
     - The super-diode loop's crossover was 3.39 times the hold crossover at the set-side full code
       at slow_cold, against the plan's 4.
     - minor
     - diode_loop prints the ratio at both full-scale codes (fc_ratio_plus31, fc_ratio_minus31). With
       the lower hold crossover of E2 it is 4.76 or more over 8 draws at every corner.
     - diode_loop, with the row diode_loop_margin_mismatch
   * - E5
     - slow_cold: the comparator's decision took 95 to 112 ns, so the 200 ns gap between phi2 and
       phi1 is a hard minimum that no document stated.
     - minor
     - The cal bench prints the longest decision time, the least time left before phi1 and the
       trials whose latch stayed balanced until phi1; the datasheet's pin table states the least
       gap, and the logic document takes the window from the cal bench.
     - cal (decision_time_ns, decision_slack_ns, undecided_trials); make mismatch
   * - E6
     - sf, -20 C: the clear side's step into the MSB was 1.41 mV against 1.01 mV on the set side.
     - minor
     - The trim bench prints the step from code 15 to 16 on each sign. The largest, 1.39 mV at x at
       sf, -20 C, leaves at most half of it after rounding, 0.87 mV at the held output, and the
       calibration there ends at code 0 with -0.73 mV at the held output (the cal bench alone at sf,
       -20 C, 0.75 V on commit 88c1ebb, ``signoff sim benches/crossings/crossings.toml cal``).
     - trim (msb_step_clear_mv, msb_step_set_mv) at every corner and crossing
   * - E7
     - fast_hot: the core's CMRR at AGND fell to 23.2 dB and stayed above 20 dB only from -65 to
       +85 mV, and the conventional converter of the comparison lacked the core's I6' switch and end
       dummies.
     - minor
     - The conventional converter has the core's devices, so the comparison differs in the
       converter alone. The stage's inputs stay at AGND, which moves by at most about 8 mV.
     - make cmrr
   * - F1
     - The documents gave the 2 mV offset rows without saying that they hold only at the
       calibration's own supply and temperature.
     - minor
     - Datasheet and README say so, and to calibrate again after a move.
     - reading the documents
