# Output stage gain toward the rails

At fast_hot the open-loop gain fell from 50.9 dB at mid-supply to 32.0 dB at 25% output and
24.8 dB at 15%, which set the held-gain slope (0.9894) and THD (-47.0 dBc, against the stretch goal
of -50 dBc).

Cause: I5's NMOS (0.15/2.5 um) had its gate at AGND, so its inversion level was set by its
threshold alone, and the long lv NMOS has the lowest threshold. It left saturation early. Resizing
the inverter at the same gate area reached at most 23.5 dB at 25% output at fast_hot. A
self-cascoded NMOS spread the gm from typical to slow_cold 7 to 13 times (slow_cold GBW near 0.43
MHz), and a source-follower level shift stacked two thresholds, which starved slow_cold.

Fix: the NMOS on z drives two current mirrors, and the mirrored NMOS (0.5/2.5 um, gate near 0.3 V
at every corner) drives the output, while the PMOS on z still drives it directly. Only the output
devices see the output swing. Both output devices are turned off in track, and the load is parked
by S6 alone through a park resistor. On the schematic the openloop bench gives at least 42.5 dB
at 25% and 75% output at every corner and crossing, and the thd bench -55.4 dBc at fast_hot.
Mirroring the PMOS as well gave -62.1 dBc, but cost 11 degrees of hold margin in the mirror's lag.
