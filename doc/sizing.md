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
| GBW into 2 pF, slow_cold | 0.749 MHz (first cut), 0.555 MHz (now) | openloop bench, slow_cold; schematic, then extracted core in the clean-clone sign-off run on commit b69ca0b |
| DC gain, slow_cold / typical / fast_hot | 51.2 / 50.2 / 49.2 dB | openloop bench, extracted core, clean-clone sign-off run on commit b69ca0b |
| Whole-stage supply power, typical, after calibration | 23.7 uW | cal bench, typical, extracted core, clean-clone sign-off run on commit b69ca0b |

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
slow_cold, which would cap GBW at 0.4 MHz whatever the current. Two choices lift it:

- Diode-connected inverters I6 and I6' load a and z. I6' sets A1 near 7 and raises the node
  conductance without much capacitance. The overall gain comes from the output stage instead.
- The output stage keeps its gate area on z small (1.27 um2, a 0.15/3.1 um NMOS and a 0.8/1 um
  PMOS), so the Miller capacitance on z stays small.

## Super-diode loop

The super-diode loop is compensated at node b, whose capacitance is the gates of I2 and I2'. Its
crossover must be at least 4 times the hold crossover, with its own margin of 50 degrees on every
mismatch draw. Every aux device is built from one unit finger, an NMOS of 0.15/2 um and a PMOS of
1/0.2 um, with two fingers for I3 and I4 and one for I4' and I3', so bo balances at a = AGND and the
four inverters match. The long NMOS carries the aux current at the cold corners and the short PMOS
at the hot ones, which makes the loop's crossover follow the hold crossover across the corners.

I6 carries about 2.5 times the current of I6' (NMOS 0.38/1.5 um, PMOS 2.5/0.5 um), because the
pole at a must stay above the loop's crossover with the 44 fF of wiring that the drawn core puts on
a. Its conductance lowers the loop gain too, which the crossover ratio can afford now that the
output stage lowered the hold crossover. The record of the margin over mismatch is in the failure
note Super-diode loop margin over mismatch.

I6' is twice the output stage's input NMOS XMN5 (0.3/3.1 um in one finger) against twice the
0.8/1 um PMOS that balances XMN5 (1.6/1 um), so it carries no current where the output stage
balances, and a copy of I6 with its gate at agnd sits on z and carries I6's idle current there. The
two loads on z thus match those on a at every process skew, which cut the systematic offset at the
skewed corners to at most 5 mV at x (failure note Untrimmed offset beyond the trim's reach at the
skewed corners). They add conductance on z, which lowers the first stage's gain and the hold
crossover by about 17% at slow_cold.

I6' has a switch in each of its sources (NMOS 4/0.3 um and PMOS 8/0.3 um in four fingers each),
driven from the core's zload pin. The switches sit at the rails, so they add nothing on z, and
their resistance stays under 1.3% of 1/gm of I6' at every corner. The stage ties zload high. With
zload low (`signoff sim signoff/kettle_trim.toml diode_loop hold_loop --corner typical --at
zload_on=0`, extracted core), the super-diode loop alone keeps 65.0 degrees (61.4 to 67.2 over 8
draws), while the hold loop falls to -1.5, 15.1 and 39.7 degrees at 1, 2 and 5 pF, with its
crossover at 10.1 MHz at 1 pF. That mode is meant for a loop with a feedback factor near 0.1, not
for this stage's 0.83, so these are figures for the programmable-gain variant only.

## Trim unit

Each trim bit has a bank on z and an equal twin bank on a. Their units are replicas of I1' at 1/64
of its size (NMOS 0.15/9.6 um, PMOS 0.25/1 um), and a bit's gates step vdd/32 from AGND in opposite
directions, so each unit sinks or sources its own gm times the step, and current into a reaches z
through the I2 and I2' mirror. The even part of the unit's current law then cancels between the
banks, and sinks and sources stay equal at the skewed corners. A single bank stepped by 2 vdd/32
split them by 30% (failure note Trim steps split by sign on lighter units). The input-referred step
follows gm rather than the quiescent current, which matters because I/gm at L = 1 um is 2.7 times
larger at fast_hot than at slow_cold. At code 0 the twin bank carries the idle current of the bank
on z, which otherwise shifts the offset by up to 50 mV at skewed corners. The rounding unit steps
on z alone, half a step.

The gates are driven from a string of 32 equal rhigh units whose centre is AGND itself, so the on
levels sit a step above and below the same AGND that sets the off level. Every gate has its own
long-channel switch from each tap (NMOS 1/1 um, PMOS 1/0.3 um), so no shared node couples the bits,
and its worst time constant is 0.08 us at slow_cold for a -3 sigma switch. The string carries 0.5 uA
at typical. The DAC with its string and selectors runs on its own supply pin vddt, so the benches
read its share of the core current. A string of twice the resistance would lower that share by
about 0.7 points at typical, and was not taken because it doubles the string's area.

## Output stage

The open-loop gain used to fall toward the ends of the output range at fast_hot, because I5's
long NMOS, with its gate at AGND and the lowest threshold of the lv devices, sat in strong
inversion and left saturation early. The output NMOS is now a mirrored device: the NMOS on z feeds a
PMOS mirror and an NMOS mirror (XMP7 with XMP7M, 1/1 um, and XMN7 with XMN5O, 0.5/2.5 um), and the
mirrored NMOS, whose gate sits near 0.3 V at every corner, drives the output. The PMOS on z still
drives the output directly. Only the two output devices see the output swing. Both output currents
run at 0.8 of those at which XMN5 and a 0.8 um PMOS balance (XMP5 0.64/1 um, XMN5O 0.4/2.5 um
against 0.5/2.5 um for XMN7), which lowers the hold crossover by the same factor, so the hold loop
keeps 50 degrees at the set-side full-scale code (failure note Hold loop margin at the set-side
full-scale code). The GBW at slow_cold pays for it: 0.555 MHz into 2 pF (clean-clone sign-off run on commit b69ca0b), under the
plan's budget of 0.75 MHz and above the specification's 0.5 MHz, which keeps the comparator's
integration gain 2 pi GBW t_int near 17 over 4.8 us. The failure note
Output stage gain toward the rails holds the attempts that did not reach this.

In track both output devices are off (the mirror gate pulled low, the PMOS source opened), and S6
parks the load at AGND through two rhigh units in series, 72 to 153 kohm over the corners. The
resistor sets the park current, at most about 3.6 uA, so AGND moves by at most about 4 mV through
its 1 kohm source whatever its decoupling, and the load settles within 1 mV of AGND in under 3 us at
slow_cold. x therefore stays inside the rails at the start of every hold, and a calibration reset
cycle moves only by the offset.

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
