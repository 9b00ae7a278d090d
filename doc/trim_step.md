# Trim law

The trim DAC steps the OTA's offset by a fixed fraction of the gate step of its units. You can
reproduce the record below with `make trimstep`, which runs kettle_trim.trimstep: the OTA core
as a unity-gain follower into 2 pF, every code from -31 to +31 plus the rounding unit of each
sign, at the three locked corners, on the schematic. It writes build/trimstep/trim_step.csv and
the plot trim_step.png beside this page. Positive codes have sign set and move the output down.

![Trim law](trim_step.png)

In a follower the output shift equals the input-referred shift. The held output of the
flip-around stage moves by this shift over the feedback factor, about 1.13 times more.

| Corner | Offset at code 0 (mV) | Range, sign set / clear (mV) | Mean step, sign set / clear (mV) | Smallest / largest step (mV) | Rounding unit, sign set / clear (mV) |
|---|---|---|---|---|---|
| typical | -2.41 | -30.0 / +36.0 | 0.97 / 1.16 | 0.89 / 1.27 | -0.57 / +0.50 |
| slow_cold | -9.28 | -30.7 / +35.6 | 0.99 / 1.15 | 0.84 / 1.17 | -0.56 / +0.58 |
| fast_hot | +11.71 | -35.4 / +40.5 | 1.14 / 1.31 | 1.08 / 1.41 | -0.64 / +0.59 |

Each bit steps a bank on z and its twin bank on a in opposite directions, so the single steps of
the two signs agree within about 1% near code 0. The mean steps differ by about 15%, because the
OTA's own transfer curves at 20 to 30 mV from its balance point, which the codes near full scale
reach. The mean step moves by only 1.18 times between typical and fast_hot, against the 2.7 times
by which the inverter's I/gm moves. The range covers at least 30 mV on either sign at every
corner, against a design target of 24 mV. The largest step leaves at most 0.70 mV at the input
after rounding, 0.82 mV at the held output.

The code-0 offsets come from the sg13_lv threshold skew at each corner and are the part that
the start-up calibration removes.
