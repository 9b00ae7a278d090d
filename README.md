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
and measures 6366.1 um2 (figure ota_core.area_um2 of `signoff run signoff/ota_core.toml`, in the CI
run named below). The layout, its checks and its picture are described in doc/layout.md. The
datasheet, written as a user guide with pins, operation, calibration and every row at each corner,
is doc/datasheet.md.

Sign-off needs the `signoff` command installed on this machine. It judges what the project builds
and prints a verdict as its last line; only SIGNOFF PASS is signed off.

## Results

Every bench simulates the extracted OTA core, with the sampler, the phase driver and the
comparator as schematics with junction areas and estimated wire loads. signoff reports such a run
as "on the schematic", because part of it is still a schematic. The open-loop gain, the loops and
the trim law run on the extracted core alone. Model figures come from kettle_trim/model.py, which
the model bench fits at each corner to its own block simulations of the same netlists. Figures
marked CI come from the sign-off run that `make test` starts, in the clean-clone run of .ci/run on
commit e4aba4e (19.3 minutes on 8 cores and 136.7 CPU-minutes of user time, measured with `time`
around .ci/run; SIGNOFF PASS for both configurations), and the others from the runs named beside them.
The commit after it changes only this README, the datasheet, the record of the sign-off
simulations' time and signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Offset after calibration at the same supply and temperature, nominal draw, signed | at most 2 mV | +0.46 mV | -0.35 mV | +0.09 mV | CI, cal |
| Offset after calibration at the same supply and temperature, 8 mismatch draws, magnitude | at most 2 mV | 0.07 to 0.52 mV | 0.04 to 0.95 mV | 0.08 to 0.67 mV | CI, cal |
| Signed offset over the 8 draws, mean and sigma | | -0.05, 0.38 mV | -0.08, 0.46 mV | +0.06, 0.46 mV | CI, cal |
| Trimmed offset met by 99% of 10,000 model draws (stretch) | at most 1.5 mV | 0.66 mV | 0.82 mV | 0.70 mV | CI, model |
| Calibration cycles from reset release | at most 16 | 14.99 | 14.99 | 14.99 | CI, cal |
| Open-loop DC gain at mid-supply output | at least 40 dB | 50.2 dB | 51.2 dB | 49.2 dB | CI, openloop |
| Open-loop gain at 15% / 25% / 75% / 85% output | | 39.9 / 49.1 / 48.6 / 40.1 dB | 49.1 / 50.0 / 51.4 / 48.7 dB | 28.8 / 44.1 / 43.7 / 28.7 dB | CI, openloop |
| GBW into 2 pF | at least 0.5 MHz | 2.95 MHz | 0.555 MHz | 5.71 MHz | CI, openloop |
| Held-output gain, 15% to 85% | 0.985 to 1.0 | 0.9960 | 0.9969 | 0.9929 | CI, linearity |
| THD, 4 kHz at 70% of the supply, 2 pF | at most -40 dBc | -70.7 dBc | -54.9 dBc | -55.6 dBc | CI, thd |
| THD, stretch goal | at most -50 dBc | -70.7 dBc | -54.9 dBc | -55.6 dBc | CI, thd |
| Model THD against the transistors | at most 3 dB | 0.12 dB | 0.21 dB | 0.13 dB | CI, model |
| Hold-loop phase margin at 1 / 2 / 5 pF, least of codes 0, +31, -31 | at least 50 deg | 63.4 / 73.5 / 82.4 deg | 66.3 / 76.6 / 84.3 deg | 63.6 / 73.2 / 82.0 deg | CI, hold_loop |
| Hold-loop phase margin at 1 pF, code 0 / +31 / -31 | | 67.4 / 63.4 / 70.8 deg | 73.1 / 66.3 / 70.7 deg | 65.1 / 63.6 / 67.4 deg | CI, hold_loop |
| Super-diode loop phase margin, nominal draw | at least 50 deg | 59.8 deg | 61.6 deg | 60.1 deg | CI, diode_loop |
| Super-diode loop phase margin, 8 mismatch draws | at least 50 deg | 55.3 to 61.0 deg | 54.6 to 67.0 deg | 58.2 to 61.3 deg | CI, diode_loop |
| Super-diode over hold crossover at code 0 / +31 / -31, nominal; least over codes and 8 draws | at least 4 (plan) | 6.44 / 5.46 / 7.99; 5.18 | 7.85 / 5.51 / 7.32; 4.76 | 5.33 / 5.10 / 6.20; 4.89 | CI, diode_loop |
| Start-up settling after 90% of the supply | at most 50 us | 1.35 us | 2.35 us | 1.85 us | CI, startup |
| Supply power after calibration | at most 40 uW | 23.7 uW | 3.99 uW | 77.0 uW | CI, cal (the limit is at typical) |
| Trim DAC and dummy bank, share of the core current | at most 20% typical, 33% fast_hot (plan) | 17.8% | 9.9% | 27.8% | CI, cal |
| Largest AGND excursion from its source during a run | | 4.64 mV | 3.22 mV | 7.86 mV | CI, cal |
| Largest held-sample error after calibration at the same supply and temperature, 15%, 50%, 85% | at most 7.5 mV | 1.64 mV | 1.13 mV | 2.83 mV | CI, cal |
| Trim reach from code 0, weaker sign, at x | at least 24 mV | 30.7 mV | 34.7 mV | 34.6 mV | CI, trim |
| Trim reach toward the correcting side less the untrimmed offset | at least 25 mV (own row) | 35.9 mV | 37.2 mV | 33.7 mV | CI, trim |
| Untrimmed offset at x, nominal draw | | -1.11 mV | -0.87 mV | +0.84 mV | CI, trim |
| Trim step, mean of both signs / MSB step clear, set, at x | | 1.08 / 1.17, 0.97 mV | 1.16 / 1.23, 1.11 mV | 1.17 / 1.24, 1.10 mV | CI, trim |
| Comparator decision after the strobe, longest over the nominal run and 8 draws / least time left before phi1 | | 9.0 / 188.9 ns | 68.6 / 127.4 ns | 3.3 / 195.6 ns | CI, cal |
| Noise in hold with kT/C, estimate from .noise | | 134 uV rms | 132 uV rms | 158 uV rms | CI, model |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | CI, logic |
| Routed logic: setup slack, hold slack, routing violations | at least 0, at least 0, 0 | 1999 ns, 0.103 ns, 0 | | | CI, flow |

