# Trim law

The trim DAC steps the OTA's offset by a fixed fraction of the gate step of its units. You can
reproduce the record below with `make trimstep`, which runs kettle_trim.trimstep: the OTA core
as a unity-gain follower into 2 pF, every code from -31 to +31 plus the round half unit of each
sign, at the three locked corners, on the schematic. It writes build/trimstep/trim_step.csv and
the plot trim_step.png beside this page. Positive codes have sign set and move the output down.

![Trim law](trim_step.png)

In a follower the output shift equals the input-referred shift. The held output of the
flip-around stage moves by this shift over the feedback factor, about 1.13 times more.

| Corner | Offset at code 0 (mV) | Range, sign set / clear (mV) | Mean step, sign set / clear (mV) | Smallest / largest step (mV) | Half unit, sign set / clear (mV) |
|---|---|---|---|---|---|
| typical | -2.73 | -35.9 / +38.4 | 1.16 / 1.24 | 1.06 / 1.36 | -0.68 / +0.59 |
| slow_cold | -7.78 | -34.1 / +36.0 | 1.10 / 1.16 | 0.95 / 1.24 | -0.67 / +0.68 |
| fast_hot | +3.92 | -40.3 / +41.3 | 1.30 / 1.33 | 1.25 / 1.42 | -0.74 / +0.68 |

The law is close to linear on both signs at every corner, and the mean step moves by only 1.2
times between slow_cold and fast_hot, against the 2.7 times by which the inverter's I/gm moves.
The range covers at least 34 mV on either sign at every corner, against the plan's 24 mV. The
untrimmed offset spread has not been measured by a committed run yet, so the margin over 4 sigma
of it is still open. The largest step leaves at most 0.71 mV at the input after rounding,
0.80 mV at the held output.

The code-0 offsets come from the sg13_lv threshold skew at each corner and are the part that
the start-up calibration removes.
