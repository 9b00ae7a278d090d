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

Benches: openloop, hold_loop, diode_loop, cal, linearity, thd, startup, trim. Corners: fast_hot_low, ss_hot, ff_cold, sf_cold, sf_hot, sf_hot_high, fs_cold, fs_hot, mos_slow_passives_fast, mos_fast_passives_slow. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.6546 | mV | mos_slow_passives_fast | 0.0587 | 0.6546 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | ss_hot | 14.991 | 14.991 | met on the schematic |
| Open-loop DC gain at mid-supply output | at least 40 | 48.275 | dB | fs_hot | 48.275 | 52.235 | met |
| Held-output gain, best-fit slope for inputs from 15% to 85% of the supply | at least 0.985, at most 1 | 0.99725 |  | mos_slow_passives_fast | 0.99268 | 0.99725 | met on the schematic |
| THD of held samples, 4 kHz input at 70% of the supply peak-to-peak, 2 pF load | at most -40 | -55.183 | dBc | mos_fast_passives_slow | -68.304 | -55.183 | met on the schematic |
| Open-loop unity-gain bandwidth into 2 pF | at least 0.5 | 1.0305 | MHz | mos_slow_passives_fast | 1.0305 | 7.694 | met |
| Hold-phase loop phase margin, loads from 1 to 5 pF | at least 50 | 56.109 | deg | sf_cold cload=1p | 56.109 | 84.327 | met on the schematic |
| Supply power after calibration | at most 40 | 73.735 | uW | mos_fast_passives_slow | 3.9582 | 73.735 | missed on the schematic |
| THD of held samples, stretch goal | at most -50 | -55.183 | dBc | mos_fast_passives_slow | -68.304 | -55.183 | met on the schematic (stretch) |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 2.9969 | mV | mos_fast_passives_slow | 0.9319 | 2.9969 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 2.9969 | mV | mos_fast_passives_slow | 0.9319 | 2.9969 | met on the schematic |
| Phase margin of the super-diode local loop | at least 50 | 56.245 | deg | sf_hot | 56.245 | 64.045 | met on the schematic |
| Settling of the self-biased core after the supply reaches 90% | at most 50 | 1.85 | us | ss_hot | 1.35 | 1.85 | met on the schematic |
| Trim reach from code 0 at the OTA input, on the weaker sign | at least 24 | 26.117 | mV | ss_hot | 26.117 | 36.448 | met |

## rail_inputs

Inputs at 2% and 98% of the supply in place of 15% and 85% in the cal bench.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.6254 | mV | slow_cold | 0.2177 | 0.6254 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 73.993 | uW | fast_hot | 3.8065 | 73.993 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 18.869 | mV | fast_hot | 4.3898 | 18.869 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 18.869 | mV | fast_hot | 4.3898 | 18.869 | missed on the schematic |

## agnd_high

AGND 10 mV above mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.482 | mV | fast_hot | 0.0364 | 0.482 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 71.646 | uW | fast_hot | 4.35 | 71.646 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 3.1698 | mV | fast_hot | 0.7903 | 3.1698 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 3.1698 | mV | fast_hot | 0.7903 | 3.1698 | met on the schematic |

## agnd_low

AGND 10 mV below mid-supply, with the calibration input at AGND.

Benches: cal. Corners: typical, slow_cold, fast_hot. ngspice options: method=gear reltol=1e-4.
signoff exit status: 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Held-output offset after calibration, input at AGND, comparator error included | at most 2 | 0.7136 | mV | fast_hot | 0.1933 | 0.7136 | met on the schematic |
| Clock cycles from reset release to calibration done | at most 16 | 14.991 | cycles | slow_cold | 14.991 | 14.991 | met on the schematic |
| Supply power after calibration | at most 40 | 77.461 | uW | fast_hot | 3.3704 | 77.461 | missed on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply, typical corner | at most 7.5 | 3.2183 | mV | fast_hot | 0.9364 | 3.2183 | met on the schematic |
| Largest held-sample error after calibration, inputs at 15%, 50% and 85% of the supply | at most 7.5 | 3.2183 | mV | fast_hot | 0.9364 | 3.2183 | met on the schematic |
