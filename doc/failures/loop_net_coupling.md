# Super-diode loop margin on the first extraction

The first drawn core ran nodes a and z side by side along the shared routing channel. The
extraction put 126 fF between them, and the super-diode loop's phase margin fell to between 4.5
and 36 degrees over the three corners (diode_loop, `signoff sim signoff/kettle_trim.toml
diode_loop`, extracted core of the first layout), against at least 50.

Cause: the coupling loads node a, whose pole sits just above the loop's crossover, and feeds
the first stage's output z back onto a around the aux amplifier.

Fix: layout/ota_core.py routes the super-diode loop's nets on the outer tracks of the channel,
away from z. The margin returned to 60.7, 52.4 and 70.0 degrees at typical,
slow_cold and fast_hot (CI run on the commit that added the drawn core).
