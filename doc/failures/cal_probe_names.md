# Calibration bench probes that exist in the extraction only

The cal bench probed the trim unit gates by their extracted names (xdut.xota.xtrim_g4). On the
schematic these nodes are named xdut.xota.xtrim.g4, so every gate measure failed, the gate
settling figure printed 0 % as if settled, and with ngspice's existence test in place the run
failed as a whole.

Fix: trim_dac brings its taps and unit gates out as ports, and ota_core names them at its own
level (trim_hi, trim_lo, trim_g4 and trim_ga4, for example), so that the schematic and the
extraction share one name. The gate check now compares each gate with the tap that it is switched
to, so the string's own mismatch no longer counts as settling error.
