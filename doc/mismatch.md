# Offset after calibration over mismatch

This file and doc/mismatch.png are written by `make mismatch` (kettle_trim/mismatch.py), which runs
the cal bench with `signoff sim signoff/kettle_trim.toml cal --samples 32` at each corner, on the extracted
OTA core and the other blocks' schematics. The draws are signoff's fixed seeds 1 to 32. The limit is
the specification's 2 mV, and a draw that gave no figure counts as a miss.

| Corner | Draws | Worst (mV) | Mean (mV) | Sigma (mV) | Over the limit | Failed runs |
|---|---|---|---|---|---|---|
| typical | 32 | 0.74 | 0.35 | 0.20 | 0 | 0 |
| slow_cold | 32 | 0.71 | 0.37 | 0.17 | 0 | 0 |
| fast_hot | 32 | 1.50 | 0.66 | 0.47 | 0 | 0 |

Worst figures of the mends over every draw that ran:

| Corner | Unit gate settling at a strobe (% of a step) | Decision threshold at x (mV) | Wrong decisions |
|---|---|---|---|
| typical | 3.69 | 0.02 | 0 |
| slow_cold | 3.69 | 0.06 | 0 |
| fast_hot | 3.42 | 0.14 | 0 |

On a mismatch draw the gate figure also holds the reference string's own unit mismatch, a static
error of the level rather than of its settling, so the settling itself is the nominal draw's figure
in the cal bench.

![Held offset after calibration over the mismatch draws](mismatch.png)
