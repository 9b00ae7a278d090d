# Pole at z below the hold crossover

With I5 sized as a plain inverter at L = 1 um (PMOS 2.4 um, NMOS 0.2 um), the hold loop at 1 pF
had 27 to 35 degrees of margin, and the pole at z sat at 3 MHz at slow_cold, in exploratory
runs on the schematic that were not kept.

Cause: I5's gate area and its Miller capacitance doubled the capacitance on z (80 fF in the same runs), while the
conductance of z is only the output conductance of I1', I2' and the trim units.

Fix: I5 takes a long NMOS and a short PMOS (0.15/2.5 um and 1/1 um), and the diode inverter I6'
loads z so that the first stage has a gain near 7. The hold_loop bench gives at least 63 degrees
at 1 pF at every corner (schematic).
