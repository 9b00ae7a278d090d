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
                  │ input_pair ─► super_diode ─► z ─► output_stage (S5 resets z to vout)
                  │                    trim_dac ─► z, dummy units ─► a
 phi1, phi2 ─► phase_driver ─► S1..S5, comparator clock        cal_seq (SystemVerilog): sign, mag[4:0], round, cal, cal_int
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), with junction areas and
estimated wire loads, at the corner named. Figures marked CI come from the sign-off run that
`make test` starts (`signoff run signoff/kettle_trim.toml`), and the others from the runs named
beside them.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Offset after calibration, nominal | at most 2 mV | 1.19 mV | 1.27 mV | 1.27 mV | CI, cal |
| Offset after calibration, 8 mismatch draws | at most 2 mV | 1.18 to 2.46 mV | 0.65 to 6.05 mV | 0.69 to 1.13 mV, one draw stopped | CI, cal, open |
| Calibration cycles from reset release | at most 16 | 14.99 | 14.99 | 14.99 | CI, cal |
| Open-loop DC gain at mid-supply output | at least 40 dB | 54.5 dB | 58.8 dB | 50.8 dB | CI, openloop |
| GBW into 2 pF | at least 0.5 MHz | 3.50 MHz | 0.749 MHz | 6.82 MHz | CI, openloop |
| Held-output gain, 15% to 85% | 0.985 to 1.0 | 0.9964 | 0.9999 | 0.9894 | CI, linearity |
| THD, 4 kHz at 70% of the supply, 2 pF | at most -40 dBc | -59.0 dBc | -54.5 dBc | -46.9 dBc | CI, thd |
| Hold-loop phase margin, 1 / 2 / 5 pF | at least 50 deg | 69 / 74 / 79 deg | 80 / 84 / 86 deg | 63 / 74 / 83 deg | CI, hold_loop |
| Super-diode loop phase margin | at least 50 deg | 61.0 deg | 62.0 deg | 61.6 deg | CI, diode_loop |
| Start-up settling after 90% of the supply | at most 50 us | 10.8 us | 30.8 us | 10.8 us | CI, startup |
| Supply power after calibration | at most 40 uW | 28.1 uW | | | CI, cal |
| Largest held-sample error, 15%, 50%, 85% | at most 7.5 mV | 2.04 mV | 1.83 mV | 4.91 mV | CI, cal |
| Logic bench failures, unknown outputs | 0, 0 | 0, 0 | | | CI, logic |
| Trim step, mean of both signs (input-referred) | | 1.20 mV | 1.13 mV | 1.32 mV | make trimstep |

The stretch goal of -50 dBc THD is met at typical and slow_cold and missed at fast_hot
(-46.9 dBc); a stretch row gates nothing. The model rows (THD agreement, trimmed-offset yield)
and the logic's OpenROAD flow rows have no bench yet.

Unmet rows and parts not built yet are listed in signoff/pending with their best figures.

## Commands

| Command | What it does |
|---|---|
| `make run` | simulates the whole stage at typical (power-up, calibration with the logic in d_cosim, held samples) and leaves build/run/typical/stage.png |
| `make test` | builds the logic and the tables, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

Other targets: `make tables` (inverter and delay tables in build/tables/), `make trimstep`
(the trim law at the three corners), `make logic` (the self-checking logic benches in Icarus),
`make cosim-smoke` (the d_cosim wiring of the logic alone).

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45,
Icarus Verilog 13 and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending. `.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest, at
pinned versions) and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one block a file: input_pair, super_diode, output_stage, trim_dac, ota_core, sampler, phase_driver, strongarm and the top kettle_trim |
| benches/ | the ngspice decks of the sign-off rows, their post scripts, and block benches in benches/blocks/ |
| rtl/, tb/ | the calibration sequencer, its d_cosim wrapper and its self-checking benches |
| kettle_trim/ | Python: the sizing tables, the measurements, the trim-step run and the stage run |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with inputs in cases/ and the planted faults in faults/ |
| doc/ | the design review table, the sizing note, the trim law and the design-failure notes |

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
