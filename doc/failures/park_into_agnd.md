# Park current into AGND

S6 parked the 2 pF load at AGND at each phi1 through a plain switch, so the load's charge, up to
0.3 V from AGND after a hold, went into AGND at once. With 20 pF of decoupling behind 1 kohm AGND
moved by up to 21.6 mV after calibration at fast_hot (cal bench, schematic), against about 30 mV of
headroom in the aux amplifier below AGND.

Fix: S6 parks through two rhigh units in series (72 to 153 kohm over the corners), so the park
current, at most about 3.6 uA, and not the charge sharing with the decoupling, sets the disturbance:
at most about 4 mV through the 1 kohm source, whatever the decoupling. The load still settles to
within 1 mV of AGND in under 3 us at slow_cold. The cal bench prints agnd_excursion_mv. What
remains after the fix is the sampler's own charge: as phi1 starts, p steps from vout to the new
input while S2 ties x to AGND, which still moves AGND by about 8 mV at fast_hot with 20 pF.
