# Comparator offset from its own latch

The first StrongARM fed its output latch straight from the comparator outputs. Its offset
sigma at fast_hot was 1.9 mV in the strongarm_offset block bench (16 fixed-seed draws,
schematic), against the 1.5 mV that the calibration budget allows. With a kit rhigh as the
AGND-side resistor, some draws also stopped with timestep too small.

Cause: the latch loaded the two outputs unequally depending on the decision it held, which
acts as hysteresis. The rhigh model failed in some fast transients, which an ideal resistor in
the same draw did not.

Fix: the outputs reach the latch through isolating inverters, and the AGND-side resistor is a
long NMOS held on (about 0.7 Mohm). The sigma is now 0.77, 0.69 and 1.06 mV at typical,
slow_cold and fast_hot (strongarm_offset, 32, 16 and 16 draws, schematic).
