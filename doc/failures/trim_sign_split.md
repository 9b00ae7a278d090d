# Trim steps split by sign on lighter units

The trim DAC took a third of the core current. The first lighter design had units at 1/53 of I1 in
W/L, gates stepped by 2 vdd/32 from AGND, and the dummy bank on node a halved. At typical the two
signs then split by 30% on bit 0 (-1.443 against +1.112 mV at x), and at slow_cold the full-scale
operating point failed to converge (trim bench, schematic).

Cause: the unit's PMOS (L = 1 um) is moderately inverted and curves more than the strongly
inverted long NMOS, so at a step of 2 vdd/32 sources beat sinks. Other unit proportions (NMOS up to
0.3/16 um, PMOS 0.15/0.5 um) kept a single unit's source-to-sink ratio at 1.23 to 1.31 at typical.

Fix: each bit has a bank on z and an equal twin bank on a, whose gates step vdd/32 from AGND in
opposite directions. Current into a reaches z through the I2 and I2' mirror, so the even part of
the unit's current law cancels. The units are 1/64 of I1 (NMOS 0.15/9.6 um, PMOS 0.25/1 um). On
the schematic the trim bench gives dac_share_pct 19.1, 7.8 and 31.9% at typical, slow_cold and
fast_hot, steps of 1.06, 1.07 and 1.19 mV, and bit 0 within 1% of its other sign, also with AGND
10 mV off mid-supply. Every gate now has its own switch from each tap, so no shared reference node
can couple the bits.
