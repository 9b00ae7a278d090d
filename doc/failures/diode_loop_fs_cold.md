# Super-diode loop margin at fs and -20 C

At the fs crossing at -20 C and 0.75 V the super-diode loop's phase margin is 49.0 degrees
against the specification's 50 (diode_loop, `make crossings`, extracted core). It is 52.4
degrees at slow_cold and above 54 degrees at the other crossings.

Cause: the extraction puts about 61 fF on node a and 7 fF on n3, against 10 fF and none in the
first schematic estimate. Both loads move their poles toward the loop's crossover. Why fs at
-20 C is the least corner has not been traced.

Fix: not made yet. The candidates are a shorter dummy-bank wire on node a in the layout and a
smaller n3 track. The case is listed in signoff/pending.
