# Kettle-Trim

Kettle-Trim is a self-calibrating switched-capacitor track-and-hold buffer for a 0.8 V
sensor-interface chip in IHP SG13G2. Clocked at 100 kHz, it samples its input rail to rail on a
1 pF cap_cmim capacitor and flips that capacitor around an inverter-based OTA to drive the 2 pF
sampling capacitor of the readout ADC. The OTA's differential-to-single-ended converter is the
super-diode mirror, in which a four-inverter aux amplifier pins the mirror's input node to AGND.
A 6-bit sign-magnitude current trim at the converter output, set by a successive-approximation
search at power-up, removes the OTA's offset. Every analog block is hand-written SPICE on
sg13_lv MOS, and the calibration logic is SystemVerilog.

```
 vin ──S1──┐                                 ┌────────────────── vout ── 2 pF (ADC)
 agnd ─S4──┤ p                               │           │
           Cs 1 pF          S3 (p to vout)   │           └── strongarm (vout vs agnd) ──► decision
           │ x                               │
 agnd ─S2──┤      ┌───────── ota_core ───────┘
           └──────┤ inm = x, inp = agnd
                  │ input_pair ─► super_diode ─► z ─► output_stage (S6 parks vout at agnd in track)
                  │                    trim_dac ─► z, twin units ─► a (own supply vddt)
 phi1, phi2 ─► phase_driver ─► S1..S6, comparator clock        cal_seq (SystemVerilog): sign, mag[4:0], round, cal, cal_int
```

The OTA core (input_pair, super_diode, output_stage and trim_dac) is drawn by layout/ota_core.py
and measures 7405.5 um2 (figure ota_core.area_um2 of `signoff run signoff/ota_core.toml`, in the CI
run named below). The
layout, its checks and its picture are described in doc/layout.md. The datasheet, written as a
user guide with pins, operation, calibration and every row at each corner, is doc/datasheet.md.

## Results

Every bench simulates the extracted OTA core, with the sampler, the phase driver and the
comparator as schematics with junction areas and estimated wire loads. signoff reports such a run
as "on the schematic", because part of it is still a schematic. The open-loop gain and the trim
law run on the extracted core alone. Model figures come from kettle_trim/model.py, which the
model bench fits at each corner to its own block simulations of the same netlists. Figures
marked CI come from the sign-off run that `make test` starts, in the clean-clone run of .ci/run on
commit 5862e30 (23.6 minutes on 8 cores, SIGNOFF PASS for both configurations), and the others
from the runs named beside them.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Offset after calibration, nominal draw | at most 2 mV | 0.01 mV | 0.03 mV | 0.26 mV | CI, cal |
| Offset after calibration, 8 mismatch draws | at most 2 mV | 0.01 to 0.50 mV | 0.14 to 0.77 mV | 0.10 to 0.98 mV | CI, cal |
| Trimmed offset met by 99% of 10,000 model draws (stretch) | at most 1.5 mV | 0.73 mV | 1.14 mV | 1.19 mV | CI, model |
| Calibration cycles from reset release | at most 16 | 14.99 | 14.99 | 14.99 | CI, cal |
| Open-loop DC gain at mid-supply output | at least 40 dB | 54.5 dB | 58.6 dB | 50.9 dB | CI, openloop |
| Open-loop gain at 15% / 85% output | | 31.2 / 42.2 dB | 49.5 / 54.3 dB | 24.8 / 28.6 dB | CI, openloop |
| GBW into 2 pF | at least 0.5 MHz | 4.24 MHz | 1.04 MHz | 6.94 MHz | CI, openloop |
| Held-output gain, 15% to 85% | 0.985 to 1.0 | 0.9964 | 0.9986 | 0.9894 | CI, linearity |
| THD, 4 kHz at 70% of the supply, 2 pF | at most -40 dBc | -59.1 dBc | -54.9 dBc | -47.0 dBc | CI, thd |
| Model THD against the transistors | at most 3 dB | 0.17 dB | 0.20 dB | 0.22 dB | CI, model |
| Hold-loop phase margin, 1 / 2 / 5 pF | at least 50 deg | 58 / 71 / 82 deg | 63 / 74 / 83 deg | 56 / 70 / 81 deg | CI, hold_loop |
| Super-diode loop phase margin, x at AC ground | at least 50 deg | 64.0 deg | 53.2 deg | 72.7 deg | CI, diode_loop |
| Super-diode and hold loops together, at b | | 55.7 deg | 53.3 deg | 54.1 deg | CI, diode_loop |
| Start-up settling after 90% of the supply | at most 50 us | 10.8 us | 10.8 us | 10.8 us | CI, startup |
| Supply power after calibration | at most 40 uW | 28.0 uW | 4.8 uW | 87.6 uW | CI, cal (the limit is at typical) |
| Largest held-sample error, 15%, 50%, 85% | at most 7.5 mV | 1.61 mV | 0.42 mV | 5.89 mV | CI, cal |
| Trim reach from code 0, weaker sign, at x | at least 24 mV | 36.2 mV | 34.7 mV | 40.2 mV | CI, trim |
| Trim step, mean of both signs, at x | | 1.20 mV | 1.20 mV | 1.30 mV | CI, trim |
| Decision threshold referred to x | | 0.02 mV | 0.03 mV | 0.02 mV | CI, cal |
| Noise in hold with kT/C, estimate from .noise | | 159 uV rms | 147 uV rms | 183 uV rms | CI, model |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | CI, logic |
| Routed logic: setup slack, hold slack, routing violations | at least 0, at least 0, 0 | 1999 ns, 0.103 ns, 0 | | | CI, flow |

