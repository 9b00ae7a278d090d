# Decision threshold moved by the reset-to-integrate boundary

On fast_hot draw 1 of the first cut, the held offset ended at -2.08 mV, and every typical draw
sat above 1.18 mV (cal bench with the sign-off's draws, schematic, first cut).

Cause: when phi2 fell at the end of a reset cycle, S3 opened before S2 and S4 closed, so x
floated with the OTA open loop. S3's charge kicked p by -59 mV and x by -51 mV, vout slewed
toward a rail, and it was still 3.75 mV off when the comparator was strobed. The decision
threshold referred to x sat near -0.9 mV, about 0.7 of a step.

Fix: in calibration S2 and S4 now close as phi2 falls, and S3 opens four delay stages later, so
x is held at AGND before the loop is opened. The cal bench fits the output at each strobe
against the trial's offset at x and prints the zero crossing as x_threshold_mv. It is 0.03 mV at
slow_cold and 0.02 mV at fast_hot (cal bench, nominal draw, extracted core, in the clean-clone CI run on the commit that added the
drawn core).
