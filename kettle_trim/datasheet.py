"""Datasheet from a sign-off run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from kettle_trim import ngspice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow_cold", "fast_hot")
SOURCES = {"configured": "extracted", "layout": "extracted", "schematic": "extracted core, other blocks schematic"}
# rows read after a calibration at the corner where they are read; the code is held while supply
# and temperature move, and the offset moves with them (Calibration, on the page)
CALIBRATED_ROWS = {"offset_trimmed", "offset_trimmed_mismatch", "offset_yield_stretch",
                   "function_typical", "function"}
CALIBRATED = ", calibrated at the same supply and temperature"


def log(text):
    print(f"datasheet: {text}", flush=True)


def read_figures(path):
    """Return the 'name = number' figures of a run log; a missing log raises FileNotFoundError."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no run log")
    return ngspice.printed(path.read_text())


def read_values(path):
    """Return {row: [(where, value, unit, netlist)]} from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values table")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {record['row']} holds {record['value']}")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return rows


def worst(entries, corner, row):
    """Return the worst value of a row at a corner, over its samples and load points."""
    values = [value for where, value, _, _ in entries if where.split()[0] == corner]
    if not values:
        return None
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    return min(values, key=lambda value: min(value - low, high - value))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def check_calibrated_rows(rows):
    """Raise ValueError if a name in CALIBRATED_ROWS is not a row of the configuration."""
    unknown = CALIBRATED_ROWS - {row["name"] for row in rows}
    if unknown:
        raise ValueError(f"no such rows in the configuration: {', '.join(sorted(unknown))}")


def number(value, digits=3):
    if value is None:
        return "not run"
    return f"{value:.{digits}g}"


def rows_of(config):
    """Return the [[spec]] rows of a configuration and its includes, in order."""
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    rows = []
    include = table.get("include")
    if include:
        rows.extend(rows_of(ROOT / include))
    rows.extend(table.get("spec", []))
    return rows


def plot_all(model_folders, cal_offsets, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

    def save(figure, axis, name, title, xlabel, ylabel):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.legend(fontsize=8)
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(doc / name)
        plt.close(figure)

    def curves(table, x_scale, style, limit=None, **line):
        figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
        for corner, folder in model_folders.items():
            data = np.loadtxt(folder / table, delimiter=",", skiprows=1)
            axis.plot(x_scale * data[:, 0], data[:, 1], style, color=colours[corner], label=corner, **line)
        if limit is not None:
            axis.axhline(limit, color="k", lw=0.8, ls="--")
        return figure, axis

    # held-sample spectrum of the model's long record
    figure, axis = curves("model_spectrum.csv", 1e-3, "-", lw=0.8)
    axis.set_ylim(-140, 5)
    save(figure, axis, "datasheet_spectrum.png", "Held samples, 4 kHz at 70% of the supply, model, 1000 samples",
         "frequency (kHz)", "power (dBc)")

    # THD against amplitude
    figure, axis = curves("model_thd_amplitude.csv", 200, "o-", limit=-40, ms=3)
    save(figure, axis, "datasheet_thd_amplitude.png", "THD of held samples at 4 kHz, model",
         "input, peak to peak (% of the supply)", "THD (dBc)")

    # trimmed-offset histogram
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    bins = np.linspace(0, 2.0, 41)
    for corner, folder in model_folders.items():
        data = np.loadtxt(folder / "model_offset_draws.csv", delimiter=",", skiprows=1)
        axis.hist(data, bins=bins, histtype="step", color=colours[corner], label=f"{corner}, model")
        for value in cal_offsets.get(corner, []):
            axis.axvline(value, color=colours[corner], lw=0.6, alpha=0.6)
    axis.axvline(2.0, color="k", lw=0.8, ls="--")
    save(figure, axis, "datasheet_offset.png", "10,000 model draws; lines are the transistor draws of the cal bench",
         "trimmed offset at the held output (mV)", "model draws")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the kettle_trim and ota_core sign-off runs")
    parser.add_argument("--run", required=True, help="words that name the run, for the page")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    spec = arguments.signoff / "kettle_trim" / "spec"
    core = arguments.signoff / "ota_core"

    log(f"reading {spec}")
    values = read_values(spec / "values.csv")
    rows = rows_of(ROOT / "signoff" / "kettle_trim.toml")
    check_calibrated_rows(rows)
    figures = {(bench, corner): read_figures(spec / bench / corner / log_name)
               for bench, log_name in (("cal", "run.log"), ("model", "command.log"), ("trim", "run.log"),
                                       ("openloop", "run.log"), ("linearity", "post.log"), ("startup", "run.log"))
               for corner in CORNERS}
    flow_logs = sorted((spec / "flow").glob("*/command.log"))
    if len(flow_logs) != 1:
        raise FileNotFoundError(f"{spec / 'flow'}: expected one flow run, found {len(flow_logs)}")
    flow = read_figures(flow_logs[0])
    core_figures = read_figures_json(core / "report.json")
    cal_offsets = {corner: [value for where, value, _, _ in values.get("offset_trimmed_mismatch", [])
                            if where.split()[0] == corner] for corner in CORNERS}
    model_folders = {corner: spec / "model" / corner for corner in CORNERS}

    # rows of the specification
    table = ["| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        cells = [number(worst(entries, corner, row), 4) if (not row.get("corners") or corner in row["corners"])
                 else "" for corner in CORNERS]
        netlists = {netlist for _, _, _, netlist in entries}
        bench = row["figure"].split(".")[0]
        source = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic, kit Liberty"}.get(bench) or \
            ", ".join(sorted(SOURCES.get(netlist, netlist) for netlist in netlists)) or "not run"
        about = row["about"] + (CALIBRATED if row["name"] in CALIBRATED_ROWS else "")
        table.append(f"| {about} | {limit_text(row)} | {' | '.join(cells)} | {source} | {bench} |")

    def per_corner(bench, name, digits=3):
        return " | ".join(number(figures[bench, corner].get(name), digits) for corner in CORNERS)

    text = PAGE.format(
        run=arguments.run,
        rows="\n".join(table),
        core_area=number(core_figures.get("ota_core.area_um2"), 5),
        logic_area=number(flow.get("logic_area_um2"), 4),
        setup=number(flow.get("setup_slack_ns"), 5), hold=number(flow.get("hold_slack_ns"), 3),
        violations=number(flow.get("route_violations"), 3),
        power=per_corner("cal", "power_uw"),
        untrimmed=per_corner("trim", "trim_offset_mv"),
        untrimmed_sigma=per_corner("model", "untrimmed_sigma_mv"),
        trimmed=per_corner("cal", "offset_signed_mv"),
        trimmed_model=per_corner("model", "offset_nominal_mv"),
        p99=per_corner("model", "offset_p99_mv"),
        step=per_corner("trim", "trim_step_mv"),
        trim_range=per_corner("trim", "trim_range_mv"),
        trim_margin=per_corner("trim", "trim_margin_mv"),
        msb_clear=per_corner("trim", "msb_step_clear_mv"),
        msb_set=per_corner("trim", "msb_step_set_mv"),
        startup=number(max(figures["startup", corner]["settle_us"] for corner in CORNERS), 2),
        decision_end=number(NONOVERLAP_NS - least_over_draws(spec / "cal", "slow_cold", "decision_slack_ns"), 3),
        decision_time=number(greatest_over_draws(spec / "cal", "slow_cold", "decision_time_ns"), 3),
        ktc=per_corner("model", "ktc_uv_rms"),
        ota_noise=per_corner("model", "ota_noise_uv_rms"),
        ota_noise_10hz=per_corner("model", "ota_noise_from_10hz_uv_rms"),
        total_noise=per_corner("model", "total_noise_uv_rms"),
        thd_model=per_corner("model", "thd_model_dbc"),
        thd_transistor=per_corner("model", "thd_transistor_dbc"),
        held_gain_model=per_corner("model", "held_gain", 5),
        held_gain=per_corner("linearity", "slope", 5),
        gain_low=per_corner("openloop", "gain_low_db"),
        gain_high=per_corner("openloop", "gain_high_db"),
        gain_25=per_corner("openloop", "gain_25_db"),
        gain_75=per_corner("openloop", "gain_75_db"),
        cal_signed=" | ".join(signed_spread(spec / "cal", corner) for corner in CORNERS),
        slew=per_corner("model", "slew_v_per_us"),
        cs=per_corner("model", "cs_pf", 4),
        cp=per_corner("model", "cp_ff"),
        track=per_corner("model", "track_tau_max_ns"),
        cal_draws=" | ".join(f"{max(cal_offsets[corner]):.3g}" if cal_offsets[corner] else "not run"
                             for corner in CORNERS),
    )
    arguments.doc.mkdir(parents=True, exist_ok=True)
    (arguments.doc / "datasheet.md").write_text(text)
    log(f"wrote {arguments.doc / 'datasheet.md'}")
    plot_all(model_folders, cal_offsets, arguments.doc)
    log("wrote datasheet_spectrum.png, datasheet_thd_amplitude.png and datasheet_offset.png")
    return 0


def cal_logs(folder, corner):
    """Return the run logs of a corner's nominal cal run and its draws."""
    logs = [folder / corner / "run.log"] + sorted(folder.glob(f"{corner}_sample_*/run.log"))
    missing = [str(path) for path in logs if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no cal run log: {', '.join(missing)}")
    return logs


def least_over_draws(folder, corner, name):
    """Return the least of a cal figure over the nominal run and the draws at a corner."""
    return min(read_figures(path)[name] for path in cal_logs(folder, corner))


def greatest_over_draws(folder, corner, name):
    """Return the greatest of a cal figure over the nominal run and the draws at a corner."""
    return max(read_figures(path)[name] for path in cal_logs(folder, corner))


def signed_spread(folder, corner):
    """Return the mean and sigma of the signed trimmed offset over a corner's cal draws, as text."""
    logs = sorted(folder.glob(f"{corner}_sample_*/run.log"))
    if len(logs) < 2:
        raise FileNotFoundError(f"{folder}: fewer than two cal draws at {corner}")
    values = np.array([read_figures(path)["offset_signed_mv"] for path in logs])
    return f"{values.mean():+.2f}, {values.std(ddof=1):.2f}"


def read_figures_json(path):
    import json
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no sign-off report")
    figures = json.loads(path.read_text()).get("figures")
    if not isinstance(figures, dict):
        raise ValueError(f"{path}: no figures")
    return figures


NONOVERLAP_NS = 200

PAGE = """<!-- Generated by kettle_trim/datasheet.py (make datasheet) from a sign-off run; edit the generator, not this page. -->
# Kettle-Trim datasheet

Kettle-Trim is a self-calibrating switched-capacitor track-and-hold buffer for a 0.8 V sensor
interface in IHP SG13G2. It samples its input rail to rail on a 1 pF cap_cmim capacitor while phi1
is high, then flips the capacitor around an inverter-based OTA while phi2 is high, so the held
output repeats the sampled input into the 2 pF sampling capacitor of your ADC. The OTA is not
autozeroed. At power-up a successive-approximation search sets a 6-bit sign-magnitude current
trim that removes its offset at the supply and temperature where it runs, and the stage then keeps
that code until it is calibrated again.

Unless a section names another record, every figure on this page comes from {run}. Rows marked "extracted core, other blocks schematic"
simulate the drawn and extracted OTA core with the sampler, the phase driver and the comparator
as schematics. Model figures come from kettle_trim/model.py, fitted at each corner to block
simulations of the same netlists.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.75 to 0.85 V |
| vddt | supply | the trim DAC's supply, tie to vdd; it is a pin of its own so that the DAC's current can be read |
| vin | input | signal, rail to rail |
| vout | output | held sample, into up to 5 pF |
| agnd | input | mid-supply reference, from a source of at most 1 kohm, decoupled with 20 pF of cap_cmim on the chip |
| phi1, phi2 | input | nonoverlapping 100 kHz phases, track on phi1 and hold on phi2; phi1 must rise at least {decision_end} ns after phi2 falls (below) |
| cal, cal_int | input | calibration mode and its reset or integrate cycle, from cal_seq |
| sign, mag4 to mag0, round | input | trim code, from cal_seq |
| decision | output | comparator result, vout against agnd, latched in each hold |

The calibration sequencer cal_seq (rtl/cal_seq.sv) runs on phi1 and takes decision in. Its outputs
drive the stage through kit buffers on the stage supply.

The comparator is strobed as phi2 falls and the logic takes its decision on the next rising edge of
phi1, so the gap between the phases must hold the decision. At slow_cold the latch takes up to
{decision_time} ns from the strobe to split its outputs by half the supply, and the decision ends
{decision_end} ns after phi2 falls on the slowest of the nominal run and its 8 draws (cal bench).
Every bench runs with a gap of 200 ns.

## Operation

In track, S1 connects vin to the bottom plate p of Cs and S2 holds the top plate x, the OTA
input, at AGND, while the output devices are off and S6 parks vout at AGND through about 100 kohm
of rhigh. The park resistor limits the current that the load's charge draws from AGND, and the
sampler's own charge into AGND at the start of track sets the 20 pF of decoupling that AGND needs
(every bench uses exactly that, behind 1 kohm). In hold, S3 connects p to vout, so
Cs closes the loop around the OTA, which drives vout until x returns to AGND. Take the held sample
at the end of phi2 (the benches read it 100 ns before phi2 falls).

## Calibration

Release cal_seq's rst_n after the supply and AGND have settled (the self-biased core settles
within {startup} us of the supply reaching 90% at every corner, startup bench). In calibration the stage takes AGND in place of vin, and
cal_seq runs the OTA open loop for one
sign decision and five magnitude bits, two phi1 cycles each: a reset cycle that closes the loop
once with Cs empty, and an integrate cycle. In the integrate cycle the output is parked through
phi1 and S2 opens on phi1e exactly as in track, so its charge lands on x as it does before every
hold. The park is released as phi2 rises, the OTA integrates for 4.8 us, and the comparator decides
after phi2 falls, so the search trims the OTA's offset and S2's pedestal together. A bit is kept
while the decision matches the sign. After the last bit the rounding unit (half a step) is added
and done rises, 15 cycles after the release. The code stays until cal_seq is reset again.

The offset rows hold at the supply and temperature at which the calibration ran. The code is
kept while they change, and the offset moves with them, so a move from the calibration point
toward the ends of the ranges can take it beyond 2 mV. Pulse cal_seq's rst_n low to calibrate
again after such a move; the stage takes AGND in place of vin until done rises.

## Specification rows

Each figure is the worst at its corner, over the mismatch draws and load points that the row
names. Corners: typical is tt, 0.8 V, 27 C; slow_cold is ss, 0.75 V, -20 C, with slow passives;
fast_hot is ff, 0.85 V, 85 C, with fast passives.

{rows}

## Offset before and after trim

Every trimmed figure is calibrated at the same supply and temperature as it is read (Calibration).

| Figure | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Untrimmed OTA offset at x, nominal (mV) | {untrimmed} | trim bench, extracted |
| Untrimmed offset, sigma over 16 draws (mV) | {untrimmed_sigma} | model bench, extracted |
| Trimmed held offset, nominal, signed (mV) | {trimmed} | cal bench, extracted core, other blocks schematic |
| Trimmed held offset, nominal, model (mV) | {trimmed_model} | model |
| Trimmed held offset, worst of 8 draws (mV) | {cal_draws} | cal bench, extracted core, other blocks schematic |
| Trimmed held offset, signed mean and sigma over 8 draws (mV) | {cal_signed} | cal bench, extracted core, other blocks schematic |
| Trimmed held offset met by 99% of 10,000 draws (mV) | {p99} | model |
| Trim step, mean of both signs at x (mV) | {step} | trim bench, extracted |
| Trim range, weaker sign at x (mV) | {trim_range} | trim bench, extracted |
| Trim reach toward the correcting side, less the untrimmed offset, at x (mV) | {trim_margin} | trim bench, extracted |
| Step from code 15 to 16, sign clear at x (mV) | {msb_clear} | trim bench, extracted |
| Step from code 15 to 16, sign set at x (mV) | {msb_set} | trim bench, extracted |

![Trimmed offset](datasheet_offset.png)

The model draws take the untrimmed offset, each trim bit and the comparator offset from normal
distributions whose means and spreads come from the model bench's own fixed-seed transistor draws
(16 for the trim law, 8 for the comparator). The hold-phase offset (charge injection and leakage)
is the nominal one in every draw. The trim law at every code is in trim_step.md.

## Linearity and distortion

| Figure | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| THD, 4 kHz at 70% of the supply (dBc) | {thd_transistor} | model bench's own thd run, extracted core, other blocks schematic |
| THD, same record (dBc) | {thd_model} | model |
| Held gain, 15% to 85% | {held_gain} | linearity bench, extracted core, other blocks schematic |
| Held gain, 15% to 85% | {held_gain_model} | model |
| Open-loop gain at 15% output (dB) | {gain_low} | openloop, extracted |
| Open-loop gain at 25% output (dB) | {gain_25} | openloop, extracted |
| Open-loop gain at 75% output (dB) | {gain_75} | openloop, extracted |
| Open-loop gain at 85% output (dB) | {gain_high} | openloop, extracted |
| Slew rate in hold (V/us) | {slew} | model bench's stage run, extracted core, other blocks schematic |
| Largest track time constant (ns) | {track} | model bench's track run, extracted core, other blocks schematic |
| Cs (pF) | {cs} | model bench's hold_cap run, kit cap_cmim |
| Parasitic capacitance at x (fF) | {cp} | model bench's hold_cap run, extracted core, other blocks schematic |

Distortion comes from the OTA's gain falling toward the ends of the output range and, at
slow_cold, from the track switches, whose resistance rises near mid-supply. The model holds both.

![Held-sample spectrum](datasheet_spectrum.png)

![THD against amplitude](datasheet_thd_amplitude.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so these figures
are an estimate: a .noise run of the stage frozen in hold, integrated from 10 kHz to 100 MHz,
added in power to kT/C on Cs. Below 10 kHz the input gate leakage integrated on x dominates the
.noise result, and that part does not build up in a stage that resets x every cycle. The
integral from 10 Hz is listed as well.

| Figure (uV rms) | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| kT/C on Cs | {ktc} | model, Cs from the hold_cap run |
| OTA in hold, 10 kHz to 100 MHz | {ota_noise} | model bench's noise run, extracted core, other blocks schematic |
| OTA in hold, 10 Hz to 100 MHz | {ota_noise_10hz} | the same run |
| Total, estimate | {total_noise} | model |

## Power and area

| Figure | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Supply power after calibration (uW) | {power} | cal bench, extracted core, other blocks schematic |

The specification states power at typical only. The drawn OTA core with its trim DAC measures
{core_area} um2 (ota_core.area_um2 of the ota_core sign-off). The calibration logic, routed by the
kit's stock OpenROAD flow, holds {logic_area} um2 of cells, with setup slack {setup} ns, hold
slack {hold} ns and {violations} routing violations at the kit's slow and fast Liberty corners
with a 5% derate. Those corners lie at 1.08 to 1.32 V, so the margin at 0.75 V is an estimate from
the project's transistor-level cell delays (logic_flow.md).

![OTA core layout](ota_core_layout.png)

## Converter

The super-diode converter holds its common-mode rejection where a conventional inverter converter
of the same sizes does not (cmrr.md, schematic, typical).

![CMRR against input common mode](cmrr.png)
"""


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
