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

RESULTS_TABLE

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
