# Untrimmed offset beyond the trim's reach at the skewed corners

The trim bench on the extracted core put the untrimmed offset at x at -17.7 mV at fs, -20 C,
0.75 V (fs_cold), where the clear side reaches +36.2 mV with the half unit, so the margin toward
the correcting side was only 18.5 mV on the nominal draw. Over 16 draws there the offset spread
from -33.3 to -9.4 mV (sigma 6.1), and on draw 8 it lay beyond the reach, so the search ended at
full scale with the offset untrimmed. The margin was also under 25 mV at fast_hot, fs_hot and
sf_hot (table below).

## Cause

The offset was systematic, and two terms made it. Both follow the trip points of the inverters,
which move off AGND at the skewed corners.

- The output stage balances (out at AGND) with z at its own trip point, up to 60 mV from AGND.
  The first stage's loads on z turned that level into an input offset with a weight of about
  1/5 to 1/6.
- I6 on a carries 2.5 times the current of I6' on z. Where the two trip off AGND, their idle
  currents at AGND differ, and nothing else on z matched the difference.

The terms were measured on the extracted core with a scratch copy of the trim bench's deck at
code 0, which the project does not keep. The balance term is the offset with out held at AGND less the offset with z held at AGND (the servo
taken from z through a gain of -1000). The load term is the difference of the idle currents of I6
and I6' at AGND (positive into the node), divided by gm1, from single devices of the kit at the
same corner with gate and drain at vdd/2. The rest follows node a's own error from AGND through
the conductances on a. It is largest at fast_hot, where a sits 4.8 mV below AGND.

| Corner | Offset (mV) | z at balance (mV) | Balance term (mV) | I6 / I6' idle current (nA) | Load term (mV) | Rest (mV) |
|---|---|---|---|---|---|---|
| typical | -2.38 | -15.8 | -2.50 | -161 / -139 | -0.18 | +0.30 |
| slow_cold | -9.73 | -29.5 | -4.69 | -192 / -59 | -4.87 | -0.18 |
| fast_hot | +11.78 | +15.6 | +2.60 | +2160 / +440 | +7.50 | +1.68 |
| fs_cold | -17.67 | -60.0 | -11.84 | -909 / -506 | -6.43 | +0.60 |
| sf_cold | +0.67 | +1.3 | +0.19 | +111 / +67 | +0.53 | -0.04 |
| fs_hot | -7.84 | -38.5 | -6.73 | -579 / -412 | -1.75 | +0.63 |
| sf_hot | +9.79 | +24.0 | +3.67 | +1048 / +377 | +5.40 | +0.72 |

The two terms have the same sign at every corner, so neither can be set against the other.

## Fix

Each load now has a twin on the other node, as the trim units already have.

- I6' is sized as two of the output stage's input devices in parallel (NMOS 0.3/3.1 um, twice
  XMN5, PMOS 1.6/1 um, twice the 0.8 um PMOS that balances XMN5). It carries no current where the
  output stage balances, so z rests there with x at AGND, and the balance point reaches x only
  through the output conductances on z. The output stage now runs at 0.8 of that current, with
  XMP5 at 0.64 um and the output NMOS mirror at the same ratio (Hold loop margin at the set-side
  full-scale code), so the balance point does not move.
- A copy of I6 with its gate at agnd (XMN6C, XMP6C) sits on z and carries I6's idle current
  there.

The step, the reach and the DAC's share of the current change by less than 8%. The
layout places the copy's PMOS at the end of the core's part of the PMOS row and its NMOS beside
XMN5 in the string's row, where neither costs a routing track, and the core's area falls from
6,415 to 6,391 um2. The layout passes `signoff run signoff/ota_core.toml`.

| Corner | Offset before (mV) | Margin before (mV) | Offset after (mV) | Margin after (mV) |
|---|---|---|---|---|
| typical | -2.38 | 34.3 | -1.07 | 35.9 |
| slow_cold | -9.73 | 29.1 | -1.05 | 37.0 |
| fast_hot | +11.78 | 24.0 | +1.00 | 33.6 |
| fs_cold | -17.67 | 18.5 | -4.66 | 32.2 |
| sf_cold | +0.67 | 31.6 | -0.04 | 43.8 |
| fs_hot | -7.84 | 23.4 | -2.95 | 29.1 |
| sf_hot | +9.79 | 21.4 | +1.30 | 28.6 |

The figures come from the extracted core:

    signoff sim signoff/kettle_trim.toml trim --corner typical,slow_cold,fast_hot -j 3
    signoff sim benches/crossings/crossings.toml trim --corner fs_cold,sf_cold,fs_hot,sf_hot -j 3

## Over mismatch

On 16 draws at the four crossings (`signoff sim benches/crossings/crossings.toml trim --corner
fs_cold,sf_cold,fs_hot,sf_hot -j 3 --samples 16`, extracted core) no draw now lies beyond the reach.

| Corner | Offset before (mV) | Least margin before (mV) | Offset after (mV) | Least margin after (mV) |
|---|---|---|---|---|
| fs_cold | -33.3 to -9.4 (sigma 6.1) | -0.3 (draw 8) | -20.6 to +2.7 (sigma 5.9) | 15.7 (draw 13) |
| sf_cold | -6.3 to +4.1 (sigma 3.4) | 28.0 (draw 14) | -4.9 to +6.3 (sigma 2.9) | 27.1 (draw 3) |
| fs_hot | -16.6 to -3.7 (sigma 3.6) | 12.8 (draw 8) | -10.6 to +2.4 (sigma 3.3) | 20.9 (draw 13) |
| sf_hot | +2.5 to +15.6 (sigma 3.7) | 16.1 (draw 14) | -1.6 to +9.3 (sigma 3.0) | 21.6 (draw 3) |

