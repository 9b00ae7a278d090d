# Offset after calibration over mismatch

This file and doc/mismatch.png are written by `make mismatch` (kettle_trim/mismatch.py), which runs
the cal bench with `signoff sim signoff/kettle_trim.toml cal --samples 32` at each corner, on the extracted
OTA core and the other blocks' schematics. The draws are signoff's fixed seeds 1 to 32. The limit is
the specification's 2 mV, and a draw that gave no figure counts as a miss.

The mean, sigma and range are those of the signed offset, the worst is the largest magnitude.

| Corner | Draws | Worst (mV) | Mean (mV) | Sigma (mV) | Least to greatest (mV) | Over the limit | Failed runs |
|---|---|---|---|---|---|---|---|
| typical | 32 | 0.69 | -0.01 | 0.40 | -0.69 to +0.51 | 0 | 1 |
| slow_cold | 32 | 0.73 | -0.02 | 0.35 | -0.73 to +0.48 | 0 | 3 |
| fast_hot | 32 | 0.80 | -0.05 | 0.42 | -0.80 to +0.53 | 0 | 2 |

Worst figures of the calibration's own checks over every draw that ran:

| Corner | Unit gate settling at a strobe (% of a step) | Decision threshold at x (mV) | Wrong decisions | Longest decision (ns) | Trials left undecided |
|---|---|---|---|---|---|
| typical | 0.02 | 0.01 | 0 | 8 | 0 |
| slow_cold | 0.03 | 0.57 | 0 | 71 | 2 |
| fast_hot | 0.04 | 0.11 | 0 | 4 | 0 |

The gate figure compares each unit gate with the tap that it is switched to at the strobe, so the
string's own mismatch does not count as settling error. A trial is left undecided when the
comparator's latch stays balanced until phi1 rises, and the logic then keeps the previous decision.

![Held offset after calibration over the mismatch draws](mismatch.png)

## Hold loop over the trim code

hold_loop prints the margin at code 0 and at both full scales, and its figure pm_deg is the least of
the three. It was run at 1 pF on 16 draws at slow_cold (`signoff sim signoff/kettle_trim.toml hold_loop
--corner slow_cold --at cload=1p --samples 16`) and at sf, -20 C, 0.75 V (the same with
`benches/crossings/crossings.toml` and `--corner sf_cold`). The limit is the specification's 50 degrees.

| Corner | Draws | Least over the codes (deg) | At code 0 | At +31 | At -31 | Under 50 deg | Failed runs |
|---|---|---|---|---|---|---|---|
| slow_cold | 16 | 61.1 (draw 1) | 69.7 | 61.1 | 67.9 | 0 | 0 |
| sf_cold | 16 | 53.7 (draw 14) | 60.4 | 53.7 | 66.7 | 0 | 0 |

## Trim margin at the skewed crossings

The trim bench prints the untrimmed offset at x and the margin of the reach toward the side that
corrects it. It was run on 16 draws at fs and sf, -20 C and 85 C, 0.75 V (`signoff sim
benches/crossings/crossings.toml trim --corner fs_cold,sf_cold,fs_hot,sf_hot --samples 16`). A negative margin leaves the
offset beyond the reach.

| Corner | Draws | Untrimmed offset at x (mV) | Its sigma (mV) | Least margin (mV) | Mean margin (mV) | Beyond the reach | Failed runs |
|---|---|---|---|---|---|---|---|
| fs_cold | 16 | -11.5 to +7.8 | 5.7 | 27.1 (draw 15) | 31.5 | 0 | 0 |
| sf_cold | 16 | -5.1 to +7.1 | 3.7 | 26.5 (draw 14) | 33.0 | 0 | 0 |
| fs_hot | 16 | -8.7 to +3.3 | 3.8 | 23.8 (draw 10) | 27.2 | 0 | 0 |
| sf_hot | 16 | -4.3 to +8.6 | 3.8 | 22.2 (draw 14) | 28.1 | 0 | 0 |
