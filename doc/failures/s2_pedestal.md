# S2 pedestal outside the trim

At fast_hot every mismatch draw ended with a negative held offset (-0.10 to -0.98 mV over the 8
draws of the earlier CI run, -1.33 mV on one draw of 32), and the calibration's own decisions were
right.

Cause: when S2 opens at the end of track, its channel charge lands on x. Before every hold the
stage therefore starts from a small step on x that the loop carries to vout, about -0.6 mV at the
held output at fast_hot. The integrate cycle kept S2 closed all cycle, so the search never saw that
charge and could not trim it.

Fix: the integrate cycle now repeats the end of track. The output is parked through phi1, S2 opens
on phi1e exactly as in track while S4 holds p at AGND, the park is released as phi2 rises, and the
comparator strobes in the gap after phi2 falls, after 4.8 us of integration. The search then trims
the OTA's offset and the pedestal together, and calibration still ends in 15 cycles. The cal bench
prints offset_signed_mv, and its decision threshold at x subtracts the pedestal that x carries at
the park release. On the extracted core (`signoff sim signoff/kettle_trim.toml cal --samples 8`
before the sign-off run), the signed offset over 8 draws has a mean of -0.003, -0.176 and -0.054 mV
at typical, slow_cold and fast_hot, against about -0.5 mV at fast_hot before, and the worst draw is
0.79 mV.

A single draw is still up to half a step from zero (the nominal draws gave +0.22, -0.63 and
+0.43 mV), because the rounding unit can centre the residual only within half a step of about
1.2 mV at x, or 1.4 mV at the held output. Bringing every draw within 0.2 mV would need a step
near 0.35 mV, so two more magnitude bits for the same range and 19 calibration cycles, beyond the
specification's 16.
