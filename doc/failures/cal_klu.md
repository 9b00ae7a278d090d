# KLU in the calibration bench

The cal bench set `.options klu` to shorten its run. On the redrawn core with the mirrored output
stage it ran over 13 minutes at typical with KLU, against 5 minutes 15 seconds without it (one
ngspice thread each, extracted core). On the schematic the thd bench was slower still with KLU.

Fix: the cal bench no longer sets KLU. The thd bench kept it for a while, because on that
extraction it ran in 3 minutes 51 seconds with KLU and 4 minutes 3 seconds without. On the core with
the load twins and the output stage at 0.8 of its current, the first 80 us of the thd bench took
30,211 Newton iterations with KLU against 10,004 without, so the thd bench no longer sets it either.
The AC benches (diode_loop, hold_loop, openloop) set it, because there it halves the time with the
same figures.
