# Converter CMRR

The OTA core turns the pseudo-differential input pair into one output with the super-diode converter.
Its four-inverter aux amplifier holds node a at AGND, so the mirror I2 to I2' copies the current of I1
with equal drain voltages. The conventional inverter converter diode-connects I2 instead, and node a
then moves with the input common mode. This page compares the two with every other device the same.

## Running it

You run `python3 -m kettle_trim.cmrr`, which calls

    signoff sim benches/model/dev.toml cmrr --corner typical --at converter=0,1 -j 2 --out build/cmrr/runs

and writes this page and cmrr.png from the two run logs. Both converters are schematic netlists at the
typical corner (tt, 0.8 V, 27 C). The conventional core is benches/cmrr/ota_conventional.spice, which
differs from the OTA core only in its converter (benches/cmrr/conventional_diode.spice).

## Testbench

The inputs inm and inp move together from 0.3 to 0.5 V in 25 mV steps, while AGND stays at
mid-supply through 1 kohm. AGND is held because in the stage it is a fixed reference for the aux
amplifier and the trim units, and it does not follow the inputs. A sweep that moved it would shift those
biases as well, and the figure would no longer isolate the converter.
The trim DAC is off (code 0) and the reset switches are open. A DC servo on inm holds the output near
mid-supply through 1 GH and opens above 1 mHz, as in the openloop bench. Its gain is 1, so the output
sits off mid-supply by the input offset, which the table lists. The load is 2 pF of cap_cmim.

At each level the bench runs two AC analyses at 10 Hz: 0.5 V on inm against -0.5 V on inp for the
differential gain, and 1 V on both for the common-mode gain. CMRR is their ratio in dB.

## Results

| Common mode (V) | Super diode CMRR (dB) | Conventional CMRR (dB) | Super diode output from mid (mV) | Conventional output from mid (mV) |
|---|---|---|---|---|
| 0.300 | 41.9 | 12.4 | -2.8 | -21.3 |
| 0.325 | 46.5 | 13.3 | -2.7 | -14.9 |
| 0.350 | 69.0 | 13.7 | -2.6 | -9.1 |
| 0.375 | 46.1 | 13.2 | -2.7 | -3.1 |
| 0.400 | 41.8 | 12.1 | -2.8 | 3.4 |
| 0.425 | 40.6 | 11.0 | -3.1 | 11.1 |
| 0.450 | 42.5 | 10.8 | -3.3 | 19.5 |
| 0.475 | 53.3 | 12.0 | -3.4 | 27.4 |
| 0.500 | 47.3 | 13.9 | -3.4 | 33.8 |

At mid-supply the super diode gives 41.8 dB and the conventional converter
12.1 dB. Over the range the worst figures are 40.6 dB at 0.425 V
and 10.8 dB at 0.450 V. The output offset moves with the common mode by 55.1 mV for the conventional converter and by 0.8 mV for the super diode.
The sharp peaks of the super diode are levels where its small common-mode gain dips through a null.

![CMRR against input common mode, schematic, typical](cmrr.png)

Only the typical corner was run. Mismatch is not included, so these figures are the systematic
rejection of each converter.
