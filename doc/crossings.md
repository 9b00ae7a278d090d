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

Benches: openloop, hold_loop, diode_loop, cal, linearity. Corners: fast_hot_low, ss_hot, ff_cold, sf_cold, sf_hot, fs_cold, fs_hot, mos_slow_passives_fast, mos_fast_passives_slow. ngspice options: method=gear.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 1.3563 | mV | mos_fast_passives_slow | 0.1102 | 1.3563 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | sf_hot | 14.991 | 14.991 | met on the schematic |
| Open-loop DC gain at mid-supply output | at least 40 | 50.846 | dB | mos_fast_passives_slow | 50.846 | 58.556 | met |
| Held-output gain, best-fit slope for inputs from 15% to 85% of the supply | at least 0.985, at most 1 |  |  |  |  |  | not measured |
| Open-loop unity-gain bandwidth into 2 pF | at least 0.5 | 1.0286 | MHz | mos_slow_passives_fast | 1.0286 | 7.9831 | met |
| Hold-phase loop phase margin, loads from 1 to 5 pF | at least 50 | 54.486 | deg | sf_cold cload=1p | 54.486 | 85.43 | met on the schematic |
| Supply power after calibration | at most 40 | 87.874 | uW | mos_fast_passives_slow | 4.9458 | 87.874 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 5.2758 | mV | fast_hot_low | 0.5376 | 5.2758 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 5.2758 | mV | fast_hot_low | 0.5376 | 5.2758 | met on the schematic |
| Phase margin of the super-diode local loop | at least 50 | 49.041 | deg | fs_cold | 49.041 | 69.994 | missed on the schematic |

## rail_inputs

Inputs at 2% and 98% of the supply in place of 15% and 85% in the cal bench.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 1.5227 | mV | fast_hot | 0.1375 | 1.5227 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 88.129 | uW | fast_hot | 4.7941 | 88.129 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 19.666 | mV | fast_hot | 3.6583 | 19.666 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 19.666 | mV | fast_hot | 3.6583 | 19.666 | missed on the schematic |

## agnd_high

AGND 10 mV above mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.6988 | mV | fast_hot | 0.5011 | 0.6988 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | typical | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 85.452 | uW | fast_hot | 5.6306 | 85.452 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 5.5727 | mV | fast_hot | 0.9944 | 5.5727 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 5.5727 | mV | fast_hot | 0.9944 | 5.5727 | met on the schematic |

## agnd_low

AGND 10 mV below mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.7213 | mV | fast_hot | 0.2336 | 0.7213 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 92.529 | uW | fast_hot | 4.1126 | 92.529 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 5.5198 | mV | fast_hot | 0.5879 | 5.5198 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 5.5198 | mV | fast_hot | 0.5879 | 5.5198 | met on the schematic |
