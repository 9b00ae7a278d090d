# Timestep too small on agnd at a clock edge

The stage's benches stopped with timestep too small on three runs, each a few nanoseconds into a
clock edge with "trouble with node agnd": fast_hot draw 1 of the cal bench in the first cut at
255 us, slow_cold draw 1 of the cal bench at 135.102 us, 2 ns into a phi2 edge, and the
linearity bench at ff and -20 C at 70.112 us, 12 ns into a phi1 edge, where S6 closes (crossings
run). In every case the node levels were ordinary and nothing in the circuit misbehaved.

Cause: the Newton iteration fails to converge on agnd in the step where several switches with a
terminal on agnd change state together (S2, S4, S6 and the trim selectors). The kit's MOS models
are compiled Verilog-A, which ngspice runs without the junction-voltage limiting of its own
models, so a large first Newton step on a busy node can fail repeatedly until the step size
collapses. The runs separate the suspects (each rerun from the failing run's own deck outside
signoff):

| Change to the failing run | slow_cold cal draw 1 | linearity at ff and -20 C |
|---|---|---|
| the rhigh string replaced by ideal resistors | passes | fails at the same instant |
| capacitance on agnd | passes with 10 pF | fails with the bench's own 20 pF |
| maximum step 2 ns | passes | not run |
| reltol 1e-4 | passes | passes, held-gain slope 0.9948 |

Fix: every configuration runs ngspice with reltol 1e-4 as well as gear integration, which keeps
the steps ahead of an edge short enough for the iteration to start close to its solution. The
20 pF of on-chip AGND decoupling (cap_cmim) that the benches gained while this was traced stays,
because an AGND net carries it, but it is no fix. The 96 draws of `make mismatch` ran before the
option was set, and all of them ran to the end.

## Again, with the longer steps

The shorter sign-off runs (see the record of the sign-off simulations' time) set xtrtol 7 in the
cal bench, where the XSPICE logic had cut the truncation tolerance to 1, and chgtol 1e-13 beside
reltol 1e-4. Together the two stopped 4 of the 99 cal runs of `make mismatch` (typical draw 12,
slow_cold draw 18, fast_hot draws 5 and 26) and fast_hot draw 5 of a sign-off run with timestep too
small within a few nanoseconds of a phi2 edge, "trouble with node agnd" or "phi2". Each failing run,
rerun alone from its own deck, ran to the end with xtrtol 4, with chgtol 3e-14, with no chgtol or with
no xtrtol; itl4 30 did not help. xtrtol 4 was taken, and the next `make mismatch` stopped 6 other
runs the same way (typical draw 1, slow_cold draws 12, 14 and 26, fast_hot draws 6 and 17), one of
them during the supply ramp at 5.59 us.

Cause: not found. The failures look like the same Newton failure at a busy edge as above, and which
run meets one depends on the whole step sequence: slow_cold draw 14, cut to its first 6 us with the same 200 ns ceiling, no longer failed at
5.59 us.

A clean-clone sign-off run with the tolerance at 1 (commit 5e42c30) then lost fast_hot draw 3 at
125.103 us, a phi2 edge again. Since the failures are deterministic for a given deck, the 27 decks of
that run were rerun with other settings: xtrtol 6, 5 and 3 each lost one of them (fast_hot draw 1 at
135.103 us, fast_hot draw 2 at 109.901 us and typical draw 2 at 100.117 us), and chgtol 3e-14 with
xtrtol 7 lost fast_hot draw 7 at the first phi2 edge, 25.102 us.

What was tried on typical draw 1 at xtrtol 4, cut to 36 us with the same 200 ns ceiling, which
failed at 35.1029 us (2.9 ns into a phi2 edge) like the whole run: gmin 1e-11, itl4 100, abstol
1e-11, rshunt 1e12 and trapezoidal integration all failed at the same instant, and rshunt 1e12 did
not save fast_hot draw 5 at xtrtol 7 or slow_cold draw 26 at xtrtol 4 either. The comparator's
decision did not move near that instant, so no event of the logic falls there. 10 ohm in place of
the 1 kohm phase sources and xtrtol 2 or 3 ran past it, which shows only that the instant moves with
the step sequence. Every failure so far fell before the calibration ends (5.6 to 145.1 us), and the
benches without the logic (thd, linearity, startup) have not failed at the same tolerances.

Fix: the cal bench and `make run` set chgtol back to ngspice's own 1e-14, under which the 96 draws
of the earlier core had all run, and xtrtol 7. On the eight fast_hot decks of the sign-off run,
three of which had failed under other settings, it ran every one whole, at about 320 s of CPU each
with the machine full, about the time of chgtol 1e-13 at xtrtol 1. The sign-off run named in the
README ran its 27 cal runs with it. The cause is still not found, and a draw that this run did not
hold may still stop: `make mismatch` counts such runs as failed runs.
