# Output sent to a rail in the gap after phi1

The first phase driver opened S5 when phi1 fell. In the sampler block bench (benches/blocks,
schematic) the OTA then ran open loop for the 200 ns gap while S1 opening moved p and x by
about 0.1 V, so vout went to a rail and x was kicked to 1.05 V at the start of hold.

Cause: with S5 open and S3 not yet closed, nothing holds the OTA's output during the gap.

Fix: S5 stays closed from phi1 until phi2 rises, and S3's gate logic waits for S5 to open, so
the two never overlap.

Later S5 was removed: the output stage turns its output devices off in track and S6 alone parks
the load, still from phi1 until phi2 rises (Output stage gain toward the rails).
