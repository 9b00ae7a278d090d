# Super-diode loop near oscillation

The first core put the aux inverters at NMOS 0.3/0.5 um and PMOS 3.6/0.5 um. In exploratory
loop-gain runs on the schematic (kept out of the project), the super-diode loop crossed over at
150 MHz at typical, well above the pole at node a, with about 10 degrees of margin at typical
and fast_hot.

Cause: the loop's dominant pole is node b, loaded by the gates of I2 and I2', and its
unity-gain frequency is the aux gm times the gain of I2 into a, over the capacitance of b. With
that much aux current it lands above the pole at a.

Fix: the aux inverters are cut to NMOS 0.15/1 um and PMOS 0.5/0.5 um (about a fifth of I1's
current) and node a is
loaded by the diode inverter I6, which lowers the gain of I2 into a and raises the pole at a. The
diode_loop bench gives 61, 62 and 62 degrees at typical, slow_cold and fast_hot (schematic).

Later the aux inverters were rebuilt from one wider unit finger (Super-diode loop margin over mismatch).