Every binding row is met. signoff/pending lists the one unmet figure, the stretch goal of -50 dBc THD, which is missed at fast_hot, where the output inverter loses gain
near the rails (Sizing from the tables, section Gain at the ends of the swing); a stretch row
gates nothing. The routed logic holds 1711 um2 of cells. The flow times it at the kit's Liberty
corners, 1.08 to 1.32 V, so its margin at 0.75 V is an estimate from the project's cell delays
(doc/logic_flow.md).

Outside CI, `make mismatch` ran the cal bench on 32 fixed-seed draws at each corner
(doc/mismatch.md): every one of the 96 draws ended within 2 mV, the worst at 1.50 mV (fast_hot
draw 10). `make model` ran the model bench with 64 draws of the trim law (doc/model.md), and its
99% trimmed offsets are 0.74, 1.11 and 1.19 mV. `make crossings` ran the stage's benches at the
crossings of the supply, temperature, process and passive ranges, with rail inputs and with AGND
10 mV off mid-supply (doc/crossings.md). Every row that applies there held except the super-diode
loop margin at fs, -20 C and 0.75 V (49.0 deg). The aux amplifier's output pair was lengthened to
mend it, and diode_loop and hold_loop were rerun at every crossing: the least margins are now 52.4
and 52.6 deg (doc/failures/diode_loop_fs_cold.md). The other crossing runs and the 32-draw mismatch
record predate that change. With inputs at 2% and 98% of the supply x
stays at least 42 mV inside the rails, while the held error there, outside the specified 15% to
85%, reaches 19.7 mV at fast_hot as the output nears the rail. With AGND 10 mV off mid-supply
the offset after calibration stays at or below 0.72 mV.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. Its first
lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| aux_amp_at_mirror_size | the aux amplifier's unit finger taken from the mirror's finger, in the schematic and the layout | diode_loop_margin |
| twin_bank_at_agnd | the twin trim banks on a drawn as the old passive dummy bank, gates at agnd, which halves every step | trim_range |
| input_pair_gates_abab | the input pair's gate pattern typed ABAB in place of ABBA, so one finger on each side of the quad takes the wrong gate net | LVS of signoff/ota_core.toml |
| keep_condition_inverted | the search's keep condition inverted, so a trial bit is dropped while the output has not crossed AGND | logic_bench |

The trim fault also moves the model. Run on a patched copy at typical (model bench, commit
d7834ab), the model's trim unit falls from -1.30 to -0.69 mV with the sign set and from 1.15 to
0.61 mV with it clear, and its nominal trimmed offset rises from 0.20 to 0.39 mV.

## Commands

| Command | What it does |
|---|---|
| `make run` | simulates the whole stage at typical (power-up, calibration with the logic in d_cosim, held samples) and leaves build/run/typical/stage.png |
| `make test` | builds the logic and the tables, runs pytest, the own rule measurement and the kit's LVS deck, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ and stops at the first that fails |

