"""Model bench: block simulations at one corner, the model fitted to them, and its figures."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kettle_trim import model, ngspice
from kettle_trim.thd import read_samples, thd_dbc

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "trim": ROOT / "benches" / "trim.sp",
    "comparator": ROOT / "benches" / "blocks" / "strongarm_offset.sp",
    "static": ROOT / "benches" / "model" / "static.sp",
    "hold_cap": ROOT / "benches" / "model" / "hold_cap.sp",
    "stage": ROOT / "benches" / "model" / "stage.sp",
    "track": ROOT / "benches" / "model" / "track.sp",
    "noise": ROOT / "benches" / "model" / "noise.sp",
    "thd": ROOT / "benches" / "thd.sp",
}
THD_SAMPLES = 25
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def log(text):
    print(f"model: {text}", flush=True)


def defined_subcircuits(netlist):
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (match := SUBCKT.match(line))}


def inline(path, skip, seen=None):
    """Return a project netlist with its includes inlined and the subcircuits in skip left out."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    depth = 0
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        if depth:
            depth += 1 if SUBCKT.match(line) else -1 if ENDS.match(line) else 0
            continue
        if (match := SUBCKT.match(line)) and match.group(1).lower() in skip:
            depth = 1
            continue
        if (match := INCLUDE.match(line)):
            target = (path.parent / match.group(1)).resolve()
            if ROOT / "spice" in target.parents:
                lines.extend(inline(target, skip, seen))
                continue
            lines.append(f".include {target}")
            continue
        lines.append(line)
    return lines


