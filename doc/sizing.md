# Sizing from the tables

The OTA is sized from the project's own inverter tables, not from gm/ID curves taken at a fixed
drain voltage. Every inverter of the core sits with its input and output near AGND, so the
tables sweep a self-biased sg13_lv inverter with both terminals held at AGND, at the three locked
corners. `make tables` builds them into build/tables/ (inverter.csv, current_factor.csv, the trip
points and the delay tables). The figures below come from that run, on the schematic models with
junction areas, at Wn = 1 um and the PMOS width that trips at AGND at typical.

## Current factor

| L (um) | Wp/Wn at typical | I typical / slow_cold | gm typical / slow_cold | I fast_hot / typical | I/gm typical, slow_cold, fast_hot (mV) |
|---|---|---|---|---|---|
| 0.13 | 1.05 | 71.0 | 48.5 | 10.4 | 21.5, 14.7, 40.3 |
| 0.5 | 12.2 | 10.5 | 5.8 | 3.7 | 30.9, 17.0, 52.9 |
| 1.0 | 15.3 | 7.0 | 4.2 | 3.2 | 33.6, 20.2, 55.4 |
| 2.0 | 17.9 | 5.6 | 3.6 | 3.0 | 35.2, 22.9, 56.6 |

I/gm is the mean device current over gmn + gmp, so its weak-inversion floor is n UT / 2.

The spread is far smaller than the 30 to 165 that the plan feared. The lv NMOS threshold falls
with channel length, and at L = 1 um the typical inverter sits in moderate inversion, so the
current falls only 7 times and gm 4.2 times from typical to slow_cold. Only minimum-length
devices reach the weak-inversion factor of 70.

## Decision: self-biased core, no current-regulated supply

With I1 at L = 1 um (NMOS 1/1 um, PMOS 16/1 um in four fingers), 0.75 MHz into 2 pF at
slow_cold and the typical power budget close together with a self-biased core:

| Figure | Value | Run |
|---|---|---|
| GBW into 2 pF, slow_cold | 0.749 MHz | openloop bench, slow_cold, schematic |
| DC gain, slow_cold / typical / fast_hot | 58.8 / 54.5 / 50.8 dB | openloop bench, schematic |
| Whole-stage supply power, typical, after calibration | 28.1 uW | cal bench, typical, schematic |

The current-regulated supply of the plan's risk paragraph is therefore not adopted. It would
also have been the wrong fallback. Holding the inverter current constant by lowering the OTA's
own rail leaves about 0.6 V across the core at fast_hot, where the thresholds are about 100 mV
lower, which is below the 85% output level that the held gain and THD rows need. If a later
revision needs a current regulation loop, it must keep the OTA on full rails, for example by
regulating the PMOS well bias (forward bias when slow).

## What sets the bandwidth at slow_cold

The slow_cold GBW is not limited by the absolute current but by the frequency plan. The output
pole is dominant, and the pole at z must stay above 5 times the hold crossover at 1 pF. For a
first stage of gain A1 this gives f_z >= 8 GBW(2 pF), where f_z is the conductance of z over its
capacitance. With plain inverters at L = 1 um the ratio gds / Cdd alone gives f_z near 3 MHz at
slow_cold, which would cap GBW at 0.4 MHz whatever the current. Two changes lift it:

- Diode-connected inverters I6 and I6' load a and z. They set A1 near 7 and raise the node
  conductance without much capacitance. The overall gain comes from I5 instead.
- I5 uses a long NMOS (0.15/2.5 um) and a short PMOS (1/1 um), which keeps its gate area and the
  Miller capacitance on z small.

The super-diode loop is compensated at node b, whose capacitance is the gates of I2 and I2'. The
aux inverters run at about a fifth of I1's current with minimum widths and short channels, so the loop crosses over between the
hold crossover and the pole at a, and the pole at n3 stays well above it.

## Trim unit

The unit of the trim DAC is a replica of I1' at 1/26 of its size whose gate steps by vdd/32 from
AGND. It sinks or sources its own gm times that step, so the input-referred step is set by the
size ratio and the step, and follows gm rather than the quiescent current. The tables show why
this matters: I/gm at L = 1 um is 2.7 times larger at fast_hot than at slow_cold, so a unit
current proportional to the replica's current would have grown the step by about that much. The
measured law is in Trim law.
