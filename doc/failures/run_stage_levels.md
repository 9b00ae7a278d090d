# make run stopped on undefined bench levels

`make run` stopped with undefined parameters agnd_offset, input_low and input_high once the cal
bench took its levels from benches/levels.param (make run, typical, schematic core).

Cause: signoff includes benches/levels.param through the configuration's [spice] include, but
kettle_trim/run_stage.py builds its own deck from the cal bench and did not include it.

Fix: run_stage includes benches/levels.param after the kit header, and a test checks that the
include comes before the first use of the levels. make run now passes on a clean clone.
