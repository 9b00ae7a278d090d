# Calibration misled by an unsettled reset cycle

In the first cut, 5 of the 23 fixed-seed mismatch draws that finished ended calibration with
more than 2 mV of offset at the held output, the worst at 6.05 mV (slow_cold draw 8, schematic,
sign-off run of the first cut). That draw kept the MSB although its held output then sat 6 mV
above AGND.

Cause: at slow_cold S5 cannot park vout near AGND within a phi1 phase, because I5 drags the 2 pF
load at about 25 mV/us. A reset cycle that follows an integrate cycle therefore started its
closed-loop phase from far off AGND and was still 10 to 16 mV short when the integrate cycle
began. The same slow park left vout at 0.50 to 0.54 V at the end of a normal track, so x
started a 15% hold 24 mV above vdd.

Fix: S6, a 4 um transmission gate at L = 1 um in the output stage, closes with S5 and parks
vout at AGND within phi1 at every corner. The closed loop of a reset cycle then moves only by
the offset. On the same eight slow_cold draws the worst offset fell from 6.05 to 0.59 mV
(`signoff sim signoff/kettle_trim.toml cal --corner slow_cold --samples 8`, schematic core), and
x now stays at least 130 mV inside the rails after calibration (figure x_excursion_mv of the cal
bench, extracted core, in the clean-clone CI run on the commit that added the drawn core).
