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
                  │ input_pair ─► super_diode ─► z ─► output_stage (S5 z to vout, S6 vout to agnd)
                  │                    trim_dac ─► z, dummy units ─► a
 phi1, phi2 ─► phase_driver ─► S1..S6, comparator clock        cal_seq (SystemVerilog): sign, mag[4:0], round, cal, cal_int
```

The OTA core (input_pair, super_diode, output_stage and trim_dac) is drawn by layout/ota_core.py
and measures 85.20 um by 86.01 um, 7328 um2 (figure ota_core.area_um2 of `signoff run
signoff/ota_core.toml`). The layout, its checks and its picture are described in doc/layout.md.

## Results

Every bench simulates the extracted OTA core, with the sampler, the phase driver and the
comparator as schematics with junction areas and estimated wire loads. signoff reports such a run
as "on the schematic", because part of it is still a schematic. The open-loop gain runs on the
extracted core alone. Figures marked CI come from the sign-off run that `make test`
starts (the clean-clone run of .ci/run on the commit that added the drawn core), and the others
from the runs named beside them.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Offset after calibration, nominal draw | at most 2 mV | 0.16 mV | 0.14 mV | 1.42 mV | CI, cal |
| Offset after calibration, 8 mismatch draws | at most 2 mV | 0.00 to 0.71 mV | 0.19 to 0.59 mV | 0.01 to 1.22 mV | CI, cal |
| Offset after calibration, 32 mismatch draws | at most 2 mV | 0.00 to 0.74 mV | 0.01 to 0.71 mV | 0.01 to 1.50 mV | make mismatch |
| Calibration cycles from reset release | at most 16 | 14.99 | 14.99 | 14.99 | CI, cal |
| Open-loop DC gain at mid-supply output | at least 40 dB | 54.5 dB | 58.6 dB | 50.8 dB | CI, openloop |
| Open-loop gain at 15% / 85% output | | 31.2 / 42.2 dB | 49.8 / 54.1 dB | 24.7 / 28.8 dB | CI, openloop |
| GBW into 2 pF | at least 0.5 MHz | 4.24 MHz | 1.03 MHz | 6.98 MHz | CI, openloop |
| Held-output gain, 15% to 85% | 0.985 to 1.0 | 0.9964 | 0.9986 | 0.9893 | CI, linearity |
| THD, 4 kHz at 70% of the supply, 2 pF | at most -40 dBc | -59.1 dBc | -54.9 dBc | -46.9 dBc | CI, thd |
| Hold-loop phase margin, 1 / 2 / 5 pF | at least 50 deg | 61 / 73 / 82 deg | 64 / 75 / 83 deg | 60 / 72 / 82 deg | CI, hold_loop |
| Super-diode loop phase margin, x at AC ground | at least 50 deg | 60.7 deg | 52.4 deg | 70.0 deg | CI, diode_loop |
| Super-diode and hold loops together, at b | | 56.6 deg | 52.8 deg | 57.9 deg | CI, diode_loop |
| Start-up settling after 90% of the supply | at most 50 us | 10.8 us | 10.8 us | 10.8 us | CI, startup |
| Supply power after calibration | at most 40 uW | 28.1 uW | | | CI, cal |
| Largest held-sample error, 15%, 50%, 85% | at most 7.5 mV | 1.76 mV | 0.52 mV | 4.81 mV | CI, cal |
| Decision threshold referred to x | | 0.02 mV | 0.03 mV | 0.02 mV | CI, cal |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | CI, logic |
| Trim step, mean of both signs (input-referred) | | 1.20 mV | 1.14 mV | 1.31 mV | make trimstep, schematic core |

The stretch goal of -50 dBc THD is missed at fast_hot, where the output inverter loses gain
near the rails (Sizing from the tables, section Gain at the ends of the swing); a stretch row
gates nothing. The model rows (THD agreement, trimmed-offset yield) and the logic's OpenROAD
flow rows have no bench yet. Unmet rows and parts not built yet are listed in signoff/pending.

Outside CI, `make mismatch` ran the cal bench on 32 fixed-seed draws at each corner
(doc/mismatch.md): every one of the 96 draws ended within 2 mV, the worst at 1.50 mV (fast_hot
draw 10). `make crossings` ran the stage's benches at the crossings of the supply, temperature,
process and passive ranges, with rail inputs and with AGND 10 mV off mid-supply
(doc/crossings.md). Every row that applies there held, except the super-diode loop margin at fs,
-20 C and 0.75 V (49.0 deg, listed in signoff/pending), and one linearity run at ff and -20 C
stopped with timestep too small before reltol 1e-4 was set; rerun with it, that run gives a
slope of 0.9948. With inputs at 2% and 98% of the supply x stays at least 42 mV inside the
rails, while the held error there, outside the specified 15% to 85%, reaches 19.7 mV at fast_hot
as the output nears the rail. With AGND 10 mV off mid-supply the offset after calibration stays
at or below 0.72 mV.

## Commands

| Command | What it does |
|---|---|
| `make run` | simulates the whole stage at typical (power-up, calibration with the logic in d_cosim, held samples) and leaves build/run/typical/stage.png |
| `make test` | builds the logic and the tables, runs pytest, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ and stops at the first that fails |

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
| `make test` | about 40 minutes on 8 cores, as of the last recorded run |
| `make run` | about 2.5 minutes on one core, as of the last recorded run |

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the OTA core into build/gds/ota_core.gds and doc/ota_core_layout.png |
| `make kit-lvs` | runs the kit's own KLayout LVS deck on the drawn core |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core with kettle_trim/rules.py (also run by `make test`) |
| `make mismatch` | runs the cal bench on 32 fixed-seed draws at each corner, about 90 minutes on 8 cores, and writes doc/mismatch.md |
| `make crossings` | runs the stage's benches at the crossings of the ranges and writes doc/crossings.md |
| `make tables` | builds the inverter and delay tables in build/tables/ |
| `make trimstep` | runs the trim law at the three corners |
| `make logic` | runs the self-checking logic benches in Icarus |
| `make cosim-smoke` | checks the d_cosim wiring of the logic alone |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: input_pair, super_diode, output_stage, trim_dac, ota_core, sampler, phase_driver, strongarm and the top kettle_trim |
| layout/ | the gdstk script of the OTA core and the kit-LVS script |
| benches/ | the ngspice decks of the sign-off rows, their post scripts, the bench levels, block benches in benches/blocks/ and the crossings configuration in benches/crossings/ |
| rtl/, tb/ | the calibration sequencer, its d_cosim wrapper and its self-checking benches |
| kettle_trim/ | Python: the sizing tables, the measurements, the rule measurement, the trim-step, mismatch and crossing runs and the stage run |
| signoff/ | the configurations of the stage and of the drawn core, the locked limits and the pending list |
| tests/ | pytest, with inputs and the generator of the THD cases in cases/ and the planted faults in faults/ |
| doc/ | the design review table, the sizing note, the trim law, the layout, the mismatch and crossing records and the design-failure notes |

## Ports of the stage

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 0.75 to 0.85 V |
| vin | in | input, rail to rail |
| vout | out | held output into the ADC's 2 pF |
| agnd | in | analog ground, vdd/2, through a source impedance |
| phi1, phi2 | in | nonoverlapping 100 kHz phases, 200 ns apart |
| sign, mag4..mag0, round | in | trim code from cal_seq |
| cal, cal_int | in | calibration mode and integrate cycle from cal_seq |
| decision | out | latched comparator decision, high when vout was above agnd |
