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
core). The decks read gm from the device instances at each code, open the loop at the OTA input
with x loaded by 50 fF, and drive an AC current into z. The opened loop gives 1.31, 1.81 and 1.30
MHz and 62.0, 49.8 and 62.2 degrees, within 6% and 1.2 degrees of the bench.

## Fix

The hold crossover is lowered by 0.7 at every corner, and I1 is left alone. XMP5 goes from 0.8 to
0.56 um, XMP7M from 1 to 0.7 um beside XMP7, and XMN7 with XMN5O from 0.5 to 0.35 um. Both output
currents then fall by 0.7 and the output conductance with them, so the gain stays and z balances
where it did. The ratio is taken in the PMOS mirror because XMP5 is a PMOS as well, so the two
narrow-width shifts match at every process skew. XMP7 and XMP7M now take two strips, the output
PMOS row is reordered to keep its routing channel, and the core measures 6,390.6 um2.

Holding the crossover through the conductance at z was ruled out. The DAC's bank on z adds only
0.18 uS of the 4.58 uS there, its conductance falls on the set side, and the set side alone would
need about 2 uS more. Changing the inversion level of I1 would move the offset, matching and noise
of the whole input pair.

| Extracted core, 1 pF unless given | Before | After |
|---|---|---|
| hold_loop pm_deg, slow_cold, nominal | 51.0 | 61.1 |
| hold_loop pm_deg, slow_cold, 16 draws | 45.1 to 61.0 | 54.5 to 65.6 |
| hold_loop pm_deg, sf_cold, nominal | 49.8 | 58.3 |
| hold_loop pm_deg, sf_cold, 16 draws | 45.7 to 54.5 | 54.3 to 62.3 |
| hold_loop pm_deg, typical / fast_hot, 8 draws | 55.6 to 60.6 / 58.0 to 60.2 | 62.9 to 67.2 / 65.2 to 67.0 |
| hold_loop pm_deg at 2 and 5 pF, slow_cold | 66.8, 79.8 | 73.3, 82.8 |
| hold crossover at code 0 and +31, slow_cold (MHz) | 1.27, 1.71 | 0.91, 1.25 |
| GBW into 2 pF, typical / slow_cold / fast_hot (MHz) | 3.69 / 0.852 / 6.75 | 2.72 / 0.603 / 5.04 |
| gain_25_db / gain_75_db, fast_hot | 45.4 / 42.4 | 45.4 / 42.5 |
| super-diode over hold crossover, slow_cold, +31, alone / both loops | 3.39 / 2.71 | 4.66 / 3.99 |
| trim_margin_mv, fast_hot / fs_cold / fs_hot | 23.96 / 18.50 / 23.41 | 23.90 / 18.51 / 23.45 |
| thd_dbc, fast_hot | -54.9 | -54.6 |

The hold figures were made with these commands, and the others with the same pattern for
openloop, trim, diode_loop and thd:

```
signoff sim signoff/kettle_trim.toml hold_loop --corner slow_cold --at cload=1p --samples 16 -j 3
signoff sim benches/crossings/crossings.toml hold_loop --corner sf_cold --at cload=1p --samples 16 -j 3
signoff sim signoff/kettle_trim.toml hold_loop --corner typical,fast_hot --at cload=1p --samples 8 -j 3
```

Note that the draws are not the same devices before and after. Each fixed-seed draw follows the
order of the extracted netlist, which a redrawn core changes.

The thd bench no longer sets KLU. On the reordered core KLU took 42,489 Newton iterations for the
first 60 us against 13,007 with the default solver, for the same time points, and the full run at
fast_hot took 925 s against 369 s without it.

## What did not work

Scaling XMN5O against XMN7 (0.35 and 0.5 um) together with XMP5 met the margin (53.5 and 53.9
degrees on the worst of 16 draws at slow_cold and sf_cold). It moved the offset by -0.6 mV at fs,
-20 C and at fs, 85 C, which cut the trim margin there from 18.50 to 17.83 mV and from 23.41 to
22.75 mV. XMP5's PMOS narrow-width shift was then balanced by an NMOS one, and the two differ with
the process skew. The PMOS ratio costs about 1.4 degrees against it on the same draw (60.7 against
62.1 at +31 on the nominal draw at slow_cold), because the pull-down mirror runs at 0.7 of its
current and its pole at ga is slower. Splitting XMP7 and XMP7M into two strips in the old row order
added a routing track and made the core 6,464 um2.
