# Trim bench settling in a wrong state on one draw

The sign-off run's model bench at slow_cold printed a 99% trimmed offset of 105.5 mV (the stretch
row offset_yield_stretch, at most 1.5 mV), where 1.43 mV had been printed before. 26% of its 10,000
model draws ended beyond 2 mV.

Cause: not the circuit but the trim bench. On draw 6 of the model bench at slow_cold, the operating
point with bit 3 alone on the set side failed dynamic gmin stepping, true gmin stepping and source
stepping, and ngspice's fallback transient, slowed by the bench's 1e9 H servo inductor, stopped in a
state 205.4 mV from the right one (bit3_set_mv = 205.38 against -9.7 mV on every other draw). The
spread of that bit over the 16 draws became 44 mV, and the model's draws then searched with a
wrong MSB-1 weight. Each of the bench's operating points started cold, from the nodesets alone.

Fix: the trim bench reaches every code by a DC sweep of a ramp from code 0 in 16 steps of vdd/16;
the selected magnitude bits and the half unit follow the ramp through VCVS of gain 1, so each
point starts from the last. Run alone on the model bench's own deck of draw 6 at slow_cold, the
sweep gives bit3_set_mv = -9.67 with no stepping failure, and every other figure of that draw to
the printed digit of the cold operating points (14 s on one core).
The whole model bench at slow_cold (`signoff sim signoff/kettle_trim.toml model --corner slow_cold`,
extracted core of commit 7ea7d21 with the swept trim bench) then printed a 99% trimmed offset of
0.82 mV. The nominal trimmed offset moved from -0.36198 to -0.36195 mV and the fitted curvature
from 1.4122 to 1.4123 per volt; the figures that do not use the trim law did not move.
