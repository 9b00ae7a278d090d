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
