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

The spread is far smaller than the 80 to 165 times of weak inversion that the Design review feared
(case 9). The lv NMOS threshold falls with channel length, and at L = 1 um the typical inverter
sits in moderate inversion, so the current falls only 7 times and gm 4.2 times from typical to
slow_cold. Only minimum-length devices reach the weak-inversion factor of 70.

## Decision: self-biased core, no current-regulated supply

With I1 at L = 1 um (NMOS 1/1 um, PMOS 16/1 um in four fingers), 0.75 MHz into 2 pF at
slow_cold and the typical power budget close together with a self-biased core:

| Figure | Value | Run |
|---|---|---|
| GBW into 2 pF, slow_cold | 0.749 MHz (first cut), 1.04 MHz (now) | openloop bench, slow_cold; schematic, then extracted core in the CI run on 5862e30 |
| DC gain, slow_cold / typical / fast_hot | 58.6 / 54.5 / 50.9 dB | openloop bench, extracted core, CI run on 5862e30 |
| Whole-stage supply power, typical, after calibration | 28.0 uW | cal bench, typical, extracted core, CI run on 5862e30 |

The current-regulated supply that was held in reserve in case they did not (Design review, cases 9
and 12) is therefore not adopted. It would also have been the wrong fallback. Holding the inverter
current constant by lowering the OTA's own rail leaves about 0.6 V across the core at fast_hot,
where the thresholds are about 100 mV lower, which is below the 85% output level that the held
gain and THD rows need. If a later revision needs a current regulation loop, it must keep the OTA
on full rails, for example by regulating the PMOS well bias (forward bias when slow).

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

The unit gates are driven from a string of 32 equal rhigh units whose centre is AGND itself, so
the on levels sit a step above and below the same AGND that sets the off level. Every switch in
the gate path is long-channel, because a minimum switch near mid-rail is subthreshold at
slow_cold (Trim unit gates that had not settled at the strobe).

## Gain at the ends of the swing

The DC gain falls toward the ends of the output range at every corner. The openloop bench holds
both inputs at AGND and moves the output with a DC servo, and prints the gain at 15%, 50% and 85%
of the supply. A scratch split of the same bench into the first stage (z over inm) and the output
inverter (vout over z) shows where the gain goes (openloop and its split, schematic core):

| Output level | 15% | 30% | 50% | 70% | 85% |
|---|---|---|---|---|---|
| First stage, typical (dB) | 15.5 | 15.3 | 15.3 | 15.2 | 15.1 |
| Output inverter, typical (dB) | 15.7 | 37.2 | 39.2 | 37.7 | 27.0 |
| First stage, fast_hot (dB) | 15.6 | 15.2 | 15.1 | 15.0 | 14.9 |
| Output inverter, fast_hot (dB) | 9.1 | 21.4 | 35.7 | 33.0 | 13.9 |

The first stage and the super-diode converter keep their gain across the range. The loss is in
I5, whose overdrive is set by vdd/2 against its thresholds, so near a rail one of its devices
leaves saturation, most at fast_hot where the thresholds are lowest. Node a rests 11 mV above
AGND at fast_hot (startup bench, a_offset_mv, extracted core), which the calibration removes
with the rest of the offset.

Decision: the trip point is not centred by a regulated well bias. Centring the trip point would
move node a and b back toward AGND, but it would not change the overdrive of I5 near a rail,
which sets the loss. The swing-end gain is kept as sized, because every row it feeds holds at
fast_hot on the extracted core: held-gain slope 0.9894 against 0.985, THD -46.8 dBc against
-40 dBc and the largest held error 4.8 mV against 7.5 mV. The stretch THD of -50 dBc stays
missed at fast_hot.

## Output park switch

S6 (4 um, NMOS at L = 1 um and PMOS at L = 0.3 um) ties vout to AGND while S5 is closed. It parks
the 2 pF load within phi1 at every corner, which I5 alone cannot do at slow_cold, so x stays
inside the rails at the start of every hold and the closed loop of a calibration reset cycle
moves only by the offset.

## Comparator

The AGND-side input of the StrongARM reaches AGND through a long NMOS held on (0.15/6 um, about
0.7 Mohm at typical) onto a 2 pF cap_cmim that matches the load on vout. The kit's rhigh was the
first choice there and stopped some transients with timestep too small (Comparator offset from
its own latch), so the long NMOS stays. The matching capacitor keeps the strobe's kickback common
mode. The strongarm_tb block bench prints kick_split_mv, the largest change of the difference
between the two input gates during the strobe:

| Matching capacitor | typical | slow_cold | fast_hot |
|---|---|---|---|
| 2 pF, as drawn | 1.97 mV | 1.00 mV | 3.54 mV |
| 6 fF (w = l = 2 um) | 102 mV | 53 mV | 161 mV |

Without the match the kickback splits the inputs by 50 to 160 mV and the comparator decides a
1 mV input the wrong way at every corner (strongarm_tb, schematic; the smaller capacitor was run
from a scratch copy of the cell), so the 2 pF stays.
