# False operating point in the CMRR bench

With a servo gain of 1000 the CMRR bench's operating point settled on a false solution, with a
common-mode gain above the differential one (CMRR bench, schematic, typical, during
development).

Cause: not traced further than the servo. With a gain of 1000 the bench's DC loop has more than
one operating point that .op can land on, and it landed on a wrong one.

Fix: the servo gain is 1, as in the openloop bench. The output then sits off mid-supply by the
input offset, which doc/cmrr.md lists beside each CMRR figure.