Both commands set up the machine first. They stop with a one-line message when ngspice, iverilog,
vvp or `signoff` (the sign-off command installed on this machine) is not on PATH, or when
$PDK_ROOT/ihp-sg13g2 is missing, and then install the pinned Python packages with
`python3 -m pip install -r requirements.txt`. You need ngspice 45, Icarus Verilog 13 and the
IHP SG13G2 kit. The files signoff/*.limits.toml are included by the configurations and are not
run on their own.

The last line that `make test` prints is the verdict of the last configuration. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and
it exits 0, so a green CI is not a sign-off while the verdict reads SIGNOFF OPEN. `.ci/run`
installs the pinned Debian packages and requirements.txt, then calls `make test`.

| Command | Wall time |
|---|---|
| `make test` | about 24 minutes on 8 cores, as of the last recorded run |
| `make run` | about 2.5 minutes on one core, as of the last recorded run |

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the OTA core into build/gds/ota_core.gds and doc/ota_core_layout.png |
| `make kit-lvs` | runs the kit's own KLayout LVS deck on the drawn core (also run by `make test`) |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core with kettle_trim/rules.py (also run by `make test`) |
| `make mismatch` | runs the cal bench on 32 fixed-seed draws at each corner and writes doc/mismatch.md with the worst magnitude and the mean and spread of the signed offset |
| `make crossings` | runs the stage's benches at the crossings of the ranges and writes doc/crossings.md |
| `make tables` | builds the inverter and delay tables in build/tables/ |
| `make trimstep` | runs the trim law at the three corners |
| `make logic` | runs the self-checking logic benches in Icarus |
| `make cosim-smoke` | checks the d_cosim wiring of the logic alone |
| `make flow` | takes the calibration logic through the kit's stock OpenROAD flow into build/flow (doc/logic_flow.md) |
| `make model` | runs the model bench with 64 transistor draws and the finer sweeps, about 8 minutes on 3 cores, and writes doc/model.md |
| `make cmrr` | compares the super-diode converter's CMRR with a conventional inverter converter at the three corners, at AGND and 50 mV either side (doc/cmrr.md) |
| `make datasheet` | writes doc/datasheet.md and its plots from the sign-off runs in build/signoff, after `make test` |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: input_pair, super_diode, output_stage, trim_dac, ota_core, sampler, phase_driver, strongarm and the top kettle_trim |
| layout/ | the gdstk script of the OTA core and the kit-LVS script |
| benches/ | the ngspice decks of the sign-off rows, their post scripts, the bench levels, block benches in benches/blocks/, the model bench's decks in benches/model/, the converter comparison in benches/cmrr/ and the crossings configuration in benches/crossings/ |
| rtl/, tb/ | the calibration sequencer, its d_cosim wrapper and its self-checking benches |
| kettle_trim/ | Python: the sizing tables, the measurements, the rule measurement, the stage model and its bench, the datasheet, the trim-step, mismatch, crossing and CMRR runs and the stage run |
| flow/ | the OpenROAD flow script of the calibration logic, its settings, constraints and timing script |
| signoff/ | the configurations of the stage and of the drawn core, the locked limits and the pending list |
| tests/ | pytest, with inputs and the generator of the THD cases in cases/ and the planted faults in faults/ |
| doc/ | the datasheet, the design review table, the sizing note, the trim law, the layout, the logic flow, the model, mismatch, crossing and CMRR records and the design-failure notes |

## Ports of the stage

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.75 to 0.85 V |
| vin | in | input, rail to rail |
| vout | out | held output into the ADC's 2 pF |
| agnd | in | analog ground, vdd/2, from a source of at most 1 kohm with 20 pF of cap_cmim decoupling, as in every bench |
| phi1, phi2 | in | nonoverlapping 100 kHz phases, 200 ns apart |
| sign, mag4..mag0, round | in | trim code from cal_seq |
| cal, cal_int | in | calibration mode and integrate cycle from cal_seq |
| decision | out | latched comparator decision, high when vout was above agnd |
| vddt | supply | the trim DAC's supply, tied to vdd; a pin of its own so that the benches read the DAC's current |
