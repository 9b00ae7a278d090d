# Node a away from AGND at fast_hot

At fast_hot, node a rests 11.6 mV above AGND (startup bench, schematic), while the design target
is for start-up to end with a within 5 mV of AGND. In a continuous hold the output also droops by
about 0.04 mV/us through the off-switch leakage at 85 C, so it never settles to 1 mV.

Cause: at fast_hot the inverters trip at 0.46 V, so I2 needs node b 126 mV above AGND to balance
I1, I6 and the dummy units, and the short-channel aux amplifier has a gain of only about 11.
A longer aux channel cuts the error to 4 mV but leaves the super-diode loop at 51 degrees at
typical. The static error is part of the offset that the calibration removes.

Fix, for now: the startup bench clocks the stage from power-up and measures settling of node a
and of the held output to their final values. It prints the static error of a as a_offset_mv.
A well bias that centres the inverter trip point at AGND would remove the swing of b and is left
for the corner work.

Later the aux amplifier was rebuilt from one unit finger and I6 was widened, which leaves node a
within a few mV of AGND at every corner (startup bench, a_offset_mv, printed in CI).
