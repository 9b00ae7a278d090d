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

Fix: the trim bench reaches every code along one DC sweep. The sweep variable steps through 34
states (code 0, then each bit alone, code 15, the half unit and full scale on each sign, each code
followed by code 0 again), one volt a state in eight points, and each gate follows it linearly from
one state to the next, so each point starts from the last and only the first point, code 0, is a
cold operating point. A first version
swept each code from code 0 on its own and gave the same figures; run alone on the model bench's own
deck of draw 6 at slow_cold it gave bit3_set_mv = -9.67 with no stepping failure, and every other
figure of that draw to the printed digit of the cold operating points. Its model bench at slow_cold
(`signoff sim signoff/kettle_trim.toml model --corner slow_cold`, extracted core of commit 7ea7d21)
printed a 99% trimmed offset of 0.82 mV; the nominal trimmed offset moved from -0.36198 to -0.36195 mV
and the fitted curvature from 1.4122 to 1.4123 per volt, and the figures that do not use the trim law
did not move. The single sweep gives the same figures as the cold operating points to the printed digit on the
nominal draw at fast_hot, and on draw 6 at slow_cold every figure but bit3_set_mv, which is -9.67 mV.
At fast_hot it took 11.1 s of CPU against 30.7 s for the cold operating points and 39.6 s for one
sweep a code (each with other simulations running on the machine). A sweep through the codes without
the returns to code 0 took 75 s on draw 6 at slow_cold, so the returns stay.
