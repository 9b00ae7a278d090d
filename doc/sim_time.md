# Simulation time of the sign-off run

The sign-off run spends most of its time in the long transients of the whole stage: the cal bench
(27 runs, the nominal and 8 draws at each corner), the thd bench and the model bench's own copy of
it, linearity and startup. Their cost is set by the time steps that ngspice takes, and each clock
edge takes hundreds of them, because the phase driver and the switches change state within a few
nanoseconds.

## What limited the time step

In the cal bench, between clock edges the step sat at the 50 ns ceiling of `.tran 50n`. At the
edges it was cut by ngspice itself: with any XSPICE device in the circuit (the bridges and the
d_cosim logic) ngspice lowers the truncation tolerance trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1 for xspice 'A' devices" in every run log). The control variable xtrtol sets
it back, and the bridges and the logic themselves need no tighter value, because their outputs are
digital events; but the looser tolerance let some runs fail at a phase edge (last item of the
changes), so the cal bench keeps 1. The option trtol on a .options line has no effect there, and neither had
itl4. The rest of the cut at the edges came from the charge tolerance. The configurations run reltol at
1e-4 against the convergence failure on agnd (Timestep too small on agnd at a clock edge), and
ngspice bounds the truncation error of a node's charge by reltol times the larger of that charge and
chgtol. On the small nodes of the logic and the switches that floor was therefore ten times below
ngspice's default. chgtol 1e-13 restores the default floor (reltol times chgtol at 1e-17 C) and
leaves the Newton tolerance alone. A reltol of 1e-3 would have saved as much, but it loosens the
Newton tolerance that the agnd failure needs.

On a 90 us cut of the cal deck at typical (the first seven clocked cycles), ngspice reported:

| Variant | Accepted time points | Newton iterations |
|---|---|---|
| as before: `.tran 50n`, trtol 1 | 7,930 | 33,461 |
| `.options trtol=70` | 7,930 | 33,461 |
| `.tran 200n` | 6,770 | 31,545 |
| `set xtrtol=7` | 4,935 | 21,961 |
| `set xtrtol=7` and `.tran 200n` | 3,713 | 19,549 |
| `set xtrtol=7` and `.tran 1u` | 3,470 | 19,240 |
| `set xtrtol=7`, `.tran 200n` and chgtol 1e-13 | 1,785 | 11,770 |
| `set xtrtol=4`, `.tran 200n` and chgtol 1e-13 | not noted | 13,239 |
| `set xtrtol=7`, `.tran 200n` and chgtol 3e-14 | not noted | 15,474 |

## Changes

- cal: a 200 ns step ceiling, with the truncation tolerance at 1 where ngspice sets it for the
  XSPICE devices (see the last item). The reset is released at the first phi1 edge,
  10 us after the supply ramp (the core settles within 2.4 us at slow_cold), and one cycle at AGND
  after calibration gives the offset and the power, so the run ends at 210 us in place of 230 us.
  The whole cal run at typical went from 100,772 to 53,333 Newton iterations.
- thd, linearity and startup: a 200 ns step ceiling (it was 50, 10 and 10 ns). startup reads its
  0.5 us grid by interpolation, which gave the same settling time as the 10 ns run at every
  corner, while a 50 ns ceiling moved fast_hot by one grid point.
- diode_loop, hold_loop and the model bench's track run: no `op` before an AC sweep, which computes
  its own operating point. diode_loop sweeps 10 kHz to 1 GHz at 20 points a decade.
- diode_loop, hold_loop and openloop: KLU, which halved their time with the same figures to the
  last printed digit. The trim bench keeps the default solver, because with KLU its servoed
  operating points at the full-scale codes failed to converge and fell back to wrong states.
- Every configuration: chgtol 1e-13 beside reltol 1e-4. It halved the user time of the cal, thd,
  linearity and startup runs at the three corners (38.0 against 19.0 CPU-minutes for the twelve
  runs on 8 cores).
