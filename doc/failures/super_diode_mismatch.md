# Super-diode loop margin over mismatch

The super-diode loop met its 50 degree row on the nominal draw only. Over signoff's 16 fixed-seed
draws at slow_cold its margin spread from 41.7 to 62.5 degrees (sigma 4.7) on the previous drawn
core, and its crossover was only 3.3, 5.1 and 2.6 times the hold crossover at typical, slow_cold and
fast_hot (schematic with a wire budget of 30 fF on a).

Cause: the aux devices were at minimum width, so the aux offset (about 12 mV sigma) moved node a
off AGND. I6 is in weak inversion at slow_cold, so node a's conductance, the loop gain and the
pole at a followed that offset. The loop's gain at a also fell from 8.1 at slow_cold to 2.4 at
fast_hot, because I2 absorbs node a's idle imbalance while I6's conductance swings with the corner.

Fix: every aux device is built from one NMOS finger (0.15/2 um) and one PMOS finger (1/0.2 um), two
fingers for I3 and I4 and one for I4' and I3'. The long NMOS carries the current at the cold
corners and the short PMOS at the hot ones, so the loop's crossover follows the hold crossover.
I6's PMOS became 2/0.5 um, a third of its former gate area on a. The figures below are
diode_loop runs with `signoff sim --samples`, least to greatest with sigma.

| Case | Before | After |
|---|---|---|
| slow_cold, 16 draws, schematic with the wire budget | 55.2 to 71.5 deg (4.7) | 56.4 to 73.0 deg (4.3) |
| fs, -20 C, 0.75 V, 16 draws, schematic with the wire budget | 55.6 to 63.3 deg (2.0) | 59.5 to 69.2 deg (2.6) |
| fc_ratio, nominal, typical / slow_cold / fast_hot, schematic | 3.31 / 5.07 / 2.58 | 5.05 / 4.97 / 4.71 |

The first redraw of the core then put 70 fF of wiring on node a, because the twin trim units on a
were spread over both unit rows. The extraction gave a worst draw of 38.0 degrees at slow_cold
(16 draws). The units on a were moved into the one unit row beside the core and the devices on a
were gathered on one side of the input and mirror strips, which brought node a to 44 fF. I6 was
then widened to 2.5 times the current of I6' (NMOS 0.38/1.5 um, PMOS 2.5/0.5 um), which trades
part of the crossover ratio for margin. On the extracted core the worst of 16 draws is 56.7, 56.3
and 55.9 degrees at typical, slow_cold and fast_hot, and 59.5 degrees at fs, -20 C, with the
nominal fc_ratio 5.13, 4.66 and 4.88 (scratch `signoff sim --samples 16` runs on the drawn core
before the sign-off run). Lengthening I4' and I3' 1.3 times instead made slow_cold worse (35.8
degrees on the worst draw).
