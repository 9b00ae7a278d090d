# Offset from the idle current of the trim units

The first trim DAC shifted the untrimmed offset to +24.6 mV at typical and +47.4 mV at slow_cold
(trim-step run, code 0), against -1.7 and -4.5 mV without it. At slow_cold that left the trim
range too short on one sign.

Cause: the units are inverters whose gates rest at AGND. At a corner where the NMOS and PMOS
are skewed they carry a net idle current into z, and nothing matches it at node a.

Fix: a dummy bank of the same units, gates at AGND, on node a. The offset at code 0 is now
-2.7, -7.8 and +3.9 mV at the three corners (trim-step run, schematic).

Later the dummy bank became a twin bank of switched units, whose gates step the other way from
those on z (Trim steps split by sign on lighter units). At code 0 it still carries the idle current.
