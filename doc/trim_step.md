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
| typical | -2.84 | -35.7 / +38.3 | 1.15 / 1.24 | 1.05 / 1.36 | -0.67 / +0.59 |
| slow_cold | -8.09 | -33.1 / +37.5 | 1.07 / 1.21 | 0.89 / 1.24 | -0.67 / +0.68 |
| fast_hot | +4.92 | -39.9 / +41.4 | 1.29 / 1.34 | 1.23 / 1.44 | -0.74 / +0.68 |

The law is close to linear on both signs at every corner, and the mean step moves by only 1.15
times between slow_cold and fast_hot, against the 2.7 times by which the inverter's I/gm moves.
The range covers at least 33 mV on either sign at every corner, against a design target of 24 mV.
The 96 draws of `make mismatch` ended at trim codes of magnitude 14 or less (the runs behind
doc/mismatch.md, before the aux amplifier's output pair was lengthened). The 64 draws of `make
model` (doc/model.md, extracted core) give an untrimmed spread of 4.7 to 5.7 mV sigma at x, so the code-0 offset
plus 4 sigma reaches 31 mV at slow_cold, inside the 33 mV of the weaker sign there. The largest
step leaves at most 0.72 mV at the input after rounding, 0.81 mV at the held output.

The code-0 offsets come from the sg13_lv threshold skew at each corner and are the part that
the start-up calibration removes.
