# KLU in the calibration bench

The cal bench set `.options klu` to shorten its run. On the redrawn core with the mirrored output
stage it ran over 13 minutes at typical with KLU, against 5 minutes 15 seconds without it (one
ngspice thread each, extracted core). On the schematic the thd bench was slower still with KLU.

Fix: the cal bench no longer sets KLU. The thd bench keeps it, because on the extraction it runs
in 3 minutes 51 seconds with KLU and 4 minutes 3 seconds without.
