# Calibration finishing in eight cycles

The first cal run reported done 8 cycles after reset release, with each trial bit lasting one
cycle instead of two.

Cause: the bench's adc_bridge had different low and high thresholds. A phi1 edge that spends a
time step between them passes through the unknown state, and Verilog counts 0 to X and X to 1
as two rising edges, so the sequencer stepped twice a cycle.

Fix: the bridge into the logic uses one threshold at half the supply. The cal bench now counts
14.99 cycles at every corner (schematic).