At fs_cold the margin's mean over the draws rose from 15.3 to 28.7 mV and its sigma fell from
7.0 to 5.1 mV. Note that the two sets of draws are not the same parts. The extraction numbers the
devices afresh when the layout changes, so signoff's fixed draws fall on other devices, and a
comparison draw by draw means nothing. The copy of I6 adds its own mismatch on z, about 1.1 mV
sigma at x at fs_cold (0.21 mV at x for 1 mV on its NMOS gate, 0.07 mV for its PMOS, schematic),
which is small against the sigma near 6 mV. That estimate takes the 3.9 mV um threshold spread on
which the input pair is sized.

## Side effects

The new loads on z lower the open-loop gain by up to 1.7 dB (slow_cold). The hold crossover falls
with it (1.27 to 1.06 MHz at slow_cold, 1 pF), so the hold loop gains margin there. Figures from
the extracted core, before and after:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain_db | 50.1 / 49.8 | 52.2 / 50.5 | 48.8 / 48.9 |
| gain_25_db | 48.9 / 48.7 | 51.2 / 49.4 | 45.4 / 44.4 |
| gain_75_db | 48.6 / 48.2 | 52.5 / 50.8 | 42.4 / 43.7 |
| gbw_mhz | 3.69 / 3.56 | 0.85 / 0.70 | 6.75 / 6.83 |
| hold_loop pm_deg, 1 pF | 57.7 / 58.1 | 51.0 / 59.9 | 59.0 / 58.7 |
| hold_loop pm_deg, 2 pF | 69.8 / 70.1 | 66.8 / 72.7 | 70.2 / 69.9 |
| hold_loop pm_deg, 5 pF | 80.4 / 80.6 | 79.8 / 82.5 | 80.3 / 80.2 |
| diode_loop pm_deg | 60.0 / 59.7 | 63.2 / 61.5 | 59.6 / 60.0 |
| diode_loop pm_deg, least of 8 draws | 57.0 / 56.9 | 57.4 / 56.3 | 57.2 / 57.8 |
| diode_loop fc_ratio | 5.13 / 5.34 | 5.00 / 6.23 | 4.54 / 4.47 |
| diode_loop fc_ratio, least of 8 draws | 4.68 / 4.24 | 4.18 / 4.97 | 4.07 / 4.31 |
| trim dac_share_pct | 18.5 / 17.8 | 10.8 / 10.0 | 29.1 / 27.7 |

The commands were `signoff sim signoff/kettle_trim.toml openloop --corner
typical,slow_cold,fast_hot -j 3`, the same for hold_loop with `--at cload=1p,2p,5p` and for
diode_loop with `--samples 8`. The hold loop's figure is the least over codes 0, +31 and -31. At
fast_hot it lost 0.4 deg at 1 pF. z now carries the larger gate of I6' (0.93 against 0.23 um2) and
2.5 fF more wiring (52.2 fF in all). How the 0.4 deg splits between the two was not run.

The super-diode loop loses 1.7 deg on the nominal draw at slow_cold. On the schematic the change
of I6' alone costs 1.0 deg there and the copy of I6 alone 0.1 deg (`--schematic`, 16 draws). Over
32 draws at slow_cold (`signoff sim signoff/kettle_trim.toml diode_loop --corner slow_cold -j 2
--samples 32`) the margin spreads from 51.6 to 73.0 deg (mean 62.1, sigma 4.9) against 51.6 to
72.3 deg (mean 62.6, sigma 5.1) before. An intermediate layout with the same devices and other
wiring gave 48.4 to 72.5 deg on its own 32 draws, so the spread over a set of draws moves by a few
degrees with the numbering of the extracted devices alone.

The calibration at fs_cold (`signoff sim benches/crossings/crossings.toml cal --corner fs_cold -j 1`,
extracted core) ends at code 4 on the clear side with 0.53 mV at the held output, 15 cycles and 1.84 mV of held
error. The copy of I6 draws its own idle current, which raises the core current by about 4% at
typical and 5% at fast_hot (from dac_share_pct, with the DAC's own current unchanged).

The output stage's input devices and I6' are now one design. If XMN5 or the balance ratio of the
output stage changes, I6' must follow it, or the balance term returns.

## After the hold loop's change

The output stage's current ratio of 0.8 came after the figures above. On the final core (commit
7ea7d21, extracted) the trim bench gives:

| Corner | Offset (mV) | Margin (mV) |
|---|---|---|
| typical | -1.11 | 35.9 |
| slow_cold | -0.87 | 37.2 |
| fast_hot | +0.84 | 33.7 |
| fs_cold | -5.01 | 31.8 |
| sf_cold | +0.13 | 32.0 |
| fs_hot | -3.27 | 28.7 |
| sf_hot | +1.44 | 28.5 |

On 16 draws at the four crossings (`make mismatch`, which runs the command above with
`--samples 16`):

| Corner | Untrimmed offset at x (mV) | Its sigma (mV) | Least margin (mV) | Mean margin (mV) | Beyond the reach |
|---|---|---|---|---|---|
| fs_cold | -11.5 to +7.8 | 5.7 | 27.1 (draw 15) | 31.5 | 0 |
| sf_cold | -5.1 to +7.1 | 3.7 | 26.5 (draw 14) | 33.0 | 0 |
| fs_hot | -8.7 to +3.3 | 3.8 | 23.8 (draw 10) | 27.2 | 0 |
| sf_hot | -4.3 to +8.6 | 3.8 | 22.2 (draw 14) | 28.1 | 0 |

No draw lies beyond the reach. The least margin over the draws, 22.2 mV at sf_hot, is under the
25 mV that the row asks of the nominal draw, as 16 draws of a sigma near 4 mV should give; the row
judges the nominal draw against 4 sigma of the offset, so that the draws keep a margin.