def assemble(deck, header, netlist, params=None):
    """Return a deck with the corner's header, the kit's cells and the signed-off netlist.

    The deck's own includes of project blocks are inlined, less the blocks that the netlist
    already holds (the extracted core among them).
    """
    body = inline(deck, defined_subcircuits(netlist))
    title, body = body[0], body[1:]
    if params:
        body = [line for line in body if not any(re.match(rf"^\s*\.param\s+{name}\b", line) for name in params)]
        body.insert(0, ".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join([title, header.rstrip(), f".include {ngspice.kit_path('CELLS')}", f".include {netlist}", *body, ""])


def mismatch_header(header, seed):
    """Return the header with the kit's mismatch sections and the given seed."""
    lines = []
    switched = 0
    for line in header.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBS:
            if not words[2].endswith("_mismatch"):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            switched += 1
        if re.match(r"^\s*\.options?\b", line, re.I):
            if re.search(r"\bseed=\d+", line):
                line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            else:
                line = f"{line} seed={seed}"
        lines.append(line)
    if switched != len(MISMATCH_LIBS):
        raise RuntimeError(f"the header names {switched} of the {len(MISMATCH_LIBS)} corner libraries")
    if not any(f"seed={seed}" in line for line in lines):
        raise RuntimeError("the header has no .option line to carry the seed")
    return "\n".join(lines) + "\n"


def simulate(name, text, folder):
    """Run one deck in its folder under signoff's start-up file and return its log."""
    return ngspice.run(text, folder, timeout=None, name=name, init=False)


def figures(output, names, source):
    """Return the named figures printed as 'name = number'; a missing one raises RuntimeError."""
    found = ngspice.printed(output)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


TRIM_NAMES = ["trim_offset_mv", *(f"bit{bit}_{side}_mv" for side in ("set", "clear") for bit in range(5)),
              "half_set_mv", "half_clear_mv", "full_set_mv", "full_clear_mv"]


def trim_record(output, source):
    """Return the trim bench's figures in volts at X."""
    values = figures(output, TRIM_NAMES, source)
    return {
        "offset": values["trim_offset_mv"] / 1e3,
        "bits_set": np.array([values[f"bit{bit}_set_mv"] for bit in range(5)]) / 1e3,
        "bits_clear": np.array([values[f"bit{bit}_clear_mv"] for bit in range(5)]) / 1e3,
        "half_set": values["half_set_mv"] / 1e3,
        "half_clear": values["half_clear_mv"] / 1e3,
        "full_set": values["full_set_mv"] / 1e3,
        "full_clear": values["full_clear_mv"] / 1e3,
    }


def fit_curvature(record):
    """Return the curvature of the trim law and the unit shift of each sign.

    Units add as currents, and X follows their sum through the input inverter's
    transfer, taken as x = u + curvature u^2 about code 0 (model.Trim). The nominal bits,
    half unit and full scale give unit shifts for each sign and one curvature.
    """
    counts = np.array([1, 2, 4, 8, 16, 0.5, 31.5])
    shifts_set = np.r_[record["bits_set"], record["half_set"], record["full_set"]]
    shifts_clear = np.r_[record["bits_clear"], record["half_clear"], record["full_clear"]]

    def residuals(values):
        unit_set, unit_clear, curvature = values
        base = model.Trim.linear(record["offset"], curvature)
        law = lambda units: model.Trim.curve(base + units, curvature) - record["offset"]
        return np.r_[law(counts * unit_set) - shifts_set, law(counts * unit_clear) - shifts_clear] * 1e3

    start = [record["bits_set"][0], record["bits_clear"][0], 0.0]
    solution = least_squares(residuals, start)
    if not solution.success:
        raise RuntimeError(f"the trim law fit did not converge: {solution.message}")
    unit_set, unit_clear, curvature = solution.x
    return curvature, unit_set, unit_clear, float(np.max(np.abs(solution.fun)))


def linear_draw(record, curvature):
    """Return a transistor draw of the trim law in the model's linear unit domain."""
    trim = model.Trim.from_shifts(record["offset"], record["bits_set"], record["bits_clear"],
                                  record["half_set"], record["half_clear"], curvature)
    return {"offset": trim.offset, "bits_set": trim.bits_set, "bits_clear": trim.bits_clear,
            "half_set": trim.half_set, "half_clear": trim.half_clear}


def point_table(output, prefix, count, source):
    """Return the two columns of the lines 'prefix level value', sorted by a strictly rising level."""
    rows = [line.split()[1:3] for line in output.splitlines() if line.startswith(prefix + " ")]
    if len(rows) != count:
        raise RuntimeError(f"{source} printed {len(rows)} {prefix} points, expected {count}")
    levels, values = np.array(rows, dtype=float).T
    order = np.argsort(levels)
    if np.any(np.diff(levels[order]) <= 0):
        raise RuntimeError(f"{source}: the {prefix} levels do not rise strictly")
    return levels[order], values[order]


def static_transfer(output, source):
    return point_table(output, "static", 45, source)


def track_constant(output, source):
    levels, taus = point_table(output, "track", 23, source)
    if np.any(taus <= 0):
        raise RuntimeError(f"{source}: a track time constant is not positive")
    return levels, taus


def parasitic_capacitance(values, cs, frequency=10e3):
    """Return Cp at X from the hold AC run: 1 = j omega (Cs (x - vout) + Cp x)."""
    x = complex(values["x_re"], values["x_im"])
    out = complex(values["out_re"], values["out_im"])
    omega = 2 * math.pi * frequency
    cp = (1 / (1j * omega) - cs * (x - out)) / x
    return cp.real, cp.imag


def sampling_capacitor(netlist):
    """Return w and l of the sampler's cap_cmim, read from the signed-off netlist."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        if (match := SUBCKT.match(line)):
            inside = match.group(1).lower() == "sampler"
        elif inside and "cap_cmim" in line.lower():
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if width and length:
                return width.group(1), length.group(1)
    raise RuntimeError(f"{netlist}: no cap_cmim in the sampler")


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def long_records(stage, folder, amplitudes, tones):
    """Write THD against amplitude and frequency, and a long held-sample spectrum, from the model."""
    rows = [(fraction, model.thd(stage, amplitude_fraction=fraction)) for fraction in amplitudes]
    write_table(folder / "model_thd_amplitude.csv", ["amplitude_fraction", "thd_dbc"], rows)

    rows = []
    for tone in tones:
        samples = model.held_record(stage, model.sine_inputs(stage, 0.35, tone * model.CLOCK_HZ / 1000, tone))
        rows.append((tone * model.CLOCK_HZ / 1000, thd_dbc(samples, fundamental_bin=tone)))
    write_table(folder / "model_thd_frequency.csv", ["frequency_hz", "thd_dbc"], rows)

    samples = model.held_record(stage, model.sine_inputs(stage, 0.35, 4e3, 40))
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequencies = np.arange(len(power)) * model.CLOCK_HZ / len(samples)
    write_table(folder / "model_spectrum.csv", ["frequency_hz", "power_dbc"], zip(frequencies, power_db))


def check_counts(draws, model_draws):
    if draws < 2 or model_draws < 10000:
        raise RuntimeError("the yield needs at least two transistor draws and 10,000 model draws")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=16, help="fixed-seed transistor draws")
    parser.add_argument("--comparator-draws", type=int, default=8,
                        help="draws of the comparator, the first of the transistor draws")
    parser.add_argument("--model-draws", type=int, default=10000, help="model draws for the offset yield")
    parser.add_argument("--long", action="store_true", help="finer amplitude and frequency sweeps")
    parser.add_argument("--jobs", type=int, default=4, help="simulations run side by side, one ngspice thread each")
    arguments = parser.parse_args()
    check_counts(arguments.draws, arguments.model_draws)
    if not 2 <= arguments.comparator_draws <= arguments.draws:
        raise RuntimeError("the comparator needs at least two draws, and no more than the transistor draws")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    runs = folder / "runs"

    def run(name, deck_header=header, where="nominal", params=None):
        log(f"simulating {name} ({where})")
        return simulate(name, assemble(DECKS[name], deck_header, netlist, params), runs / where)

    # Every deck is independent of the others, so they run side by side, each in its own folder
    # and one ngspice thread each, the transistor THD run first because it is the longest.
    width, length = sampling_capacitor(netlist)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        submit = lambda *args, **keywords: pool.submit(run, *args, **keywords)
        thd_run = submit("thd")
        nominal = {name: submit(name) for name in ("static", "stage", "track", "noise", "trim", "comparator")}
        hold_run = submit("hold_cap", params={"cs_w": width, "cs_l": length})
        draw_runs = []
        for seed in range(1, arguments.draws + 1):
            seeded = mismatch_header(header, seed)
            comparator_run = submit("comparator", seeded, f"draw_{seed}") if seed <= arguments.comparator_draws else None
            draw_runs.append((seed, submit("trim", seeded, f"draw_{seed}"), comparator_run))

        # Fit the stage at the corner
        static = nominal["static"].result()
        levels, inputs = static_transfer(static, "static")
        ac = figures(static, ["gain_db", "gbw_mhz"], "static")
        hold = figures(hold_run.result(), ["cs", "x_re", "x_im", "out_re", "out_im"], "hold_cap")
        cp, cp_imaginary = parasitic_capacitance(hold, hold["cs"])
        stage_run = figures(nominal["stage"].result(), ["held_agnd", "in_agnd", "held_high", "in_high", "held_low",
                                                        "in_low", "slew_v_per_us"], "stage")
        track_levels, track_tau = track_constant(nominal["track"].result(), "track")
        noise = figures(nominal["noise"].result(), ["ota_noise_uv_rms", "ota_noise_above_10k_uv_rms"], "noise")
        stage = model.Stage(vdd=vdd, agnd=vdd / 2, temp_c=temp, levels=levels, inputs=inputs, cs=hold["cs"], cp=cp,
                            gbw_hz=ac["gbw_mhz"] * 1e6, dc_gain=10 ** (ac["gain_db"] / 20),
                            slew_v_per_s=stage_run["slew_v_per_us"] * 1e6,
                            ota_noise_rms=noise["ota_noise_above_10k_uv_rms"] / 1e6,
                            track_levels=track_levels, track_tau=track_tau)
        held = stage_run["held_agnd"]
        stage.hold_offset = held - stage_run["in_agnd"] - (1 + stage.cp / stage.cs) * float(model.ota_input(stage, held))

        # Compare THD with the transistors on the thd bench's record
        thd_run.result()
        transistor = read_samples(runs / "nominal" / "held.txt", count=THD_SAMPLES)
        thd_transistor = thd_dbc(transistor, fundamental_bin=1)
        thd_model = model.thd(stage)
        log(f"THD {thd_model:.2f} dBc from the model, {thd_transistor:.2f} dBc from the transistors")

        # Fit the trim law, then the spreads from the fixed-seed draws
        nominal_trim = trim_record(nominal["trim"].result(), "trim")
        curvature, unit_set, unit_clear, fit_error_mv = fit_curvature(nominal_trim)
        comparator = figures(nominal["comparator"].result(), ["offset_mv"], "comparator")["offset_mv"] / 1e3
        gain = model.integration_gain(stage)
        draws = []
        untrimmed = []
        comparators = []
        for seed, trim_run, comparator_run in draw_runs:
            record = trim_record(trim_run.result(), f"trim draw {seed}")
            draws.append(linear_draw(record, curvature))
            untrimmed.append(record["offset"])
            if comparator_run is not None:
                offset = figures(comparator_run.result(), ["offset_mv"], f"comparator draw {seed}")
                comparators.append({"comparator": offset["offset_mv"] / 1e3})
    spread = model.spread_of(draws) | model.spread_of(comparators)
    curve = model.Trim.from_shifts(nominal_trim["offset"], nominal_trim["bits_set"], nominal_trim["bits_clear"],
                                   nominal_trim["half_set"], nominal_trim["half_clear"], curvature)
    nominal_offset = model.trimmed_offset(stage, curve, comparator / gain)
    offsets = np.abs(model.offset_draws(stage, spread, curvature, count=arguments.model_draws, seed=1))

    # Write the long records for the datasheet
    amplitudes = np.linspace(0.05, 0.42, 38 if arguments.long else 9)
    tones = (1, 3, 7, 11, 17, 23, 29, 37, 43, 49) if arguments.long else (1, 7, 23, 49)
    long_records(stage, folder, amplitudes, tones)
    write_table(folder / "model_offset_draws.csv", ["trimmed_offset_mv"], ([value * 1e3] for value in offsets))

    results = {
        "thd_error_db": abs(thd_model - thd_transistor),
        "thd_model_dbc": thd_model,
        "thd_transistor_dbc": thd_transistor,
        "offset_p99_mv": float(np.percentile(offsets, 99)) * 1e3,
        "offset_nominal_mv": nominal_offset * 1e3,
        "untrimmed_offset_mv": nominal_trim["offset"] * 1e3,
        "untrimmed_sigma_mv": float(np.std(untrimmed, ddof=1)) * 1e3,
        "comparator_sigma_mv": spread["comparator"][1] * 1e3,
        "trim_unit_set_mv": unit_set * 1e3,
        "trim_unit_clear_mv": unit_clear * 1e3,
        "trim_curvature_per_v": curvature,
        "trim_fit_error_mv": fit_error_mv,
        "held_gain": model.held_gain(stage),
        "dc_gain_db": ac["gain_db"],
        "gbw_mhz": ac["gbw_mhz"],
        "slew_v_per_us": stage_run["slew_v_per_us"],
        "settling_tau_ns": stage.tau * 1e9,
        "track_tau_max_ns": float(track_tau.max()) * 1e9,
        "track_tau_min_ns": float(track_tau.min()) * 1e9,
        "cs_pf": stage.cs * 1e12,
        "cp_ff": stage.cp * 1e15,
        "cp_imaginary_ff": cp_imaginary * 1e15,
        "hold_offset_mv": stage.hold_offset * 1e3,
        "integration_gain": gain,
        "ktc_uv_rms": model.ktc_rms(stage) * 1e6,
        "ota_noise_uv_rms": stage.ota_noise_rms * 1e6,
        "ota_noise_from_10hz_uv_rms": noise["ota_noise_uv_rms"],
        "total_noise_uv_rms": model.total_noise_rms(stage) * 1e6,
        "transistor_draws": len(draws),
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
