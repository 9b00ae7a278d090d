# Converter CMRR

The OTA core turns the pseudo-differential input pair into one output with the super-diode converter.
Its four-inverter aux amplifier holds node a at AGND, so the mirror I2 to I2' copies the current of I1
with equal drain voltages. The conventional inverter converter diode-connects I2 instead, and node a
then moves with the input common mode. This page compares the two with every other device the same.

## Running it

You run `make cmrr`, which calls

    signoff sim benches/model/dev.toml cmrr --corner typical,slow_cold,fast_hot --at converter=0,1 -j 2 --out build/cmrr/runs

and writes this page and cmrr.png from the six run logs. Both converters are schematic netlists at the
three sign-off corners. The conventional core is benches/cmrr/ota_conventional.spice, which
differs from the OTA core only in its converter (benches/cmrr/conventional_diode.spice).

## Testbench

The inputs inm and inp move together from AGND - 100 mV to AGND + 100 mV in 25 mV steps, while AGND
stays at mid-supply through 1 kohm. AGND is held because in the stage it is a fixed reference for the aux
amplifier and the trim units, and it does not follow the inputs. A sweep that moved it would shift those
biases as well, and the figure would no longer isolate the converter.
The trim DAC is off (code 0) and the reset switches are open. A DC servo on inm holds the output near
mid-supply through 1 GH and opens above 1 mHz, as in the openloop bench. Its gain is 1, so the output
sits off mid-supply by the input offset. The load is 2 pF of cap_cmim.

At each level the bench runs two AC analyses at 10 Hz: 0.5 V on inm against -0.5 V on inp for the
differential gain, and 1 V on both for the common-mode gain. CMRR is their ratio in dB.

## Results

| Corner | Converter | AGND - 50 mV (dB) | AGND (dB) | AGND + 50 mV (dB) | Worst over +-100 mV (dB) | Output offset span (mV) |
|---|---|---|---|---|---|---|
| typical | super diode | 44.2 | 53.1 | 52.7 | 37.4 at -100 mV | 0.6 |
| typical | conventional | 13.0 | 11.1 | 9.4 | 9.4 at +50 mV | 63.5 |
| slow_cold | super diode | 23.4 | 29.1 | 25.4 | 21.4 at -25 mV | 5.5 |
| slow_cold | conventional | 13.2 | 12.0 | 19.4 | 10.7 at -25 mV | 40.7 |
| fast_hot | super diode | 22.6 | 23.1 | 21.2 | 10.7 at -100 mV | 20.1 |
| fast_hot | conventional | 6.5 | 12.1 | 11.4 | -4.8 at -100 mV | 224.2 |

Sharp peaks in the curves are levels where a small common-mode gain dips through a null.

![CMRR against input common mode, schematic, three corners](cmrr.png)

Mismatch is not included, so these figures are the systematic rejection of each converter.
