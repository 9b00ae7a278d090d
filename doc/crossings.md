# Crossings

This file is written by `make crossings` (kettle_trim/crossings.py), which runs the benches below
with `signoff sim benches/crossings/crossings.toml` on the drawn core's extraction and the other blocks' schematics,
each on its nominal draw. The tables are signoff's own row tables of each run, copied unchanged.
A row's Where column names the crossing corner or the locked corner it was run at. Every row is judged
at every corner of its set, so rows that the specification holds at typical alone (power,
function_typical) also show their figures at the crossings, and signoff exits 1 when they miss there.
Slow and cold at 0.75 V is the locked corner slow_cold, which CI runs, so it is not repeated here.

## corners

Process, supply and temperature crossings, every block in the stage on its nominal draw.

Benches: openloop, hold_loop, diode_loop, cal, linearity, thd, startup, trim. Corners: fast_hot_low, ss_hot, ff_cold, sf_cold, sf_hot, sf_hot_high, fs_cold, fs_hot, mos_slow_passives_fast, mos_fast_passives_slow. ngspice options: method=gear reltol=1e-4 chgtol=1e-13.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.7298 | mV | sf_cold | 0.0863 | 0.7298 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | ss_hot | 14.991 | 14.991 | met on the schematic |
| Open-loop DC gain at mid-supply output | at least 40 | 48.079 | dB | fs_cold | 48.079 | 51.921 | met |
| Held-output gain, best-fit slope for inputs from 15% to 85% of the supply | at least 0.985, at most 1 | 0.99697 |  | sf_cold | 0.99279 | 0.99697 | met on the schematic |
| THD of held samples, 4 kHz input at 70% of the supply peak-to-peak, 2 pF load | at most -40 | -55.549 | dBc | fast_hot_low | -68.088 | -55.549 | met on the schematic |
| Open-loop unity-gain bandwidth into 2 pF | at least 0.5 | 0.67586 | MHz | mos_slow_passives_fast | 0.67586 | 6.3958 | met |
| Hold-phase loop phase margin, loads from 1 to 5 pF | at least 50 | 57.953 | deg | sf_cold cload=1p | 57.953 | 84.237 | met on the schematic |
| Supply power after calibration | at most 40 | 76.787 | uW | mos_fast_passives_slow | 4.144 | 76.787 | missed on the schematic |
| THD of held samples, stretch goal | at most -50 | -55.549 | dBc | fast_hot_low | -68.088 | -55.549 | met on the schematic (stretch) |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 2.8356 | mV | fast_hot_low | 1.163 | 2.8356 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 2.8356 | mV | fast_hot_low | 1.163 | 2.8356 | met on the schematic |
| Phase margin of the super-diode local loop | at least 50 | 55.848 | deg | sf_hot | 55.848 | 63.122 | met on the schematic |
| Settling of the self-biased core after the supply reaches 90% | at most 50 | 1.85 | us | fast_hot_low | 1.85 | 1.85 | met on the schematic |
| Trim reach from code 0 at the OTA input, on the weaker sign | at least 24 | 26.395 | mV | ss_hot | 26.395 | 36.249 | met |
| Trim reach toward the side that corrects the untrimmed offset, less that offset, at the OTA input | at least 25 | 28.505 | mV | sf_hot | 28.505 | 41.327 | met |

## rail_inputs

Inputs at 2% and 98% of the supply in place of 15% and 85% in the cal bench.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4 chgtol=1e-13.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.4562 | mV | typical | 0.0513 | 0.4562 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | typical | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 77.057 | uW | fast_hot | 3.9925 | 77.057 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 19.651 | mV | fast_hot | 4.4773 | 19.651 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 19.651 | mV | fast_hot | 4.4773 | 19.651 | missed on the schematic |

## agnd_high

AGND 10 mV above mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4 chgtol=1e-13.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.8169 | mV | fast_hot | 0.0633 | 0.8169 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 74.448 | uW | fast_hot | 4.5752 | 74.448 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 3.2978 | mV | fast_hot | 1.2171 | 3.2978 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 3.2978 | mV | fast_hot | 1.2171 | 3.2978 | met on the schematic |

## agnd_low

AGND 10 mV below mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4 chgtol=1e-13.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.2682 | mV | typical | 0.0847 | 0.2682 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 80.906 | uW | fast_hot | 3.5218 | 80.906 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 2.6919 | mV | fast_hot | 0.9573 | 2.6919 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 2.6919 | mV | fast_hot | 0.9573 | 2.6919 | met on the schematic |
