# Hold-loop bench at a wrong bias at fast_hot

With X fed through a plain 10 Gohm resistor from vout, the hold_loop bench at fast_hot put vout
at 33 mV, a rail, and reported a margin taken at that point (schematic).

Cause: at 85 C the off switches on X leak about 50 pA, which drops 0.4 V across 10 Gohm. A first
repair with a bench servo had its controlled source referred to AGND, which let AGND follow vout
at AC and cut the loop gain by 25 dB at code 0.

Fix: X still takes its DC point through 10 Gohm, but from a slow servo referred to ground that
holds vout at AGND. Its pole at 0.16 Hz keeps it out of the loop above 1 kHz.
