# Hold loop margin at the set-side full-scale code

With the trim at code +31 (sign set), the hold loop at 1 pF kept 51.0 degrees at slow_cold on the
nominal draw, against 62.6 at code 0, and fell to 45.1 degrees on the worst of 16 draws. At sf,
-20 C, 0.75 V it kept 49.8 degrees on the nominal draw and 45.7 on the worst of 16. The crossover
rose from 1.27 to 1.71 MHz at slow_cold, while code -31 left it at 1.27 MHz.

## Cause

A full-scale code moves x until I1 carries the trim current, about 32 mV below its code-0 level on
the set side and 38 mV above it on the clear side. At slow_cold the PMOS of I1 is in weak inversion
(gm/Id near 34 /V) and its NMOS in moderate inversion (near 24 /V). The PMOS gm therefore grows
almost exponentially as x falls, while the NMOS gm grows slowly as x rises. The first-stage gain
follows gm of I1, and nothing else in the loop moves much with the code.

| slow_cold, 1 pF, nominal draw | Code 0 | Code +31 | Code -31 |
|---|---|---|---|
| x against AGND (mV) | -9.8 | -41.5 | +28.6 |
| gm of I1, NMOS + PMOS (uS) | 13.6 + 12.9 | 7.2 + 31.0 | 23.9 + 3.5 |
| gm of I2' over gm of I2 | 1.00 | 1.00 | 1.00 |
| conductance at z (uS) | 4.58 | 4.54 | 4.67 |
| pole at z (MHz) | 5.5 | 5.3 | 5.1 |
| gain from x to z at 1 kHz | 5.78 | 8.36 | 5.86 |
| gain from z to out at 1 kHz | 68.3 | 68.3 | 68.3 |

The mirror gm falls from 47.8 to 40.1 uS at +31, so the super-diode loop also slows by about 8%.
That accounts for 1.9 of the 9.6 degrees that the path from x to z loses at the higher crossover,
and the rest comes from the crossover moving up toward the pole at z and the super-diode loop's
closed-loop pole. At sf_cold the PMOS dominates gm of I1 at every code (81, 109 and 60 uS at 0,
+31 and -31), so there the crossover moves both ways.

These figures come from scratch decks built on the run folder of the hold_loop bench (extracted
core), which the project does not keep. The decks read gm from the device instances at each code, open the loop at the OTA input
with x loaded by 50 fF, and drive an AC current into z. The opened loop gives 1.31, 1.81 and 1.30
MHz and 62.0, 49.8 and 62.2 degrees, within 6% and 1.2 degrees of the bench.

## Fix

The hold crossover is lowered at every corner, and I1 is left alone. Two changes lower it together.

- The load twins that cut the systematic offset (Untrimmed offset beyond the trim's reach at the
  skewed corners) add conductance on z, which lowers the first stage's gain and the crossover by
  17% at slow_cold (1.27 to 1.06 MHz at 1 pF, code 0).
- Both output currents run at 0.8 of those at which XMN5 and a 0.8 um XMP5 balance: XMP5 is
  0.64 um and XMN5O is 0.4 um against 0.5 um for XMN7. z therefore balances where it did, where I6'
  carries nothing, and the output conductance falls with the current, so the gain stays. The ratio
  sits in the NMOS pair, because the row of the output NMOS has room for a second strip while the
  PMOS row does not. XMP5's narrow-width shift is then not matched by the mirror, which moves the
  offset at x by about -0.3 mV at the fs crossings (fs_cold -4.66 to -5.01 mV, fs_hot -2.95 to
  -3.27 mV), well inside the trim's margin.

The core measures 6,366.1 um2.

| Extracted core, 1 pF unless given | Before | After |
|---|---|---|
| hold_loop pm_deg, slow_cold, nominal | 51.0 | 66.3 |
| hold_loop pm_deg, slow_cold, 16 draws | 45.1 to 61.0 | 61.1 to 70.7 |
| hold_loop pm_deg, sf_cold, nominal | 49.8 | 58.0 |
| hold_loop pm_deg, sf_cold, 16 draws | 45.7 to 54.5 | 53.7 to 61.7 |
| hold_loop pm_deg at 1, 2 and 5 pF, typical | 57.7, 69.8, 80.4 | 63.4, 73.5, 82.4 |
| hold_loop pm_deg at 1, 2 and 5 pF, slow_cold | 51.0, 66.8, 79.8 | 66.3, 76.6, 84.3 |
| hold_loop pm_deg at 1, 2 and 5 pF, fast_hot | 59.0, 70.2, 80.3 | 63.6, 73.2, 82.0 |
| GBW into 2 pF, typical / slow_cold / fast_hot (MHz) | 3.69 / 0.852 / 6.75 | 2.95 / 0.555 / 5.71 |
| super-diode over hold crossover at +31, slow_cold | 3.39 | 5.51 |

The margin is the least of codes 0, +31 and -31. The commands were:

```
signoff sim signoff/kettle_trim.toml hold_loop --corner typical,slow_cold,fast_hot --at cload=1p,2p,5p
signoff sim signoff/kettle_trim.toml openloop diode_loop --corner typical,slow_cold,fast_hot
make mismatch
```

`make mismatch` runs the 16 draws at slow_cold and at sf, -20 C, 0.75 V and records them in the
mismatch record. Note that the draws are not the same devices before and after. Each fixed-seed
draw follows the order of the extracted netlist, which a redrawn core changes.

The GBW at slow_cold falls to 0.555 MHz, 11% above the specification's 0.5 MHz. Its margin and the
hold loop's margin were traded against each other, and a larger current ratio would give GBW for
margin on the worst sf_cold draw.

## What did not work

- The ratio of 0.7 in the PMOS mirror (XMP5 0.56 um, XMP7M 0.7 um of XMP7, XMN7 and XMN5O 0.35 um),
  without the load twins, met the margin (54.5 and 54.3 degrees on the worst of 16 draws at
  slow_cold and sf_cold) with GBW at 0.603 MHz at slow_cold. Together with the load twins it would
  leave about 0.49 MHz (0.70 MHz times 0.7, an estimate), under the specification's 0.5 MHz, and
  XMP7 and XMP7M in two strips of the PMOS row made the core 6,480 um2, over the core's bound of
  6,415.1 um2.
- A ratio of 0.75 without the load twins left 51.1 degrees on the worst slow_cold draw.
- Lowering the current of XMN5 by its length instead (3.875 and 3.645 um for 0.8 and 0.85, with
  I6' following it), together with the load twins, moved the sf_cold crossover by only 5% at 1 pF
  (3.43 to 3.27 MHz at code 0), because the longer NMOS has the lower threshold. The worst of 16
  sf_cold draws gave 45.7 and 48.0 degrees.
- The load twins alone left 47.6 degrees on the worst of 16 sf_cold draws (51.8 nominal), while
  slow_cold held 53.7.

The thd bench no longer sets KLU (KLU in the calibration bench).
