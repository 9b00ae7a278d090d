# Trim steps split by an AGND error

In the first trim DAC the reference string ran from vss to vdd with its own mid tap at vdd/2 and
taps at plus and minus vdd/32 from it, while the unit gates rest at AGND when a bit is off. An AGND error of 10 mV, which
the bench's AGND source allows, then moved the on level of one sign toward AGND and the other away
from it. The two signs' steps split by about 80%, and the search then left up to a step of
residual on the weaker sign (design review, row C6).

Cause: the off level and the on levels came from different references.

Fix: the string is centred on AGND itself, with one unit from AGND to each tap, so both on levels
move with AGND. A 10 mV AGND error now changes the two steps by about 2.5% each. With AGND 10 mV
off mid-supply the offset after calibration stays at or below 0.72 mV (`make crossings`, sets
agnd_high and agnd_low, extracted core).
