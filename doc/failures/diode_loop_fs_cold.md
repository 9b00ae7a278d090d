# Super-diode loop margin at fs and -20 C

At the fs crossing at -20 C and 0.75 V the super-diode loop's phase margin was 49.0 degrees
against the specification's 50 (diode_loop, `make crossings`, extracted core). It was 52.4
degrees at slow_cold and above 54 degrees at the other crossings. The loop crossed at 26 MHz,
7.6 times the hold loop's crossover, where the design aimed at about 5 times.

Cause: the extraction puts about 61 fF on node a and 7 fF on n3, against 10 fF and none in the
first schematic estimate. Both loads move their poles toward the loop's crossover. At fs and
-20 C node a costs about 41 degrees of phase at the crossover and n3 about 20.

Fix: I4' and I3', the aux amplifier's output pair that drives bo, are 1.3 times longer than I4
and I3 (NMOS 1.3 um, PMOS 0.65 um), in the schematic and in the layout's size table. That lowers
the loop's gain at b without loading a or n3. The crossover at fs and -20 C fell to 22.6 MHz and
the margin rose to 52.4 degrees (`signoff sim benches/crossings/crossings.toml diode_loop
--corner fs_cold`, extracted core). These lengths were chosen from screens on edited copies of
the extracted netlist:

| Change | diode_loop at fs_cold | hold_loop at fast_hot, 1 pF |
|---|---|---|
| none | 49.0 deg | 59.6 deg |
| I4' and I3' 1.2 times longer | 51.7 deg | 57.3 deg |
| I4' and I3' 1.3 times longer (the fix) | 52.4 deg | 56.2 deg |
| I4' and I3' 1.5 times longer | | 54.1 deg |
| I4' and I3' 2 times longer | | 49.3 deg |
| every aux PMOS at L = 0.6 um | 47.9 deg | |
| every aux PMOS at L = 0.7 um | 46.8 deg | |

Longer output devices trade the hold loop's margin at fast_hot and 1 pF against the super-diode
loop's, and longer aux PMOS all round slow the pole at n3, which makes the loop worse. The first
row and the fix come from extractions of the drawn layout before and after the change, the other
rows from the screens.

After the change, diode_loop and hold_loop were rerun at every crossing of
benches/crossings/crossings.toml (`signoff sim benches/crossings/crossings.toml diode_loop` and
`... hold_loop`, extracted core). The least super-diode margin is 52.4 degrees at fs and -20 C,
and the least hold margin 52.6 degrees at sf, -20 C and 1 pF. The other benches of doc/crossings.md
were not rerun, so that record predates the change.

Later the whole aux amplifier was rebuilt from one unit finger, so the 1.3 times longer output pair
is gone (Super-diode loop margin over mismatch); fs at -20 C now gives at least 59.5 degrees over 16 draws.
