# Noise peak from the hold bench's servo

The first noise bench took x's DC point from the hold_loop bench's servo (pole at 0.16 Hz, gain
1000, through 10 Gohm). Its .noise output rose 10 to 15 times near 50 Hz (noise bench, schematic, typical, during development).

Cause: the servo loop, closed through 10 Gohm and Cs, crosses near 50 Hz with almost no phase
margin. The hold_loop bench reads the loop from 1 kHz up, so the peak never reaches its figure.

Fix: the noise bench moves the servo's pole to 0.16 uHz (1 Mohm into 1 F), which puts the peak
near 0.05 Hz, below the band. vout stays within 0.4 mV of AGND at every corner.
