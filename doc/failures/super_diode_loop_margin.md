# Super-diode loop near oscillation

The first core put the aux inverters at about a tenth of I1 (NMOS 0.3/0.5 um, PMOS 3.6/0.5 um).
The super-diode loop then crossed over at 150 MHz at typical, well above the pole at node a, and
its phase margin was about 10 degrees at typical and fast_hot.

Cause: the loop's dominant pole is node b, loaded by the gates of I2 and I2', and its
unity-gain frequency is the aux gm times the gain of I2 into a, over the capacitance of b. With
that much aux current it lands above the pole at a.

Fix: the aux inverters run at a small current (NMOS 0.15/1 um, PMOS 0.5/0.5 um) and node a is
loaded by the diode inverter I6, which lowers the gain of I2 into a and raises the pole at a. The
diode_loop bench gives 61, 62 and 62 degrees at typical, slow_cold and fast_hot (schematic).
