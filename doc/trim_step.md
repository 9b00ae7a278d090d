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
| typical | -2.70 | -35.7 / +38.4 | 1.15 / 1.24 | 1.05 / 1.36 | -0.67 / +0.59 |
| slow_cold | -7.01 | -33.5 / +37.5 | 1.08 / 1.21 | 0.90 / 1.24 | -0.67 / +0.69 |
| fast_hot | +3.93 | -40.0 / +41.4 | 1.29 / 1.34 | 1.24 / 1.43 | -0.74 / +0.68 |

The law is close to linear on both signs at every corner, and the mean step moves by only 1.15
times between slow_cold and fast_hot, against the 2.7 times by which the inverter's I/gm moves.
The range covers at least 33 mV on either sign at every corner, against a design target of 24 mV.
The 96 draws of `make mismatch` ended at trim codes of magnitude 14 or less (the runs behind doc/mismatch.md),
well inside the range, although 4 sigma of the untrimmed spread has not been computed from them. The largest step leaves at most 0.72 mV at the input after rounding,
0.81 mV at the held output.

The code-0 offsets come from the sg13_lv threshold skew at each corner and are the part that
the start-up calibration removes.