Every binding row is met at every corner. Each figure after calibration holds at the supply and
temperature at which the calibration ran; what a later move of either does, and how to calibrate
again, is in the Kettle-Trim datasheet, Calibration. signoff/pending lists what is not met: the
programmable-gain variant, which the specification names as later work and which is not built,
the 0.2 mV aim for the signed offset on the nominal draw, which the nominal draw misses at
typical and slow_cold, and the time of the sign-off run itself (below).

The routed logic holds 1711 um2 of cells. The flow times it at the kit's Liberty corners,
1.08 to 1.32 V, so its margin at 0.75 V is an estimate from the project's cell delays
(doc/logic_flow.md).

Outside CI, `make mismatch` ran on this core (doc/mismatch.md, from the working tree before commit
5e42c30) with the cal bench at xtrtol 4 and chgtol 1e-13, where the CI run has 7 and 1e-14. On 32 fixed-seed draws at each corner every draw that ran ended within
0.80 mV (signed means -0.01 / -0.02 / -0.05 mV and sigmas 0.40 / 0.35 / 0.42 mV at typical /
slow_cold / fast_hot), and 6 of the 96 draws stopped with timestep too small at a phase edge, a
failure of the simulation and not of the circuit (doc/failures/timestep_agnd.md). The hold loop
kept 61.1 to 70.7 deg at 1 pF over 16 draws at slow_cold and 53.7 to 61.7 deg at sf, -20 C,
0.75 V, the least of codes 0, +31 and -31 on each draw. The trim's margin over the untrimmed
offset was at least 27.1 / 26.5 / 23.8 / 22.2 mV on 16 draws at fs and sf, -20 C and 85 C, so no
draw lay beyond the reach. `make crossings` ran every bench of the stage at the ten crossings of supply, temperature,
process and passives on this core (doc/crossings.md, commit 8670ee6, whose circuits and benches
are those of b69ca0b): every row held there but supply power, whose limit is at typical alone
(76.8 uW with fast MOS and slow passives). The least margins were 57.95 deg for the hold loop (sf, -20 C,
1 pF), 55.8 deg for the super-diode loop (sf, 85 C), 0.676 MHz of GBW (slow MOS with fast
passives), 48.1 dB of gain (fs, -20 C) and 28.5 mV of trim margin (sf, 85 C); the held offset
after calibration was at most 0.73 mV (sf, -20 C, code 0). With inputs at 2% and 98% of the supply,
outside the specified 15% to 85%, x stays at least 51 mV inside the rails while the held error
reaches 19.7 mV at fast_hot as the output nears the rail. With AGND 10 mV above or below
mid-supply the offset after calibration stays at or below 0.82 mV. The model record (doc/model.md,
64 draws) is from an earlier core and was not rerun.

The sign-off run is over its CPU budget. It took 19.3 minutes and 136.7 CPU-minutes on commit
e4aba4e against 30 minutes and 120 CPU-minutes, measured with `time` around .ci/run on this 8-core
machine. The same decks took 16.2 minutes and 114.8 CPU-minutes on commit 2aab41b, 16.7 and 119.0 on
commit db7982d and 32.1 and 235.6 on commit b69ca0b, so the CPU time moves by a factor of two from
run to run and meets the budget only on some. In the b69ca0b run the cal bench's 27 runs took most
of it (doc/sim_time.md). The shorter settings that the record of the sign-off simulations' time
describes stopped about one cal run in 25 with timestep too small at a phase edge, so the cal bench
runs at ngspice's own charge tolerance, the one setting under which all 27 ran whole; the cause of
those stops is not found (doc/failures/timestep_agnd.md).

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
| `make test` | 19.3 minutes and 136.7 CPU-minutes of user time on 8 cores (clean-clone run of .ci/run on commit e4aba4e, measured with `time`) |
| `make run` | 2.1 minutes on one core (clean clone of commit e4aba4e, after its CI run, measured with `time`) |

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
| `make model` | runs the model bench with 64 transistor draws and the finer sweeps and writes doc/model.md (its record is from an earlier core) |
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
