# Calibration misled by slow settling at slow_cold

In the sign-off run, 5 of the 23 fixed-seed mismatch draws that finished ended calibration with
more than 2 mV of offset at the held output, the worst at 6.05 mV (slow_cold draw 8, schematic).
That draw kept the MSB although its held output then sat 6 mV above AGND. A 24th draw (fast_hot
draw 1) stopped with timestep too small and is not yet understood.

Cause, from the waveforms of that draw: at slow_cold S5 cannot park vout near AGND within a
phi1 phase, because the first stage drags the 2 pF load through S5 at about 25 mV/us. A reset
cycle that follows an integrate cycle therefore starts its closed-loop phase from a rail, and the
closed loop then rises with a slow tail of about 0.7 mV/us, still 10 to 16 mV short when the
integrate cycle begins. The search compares an unsettled output, while normal track and hold
starts near the final value and settles. The slow tail is most likely the super-diode loop
recovering at node b, which the small aux current can only slew slowly after the large step.

Fix: not made yet. Candidates are a reset cycle that parks vout at AGND through the sampler
rather than through S5, and an aux amplifier that can slew node b faster. The row stays in
signoff/pending with its best figure.