- cal and `make run`: chgtol 1e-14 (ngspice's own) in place of the configurations' 1e-13, with
  xtrtol 7. With chgtol 1e-13 about one run in 25 stopped with timestep too small at a phase edge
  at every truncation tolerance tried: 4 of the 99 cal runs of `make mismatch` at xtrtol 7, 6 at 4,
  and one of the 27 runs of a clean-clone sign-off run at 1 (fast_hot draw 3). Run on the 27 decks of
  that sign-off run, xtrtol 6, 5 and 3 each lost one deck too (fast_hot draws 1 and 2, typical
  draw 2), and chgtol 3e-14 with xtrtol 7 lost fast_hot draw 7. chgtol 1e-14 with xtrtol 7 ran the
  eight fast_hot decks whole, among them draws 3, 5 and 7 that had failed otherwise, at about 320 s
  of CPU each with the machine full, about the time of chgtol 1e-13 with xtrtol 1. The sign-off run
  named in the README ran all 27 with it (see the note on timestep too small on agnd).
- trim: every code is reached along one DC sweep, which cut a run at fast_hot from 30.7 s to about
  11 s (Trim bench settling in a wrong state on one draw).
- model: the bench runs its independent simulations four at a time, the transistor THD run first,
  so that its 43 simulations a corner no longer run one after another at the end of the sign-off run.
  The figures did not move (typical, `signoff sim signoff/kettle_trim.toml model --corner typical`).

## Cost that remains

The clean-clone run of .ci/run on commit b69ca0b (the settings above) took 32.1 minutes and 235.6
CPU-minutes of user time, measured with `time` around .ci/run on this 8-core machine, against the 30
minutes and 120 CPU-minutes that CI is allowed; signoff's spec group took 29.5 of those minutes. The
run before it, on commit 5e42c30 (the cal bench at a truncation tolerance of 1 and chgtol 1e-13, the
model bench one simulation at a time, the trim bench one sweep a code), took 45.5 minutes and 237.8
CPU-minutes. Summed from the run folders' times on b69ca0b, the cal bench's 27 runs took 156.8
minutes (about 5.8 minutes each with the machine full), diode_loop's 27 runs 22.6, thd 17.6 and the
model bench 21.0 of wall time with four of its simulations at a time.

Three clean-clone runs of .ci/run on the decks of b69ca0b, measured the same way, took 16.7 minutes and
119.0 CPU-minutes (commit db7982d), 16.2 and 114.8 (2aab41b) and 19.3 and 136.7 (e4aba4e), with
signoff's spec group at 900, 867 and 1032 s. The CPU time thus moves by a factor of two between
runs of the same decks on this machine, from 114.8 to 235.6 CPU-minutes; two of the four runs of these decks named
here met the budget, by 5.2 and 1.0 CPU-minutes, and the budget is not met. signoff/pending holds
it as ci_time.

## Figures before and after

Each pair was run with `signoff sim signoff/kettle_trim.toml BENCH --corner typical,slow_cold,fast_hot`
on the extracted core of commit cfb9388 and the other blocks' schematics, the first figure with the
benches of that commit and the second with the shortened ones.

| Figure | typical | slow_cold | fast_hot | Margin to the limit, least |
|---|---|---|---|---|
| cal offset_signed_mv | 0.2224 / 0.2221 | -0.6252 / -0.6261 | 0.4314 / 0.4308 | 1.37 mV |
| cal held_error_mv | 1.4142 / 1.4143 | 1.3393 / 1.3404 | 3.0443 / 3.0403 | 4.46 mV |
| cal power_uw | 22.825 / 22.828 | 3.8065 / 3.8091 | 73.984 / 73.988 | 17.2 uW at typical |
| cal cycles | 14.9905 / 14.9905 | 14.9905 / 14.9905 | 14.9905 / 14.9905 | 1.0 cycle |
| thd thd_dbc | -71.088 / -71.088 | -54.924 / -54.933 | -54.946 / -54.945 | 14.9 dB |
| linearity slope | 0.995984 / 0.99598 | 0.997291 / 0.997293 | 0.99272 / 0.99272 | 0.0077 |
| startup settle_us | 1.35 / 1.35 | 2.35 / 2.35 | 1.35 / 1.35 | 47.6 us |
| diode_loop pm_deg | 60.015 / 60.013 | 63.225 / 63.223 | 59.555 / 59.521 | 9.5 deg |

Every figure moved by less than a tenth of its margin. The cal bench's 8 draws at fast_hot
(`--samples 8`) gave the same trim code on every draw, and the held offset moved by at most
0.0011 mV.

The charge tolerance was changed after the core's redesign, so it was compared on the redesigned
core (commit 7ea7d21, extracted core and the other blocks' schematics), with the same command and
with and without chgtol 1e-13:

| Figure | typical | slow_cold | fast_hot | Margin to the limit, least |
|---|---|---|---|---|
| cal offset_signed_mv | 0.4623 / 0.4593 | -0.3541 / -0.3543 | 0.0910 / 0.0959 | 1.54 mV |
| cal held_error_mv | 1.6441 / 1.6419 | 1.1272 / 1.1265 | 2.8287 / 2.8327 | 4.67 mV |
| cal power_uw | 23.690 / 23.689 | 3.9925 / 3.9916 | 77.037 / 77.032 | 16.3 uW at typical |
| cal decision_time_ns | 6.9 / 6.9 | 66.5 / 69.5 | 2.64 / 2.67 | no limit |
| thd thd_dbc | -70.675 / -70.743 | -54.925 / -54.926 | -55.635 / -55.642 | 14.9 dB |
| linearity slope | 0.996017 / 0.996006 | 0.996944 / 0.996946 | 0.992909 / 0.992911 | 0.0079 |
| startup settle_us | 1.35 / 1.35 | 2.35 / 2.35 | 1.85 / 1.85 | 47.7 us |

Every trim code stayed the same, and every figure moved by less than a tenth of its margin.
